`timescale 1ns / 1ps

module seq_sync_tb;

    localparam int WAKE_CYCLES = 20;
    localparam int ROW_CYCLES = 48;
    localparam real PERIOD = 100.0;
    localparam int ROWS = 9;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic test = 1'b0;
    logic sel, load, rst_b, p1e, p1, p2, tlo, thi;

    plucol_seq dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // test level of each row, so that the rows read p o g p o g o p o
    bit levels [ROWS] = '{0, 1, 1, 0, 1, 1, 1, 0, 1};

    // change times of TEST against the row-start edge (ns)
    // The synchroniser samples the row's TEST two edges ahead of the row start, so
    // a change exactly on that edge may fall either way. Everywhere else the
    // decision is known, and in every case the row must be one type.
    real offsets [] = '{
        -250.0, -200.001, -200.0, -199.999, -150.0,
        -100.001, -100.0, -99.999, -50.0,
        -0.001, 0.0, 0.001, 50.0
    };

    int sync_failures = 0;
    int rows_checked = 0;
    real release_time;
    real offset;
    bit running = 1'b0;
    int edges = 0;

    logic [7:0] seen [ROW_CYCLES];
    bit gain_pending;
    bit last_pixel;

    `include "seq_rows.svh"

    function automatic real row_start(int row);
        return release_time + PERIOD * (WAKE_CYCLES + 1 + row * ROW_CYCLES);
    endfunction

    task automatic miss(string what);
        sync_failures++;
        if (sync_failures <= 10)
            $display("miss at offset %0.3f ns: %s", offset, what);
    endtask

    // classify a finished row and compare it with the decision
    task automatic judge(int row);
        byte kind;
        byte test_kind;
        bit first;
        bit may_pixel, may_test;
        logic [7:0] middle;

        middle = seen[20];
        if (middle[7] === 1'b1)
            kind = "p";
        else if (middle[1] === 1'b1 && middle[0] === 1'b0)
            kind = "o";
        else if (middle[0] === 1'b1 && middle[1] === 1'b0)
            kind = "g";
        else
            kind = "?";

        test_kind = gain_pending ? "g" : "o";
        if (row == 0 || offset < -200.0) begin
            may_pixel = !levels[row];
            may_test = levels[row];
        end else if (offset > -200.0) begin
            may_pixel = !levels[row - 1];
            may_test = levels[row - 1];
        end else begin
            may_pixel = 1'b1;
            may_test = 1'b1;
        end

        if (kind == "?")
            miss($sformatf("row %0d has no single type (cycle 20 %b)", row, middle));
        else if (!(kind == "p" && may_pixel) && !(kind == test_kind && may_test))
            miss($sformatf("row %0d is %s, the decision allows %s%s", row, kind,
                may_pixel ? "p" : "", may_test ? test_kind : ""));

        first = row == 0 || !last_pixel;
        if (kind != "?")
            for (int cycle = 0; cycle < ROW_CYCLES; cycle++)
                if (seen[cycle] !== expected(cycle, kind, first))
                    miss($sformatf("row %0d (%s) cycle %0d: got %b want %b", row, kind, cycle,
                        seen[cycle], expected(cycle, kind, first)));

        last_pixel = kind == "p";
        gain_pending = kind == "o";
        rows_checked++;
    endtask

    always @(posedge clk or negedge en)
        if (en !== 1'b1)
            edges <= 0;
        else
            edges <= edges + 1;

    always @(negedge clk) begin
        int row, cycle;
        if (running && edges > WAKE_CYCLES) begin
            row = (edges - WAKE_CYCLES - 1) / ROW_CYCLES;
            cycle = (edges - WAKE_CYCLES - 1) % ROW_CYCLES;
            if (row < ROWS) begin
                seen[cycle] = {sel, load, rst_b, p1e, p1, p2, tlo, thi};
                if (cycle == ROW_CYCLES - 1)
                    judge(row);
            end
        end
    end

    // one frame with every TEST change at the same offset from its row start
    task automatic frame();
        real now;
        test = levels[0];
        gain_pending = 1'b0;
        last_pixel = 1'b0;

        @(posedge clk);
        #30 en = 1'b1;
        release_time = $realtime - 30.0;
        running = 1'b1;

        for (int row = 1; row < ROWS; row++) begin
            if (levels[row] == levels[row - 1])
                continue;
            now = $realtime;
            #(row_start(row) + offset - now);
            test = levels[row];
        end

        #(row_start(ROWS) - $realtime + 10.0);
        en = 1'b0;
        running = 1'b0;
        repeat (3) @(posedge clk);
    endtask

    initial begin
        repeat (2) @(posedge clk);
        foreach (offsets[index]) begin
            offset = offsets[index];
            frame();
        end

        // every row of every frame must have been judged
        if (rows_checked != ROWS * offsets.size())
            miss($sformatf("%0d rows judged of %0d", rows_checked, ROWS * offsets.size()));

        $display("sync_failures = %0d", sync_failures);
        $finish;
    end

endmodule
