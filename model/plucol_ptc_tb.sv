`timescale 1ns / 1ps

module plucol_ptc_tb;

    parameter int LEVELS = 16;
    parameter real FULL_CURRENT = 6e-9;

    logic clk, en, test;
    logic [1:0] mode;
    logic sel, load, rst_b, p1e, p1, p2, p1l, p2l, tlo, thi, strobe;
    real  vtlo, vthi, vref;
    real  iphoto[LEVELS];
    real  current[LEVELS];
    real  col[LEVELS];
    real  out[LEVELS];
    bit   light, low_gain;
    int   rows, readings, frames;
    real  light_on_ns, light_ns;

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

    // Light is on from the end of one dual row (p2 falls) to the signal sample of the next
    // (p1e falls), so the reset level read after it collects no charge. The currents rise as
    // the square of the level, to put more levels into the high gain's range.
    always @(negedge p2)
        if (en === 1'b1) begin
            light = 1'b1;
            light_on_ns = $realtime;
            rows++;
        end

    always @(negedge p1e)
        if (light) begin
            light = 1'b0;
            light_ns = $realtime - light_on_ns;
        end

    always @(light)
        for (int k = 0; k < LEVELS; k++)
            iphoto[k] = light ? current[k] : 0.0;

    // each dual row is read at high gain and then at low gain; p2l tells the gain while
    // strobe is high, and out is read as strobe falls
    always @(posedge strobe)
        low_gain = p2l;

    // the first two rows are left out, because the first pixel row after the wake integrates
    // from cycle 5 only
    always @(negedge strobe)
        if (en === 1'b1) begin
            if (readings >= 4)
                for (int k = 0; k < LEVELS; k++)
                    if (low_gain)
                        $display("row %0d level %0d gain low current %g out %.7f", readings / 2, k, current[k], out[k]);
                    else
                        $display("row %0d level %0d gain high current %g out %.7f", readings / 2, k, current[k], out[k]);
            readings++;
        end

    initial begin
        en = 1'b0;
        test = 1'b0;
        mode = 2'b10;
        vtlo = 0.7;
        vthi = 0.9;
        vref = 1.2;
        rows = 0;
        readings = 0;
        light = 1'b0;
        for (int k = 0; k < LEVELS; k++)
            current[k] = FULL_CURRENT * (real'(k) / (LEVELS - 1)) ** 2;
        if (!$value$plusargs("frames=%d", frames) || frames < 3)
            $fatal(1, "+frames=N, 3 or more, is needed");
        #950.5 en = 1'b1;
        wait (readings == 2 * (frames + 2));
        $display("light_ns = %.3f", light_ns);
        $finish;
    end

endmodule
