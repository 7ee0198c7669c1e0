`timescale 1ns / 1ps

module timing_dump;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic test = 1'b0;
    logic [1:0] mode = 2'b00;
    logic sel, load, rst_b, p1e, p1, p2, p1l, p2l, tlo, thi, strobe;
    int cycle = 0;

    plucol_seq dut (.*);

    always #50 clk = ~clk;

    always @(posedge clk)
        cycle <= cycle + 1;

    // levels at mid-cycle, after the registers have moved
    always @(negedge clk)
        if (en)
            $display("%0d %b %b %b %b %b %b %b %b %b %b %b", cycle, sel, load, rst_b, p1e, p1, p2,
                p1l, p2l, tlo, thi, strobe);

    // rows: two high-gain pixel rows after the wake, low-gain pixel, dual pixel, offset, gain, offset
    // mode and test move in the middle of a row, well clear of any row start
    initial begin
        $display("cycle sel load rst_b p1e p1 p2 p1l p2l tlo thi strobe");
        #120 en = 1'b1;
        #8800 mode = 2'b01;
        #4800 mode = 2'b10;
        #9600 begin
            mode = 2'b00;
            test = 1'b1;
        end
        #19200 $finish(0);
    end

endmodule
