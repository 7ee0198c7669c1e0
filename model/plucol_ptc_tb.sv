`timescale 1ns / 1ps

module plucol_ptc_tb;

    localparam int LEVELS = 9;
    localparam real FULL_CURRENT = 1.6e-9;

    logic clk, en, test;
    logic sel, load, rst_b, p1e, p1, p2, p1l, p2l, tlo, thi;
    real  vtlo, vthi, vref;
    real  iphoto[LEVELS];
    real  col[LEVELS];
    real  out[LEVELS];
    bit   light;
    int   rows, frames;

    plucol_seq sequencer (.*);

    for (genvar k = 0; k < LEVELS; k++) begin : level
        plucol_channel_model #(.STREAM(k + 1)) channel (
            .en, .sel, .load, .rst_b, .p1e, .p1, .p2, .p1l, .p2l, .tlo, .thi,
            .iphoto(iphoto[k]), .vtlo, .vthi, .vref, .col(col[k]), .out(out[k]));
    end

    initial begin
        clk = 1'b1;
        forever begin
            #50 clk = ~clk;
        end
    end

    // Light is on from the end of one row (p2 falls) to the signal sample of the next
    // (p1e falls), so the reset level read after it collects no charge.
    always @(negedge p2)
        if (en === 1'b1) begin
            light = 1'b1;
            if (rows >= 2)
                for (int k = 0; k < LEVELS; k++)
                    $display("row %0d level %0d current %g out %.7f", rows, k, k * FULL_CURRENT / (LEVELS - 1), out[k]);
            rows++;
        end

    always @(negedge p1e)
        light = 1'b0;

    always @(light)
        for (int k = 0; k < LEVELS; k++)
            iphoto[k] = light ? k * FULL_CURRENT / (LEVELS - 1) : 0.0;

    initial begin
        en = 1'b0;
        test = 1'b0;
        vtlo = 0.7;
        vthi = 0.9;
        vref = 1.2;
        rows = 0;
        light = 1'b0;
        if (!$value$plusargs("frames=%d", frames) || frames < 3)
            $fatal(1, "+frames=N, 3 or more, is needed");
        #950.5 en = 1'b1;
        wait (rows == frames + 2);
        $finish;
    end

endmodule
