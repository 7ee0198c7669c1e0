`timescale 1ns / 1ps

module timing_dump;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic test = 1'b0;
    logic sel, load, rst_b, p1e, p1, p2, tlo, thi;
    int cycle = 0;

    plucol_seq dut (.*);

    always #50 clk = ~clk;

    always @(posedge clk)
        cycle <= cycle + 1;

    // levels at mid-cycle, after the registers have moved
    always @(negedge clk)
        if (en)
            $display("%0d %b %b %b %b %b %b %b %b", cycle, sel, load, rst_b, p1e, p1, p2, tlo, thi);

    // rows: pixel after the wake, pixel, offset, gain, pixel
    // test moves in the middle of a row, well clear of any row start
    initial begin
        $display("cycle sel load rst_b p1e p1 p2 tlo thi");
        #120 en = 1'b1;
        #8880 test = 1'b1;
        #10000 test = 1'b0;
        #8000 $finish(0);
    end

endmodule
