`timescale 1ns / 1ps

module seq_reset_tb;

    localparam int WAKE_CYCLES = 20;
    localparam int ROW_CYCLES = 48;

    logic clk = 1'b0;
    logic en;
    logic test = 1'b0;
    logic sel, load, rst_b, p1e, p1, p2, tlo, thi;

    plucol_seq dut (.*);

    always #50 clk = ~clk;

    // row plans (p pixel, o offset, g gain)
    // the first plan is cut inside an offset row, so the second one starts
    // from a reset that came while a gain row was due
    string first_plan = "opogopopogpogo";
    string second_plan = "ogpo";
    string plan;

    int reset_unknowns = 0;
    int seq_failures = 0;
    int row_samples = 0;
    int edges = 0;
    bit decided = 1'b0;
    bit after_reset = 1'b0;
    bit running = 1'b0;
    bit thi_seen = 1'b0;

    `include "seq_rows.svh"

    function automatic logic [7:0] outputs();
        return {sel, load, rst_b, p1e, p1, p2, tlo, thi};
    endfunction

    // $isunknown in Icarus calls a concatenation unknown, so copy it to a vector first
    task automatic sample(logic [7:0] want, string where);
        logic [7:0] got;
        got = outputs();
        if (after_reset && $isunknown(got))
            reset_unknowns++;
        if (got !== want) begin
            seq_failures++;
            if (seq_failures <= 10)
                $display("mismatch %s at %0t: got %b want %b", where, $time, got, want);
        end
    endtask

    // edges since en rose
    always @(posedge clk or negedge en)
        if (en !== 1'b1)
            edges <= 0;
        else
            edges <= edges + 1;

    // check at the falling edge, then set test two edges ahead of the row start,
    // the latency of the synchroniser
    always @(negedge clk) begin
        int row, cycle, next_row;
        next_row = -1;

        if (!running) begin
            sample(8'b0, "while en low");
        end else if (edges <= WAKE_CYCLES) begin
            sample(8'b0, "in wake");
            if (edges == WAKE_CYCLES - 2)
                next_row = 0;
        end else begin
            row = (edges - WAKE_CYCLES - 1) / ROW_CYCLES;
            cycle = (edges - WAKE_CYCLES - 1) % ROW_CYCLES;
            row_samples++;
            sample(expected(cycle, plan[row], row == 0 || plan[row - 1] != "p"), $sformatf("row %0d (%s) cycle %0d", row, plan.substr(row, row), cycle));

            if (cycle == 0)
                thi_seen = 1'b0;
            if (thi === 1'b1)
                thi_seen = 1'b1;
            if (cycle == 20 && plan[row] == "o" && tlo !== 1'b1)
                seq_failures++;
            if (cycle == 20 && plan[row] == "g" && (thi !== 1'b1 || tlo !== 1'b0))
                seq_failures++;
            if (cycle == ROW_CYCLES - 1 && plan[row] == "o" && thi_seen)
                seq_failures++;

            if (cycle == ROW_CYCLES - 3)
                next_row = row + 1;
        end

        // a wrong test level away from the synchroniser's sample must not matter,
        // and the opposite level is held through the row-start edge itself
        if (next_row >= 0 && next_row < plan.len()) begin
            decided = plan[next_row] != "p";
            test <= decided;
        end else if (running && edges > WAKE_CYCLES - 2) begin
            test <= !decided;
        end else begin
            test <= 1'b1;
        end
    end

    task automatic run(string rows, int last_row, int last_cycle);
        plan = rows;

        // release en between edges
        @(posedge clk);
        #30 en = 1'b1;
        running = 1'b1;
        repeat (WAKE_CYCLES + last_row * ROW_CYCLES + last_cycle + 1) @(posedge clk);

        // en low must clear the outputs before the next edge
        #20 en = 1'b0;
        #1;
        running = 1'b0;
        sample(8'b0, "just after en fell");
        repeat (3) @(posedge clk);
    endtask

    initial begin
        // en is undriven until the reset at 1 ns
        #1 en = 1'b0;
        after_reset = 1'b1;
        #9 sample(8'b0, "before the first edge");
        repeat (3) @(posedge clk);

        run(first_plan, first_plan.len() - 1, 20);
        run(second_plan, second_plan.len(), 0);

        // every planned row cycle must have been checked
        if (row_samples != (first_plan.len() - 1 + second_plan.len()) * ROW_CYCLES + 20)
            seq_failures++;

        $display("reset_unknowns = %0d", reset_unknowns);
        $display("seq_failures = %0d", seq_failures);
        $finish;
    end

endmodule
