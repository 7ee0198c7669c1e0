`timescale 1ns / 1ps

module seq_reset_tb;

    localparam int WAKE_CYCLES = 20;
    localparam int MAX_ROWS = 32;

    logic clk = 1'b0;
    logic en;
    logic test = 1'b0;
    logic [1:0] mode = 2'b00;
    logic sel, load, rst_b, p1e, p1, p2, p1l, p2l, tlo, thi, strobe;

    plucol_seq dut (.*);

    always #50 clk = ~clk;

    // row plans, a row type (p pixel, o offset, g gain) and a mode (h high, l low,
    // d dual, x the spare code) a row
    // The first plan is cut in slot B of a dual offset row, the second in a low gain
    // row and the third in slot B of a dual pixel row, so each plan after the first
    // starts from a reset that came in another mode, some while a gain row was due.
    string plan;
    string gains;
    byte   effective [MAX_ROWS];
    int    row_begin [MAX_ROWS + 1];

    int reset_unknowns = 0;
    int seq_failures = 0;
    int row_samples = 0;
    int planned_samples = 0;
    int edges = 0;
    bit decided = 1'b0;
    logic [1:0] chosen = 2'b00;
    bit after_reset = 1'b0;
    bit running = 1'b0;
    bit thi_seen = 1'b0;
    int strobes = 0;

    `include "seq_rows.svh"

    function automatic logic [10:0] outputs();
        return {sel, load, rst_b, p1e, p1, p2, p1l, p2l, tlo, thi, strobe};
    endfunction

    task automatic fail(string what);
        seq_failures++;
        if (seq_failures <= 10)
            $display("mismatch at %0t: %s", $time, what);
    endtask

    // $isunknown in Icarus calls a concatenation unknown, so copy it to a vector first
    task automatic sample(logic [10:0] want, string where);
        logic [10:0] got;
        got = outputs();
        if (after_reset && $isunknown(got))
            reset_unknowns++;
        if (got !== want)
            fail($sformatf("%s: got %b want %b", where, got, want));
    endtask

    // row starts and modes of the plan, the spare code keeping the mode before it
    task automatic lay_out(string kinds, string modes);
        plan = kinds;
        gains = modes;
        row_begin[0] = 0;
        for (int row = 0; row < plan.len(); row++) begin
            if (gains[row] == "x")
                effective[row] = row == 0 ? "h" : effective[row - 1];
            else
                effective[row] = gains[row];
            row_begin[row + 1] = row_begin[row] + row_cycles(effective[row]);
        end
    endtask

    // edges since en rose
    always @(posedge clk or negedge en)
        if (en !== 1'b1)
            edges <= 0;
        else
            edges <= edges + 1;

    // check at the falling edge, then set mode three edges and test two edges ahead
    // of the row start, the latencies of the two synchronisers
    always @(negedge clk) begin
        int row, cycle, last, position, next_row, mode_row;
        byte kind, gain;
        next_row = -1;
        mode_row = -1;

        if (!running) begin
            sample(11'b0, "while en low");
        end else if (edges <= WAKE_CYCLES) begin
            sample(11'b0, "in wake");
            if (edges == WAKE_CYCLES - 3 || edges == WAKE_CYCLES - 2)
                mode_row = 0;
            if (edges == WAKE_CYCLES - 2)
                next_row = 0;
        end else begin
            position = edges - WAKE_CYCLES - 1;
            row = 0;
            while (row + 1 < plan.len() && row_begin[row + 1] <= position)
                row++;
            cycle = position - row_begin[row];
            kind = plan[row];
            gain = effective[row];
            last = row_cycles(gain) - 1;
            row_samples++;
            sample(expected(cycle, kind, gain, row == 0 || plan[row - 1] != "p"),
                $sformatf("row %0d (%s %s) cycle %0d", row, plan.substr(row, row), gains.substr(row, row), cycle));

            // spot checks apart from the row table
            if (cycle == 0) begin
                thi_seen = 1'b0;
                strobes = 0;
            end
            if (thi === 1'b1)
                thi_seen = 1'b1;
            if (strobe === 1'b1)
                strobes++;
            if (cycle == 20 && kind == "o" && (tlo !== 1'b1 || thi !== 1'b0))
                fail($sformatf("row %0d: offset row without tlo alone at cycle 20", row));
            if (cycle == 20 && kind == "g" && (thi !== 1'b1 || tlo !== 1'b0))
                fail($sformatf("row %0d: gain row without thi alone at cycle 20", row));
            if (cycle == 30 && (p2l === 1'b1) != (gain == "l"))
                fail($sformatf("row %0d: p2l at cycle 30 in mode %s", row, gains.substr(row, row)));
            if (cycle == 60 && p2l !== 1'b1 && gain == "d")
                fail($sformatf("row %0d: no p2l in slot B of a dual row", row));
            if (cycle == last && kind == "o" && thi_seen)
                fail($sformatf("row %0d: thi in an offset row", row));
            if (cycle == last && strobes != (gain == "d" ? 2 : 1))
                fail($sformatf("row %0d: %0d strobes", row, strobes));

            if (cycle == last - 3 || cycle == last - 2)
                mode_row = row + 1;
            if (cycle == last - 2)
                next_row = row + 1;
        end

        // A wrong level away from the synchronisers' samples must not matter, and the
        // opposite test level and another mode are held through the row-start edge.
        if (next_row >= 0 && next_row < plan.len()) begin
            decided = plan[next_row] != "p";
            test <= decided;
        end else if (running && edges > WAKE_CYCLES - 2) begin
            test <= !decided;
        end else begin
            test <= 1'b1;
        end
        if (mode_row >= 0 && mode_row < plan.len()) begin
            chosen = mode_code(gains[mode_row]);
            mode <= chosen;
        end else begin
            mode <= chosen ^ (2'd1 + 2'(edges % 3));
        end
    end

    task automatic run(string kinds, string modes, int last_row, int last_cycle);
        lay_out(kinds, modes);
        chosen = mode_code(gains[0]);
        planned_samples += row_begin[last_row] + last_cycle;

        // release en between edges
        @(posedge clk);
        #30 en = 1'b1;
        running = 1'b1;
        repeat (WAKE_CYCLES + row_begin[last_row] + last_cycle + 1) @(posedge clk);

        // en low must clear the outputs before the next edge
        #20 en = 1'b0;
        #1;
        running = 1'b0;
        sample(11'b0, "just after en fell");
        repeat (3) @(posedge clk);
    endtask

    initial begin
        // en is undriven until the reset at 1 ns
        #1 en = 1'b0;
        after_reset = 1'b1;
        #9 sample(11'b0, "before the first edge");
        repeat (3) @(posedge clk);

        run("pogogoogpppogoogppo", "hhhlllddddlxxxhhhdd", 18, 70);
        run("ogppog", "ddxhll", 5, 30);
        run("pp", "dh", 0, 60);
        run("pogopo", "xxhdlh", 6, 0);

        // every planned row cycle must have been checked
        if (row_samples != planned_samples)
            fail($sformatf("%0d row cycles checked of %0d", row_samples, planned_samples));

        $display("reset_unknowns = %0d", reset_unknowns);
        $display("seq_failures = %0d", seq_failures);
        $finish;
    end

endmodule
