`timescale 1ns / 1ps

module plucol_columns_tb;

    parameter int COLUMNS = 128;
    parameter int FIRST = 0;

    logic clk, en, test;
    logic [1:0] mode;
    logic sel, load, rst_b, p1e, p1, p2, p1l, p2l, tlo, thi, strobe;
    real  iphoto, vtlo, vthi, vref;
    real  held[COLUMNS];
    real  drawn[COLUMNS];
    int   readings, frames, handle;
    bit   low_gain;
    string path;

    plucol_seq sequencer (.*);

    for (genvar k = 0; k < COLUMNS; k++) begin : column
        real col, out;
        plucol_channel_model #(.STREAM(FIRST + k + 1)) channel (
            .en, .sel, .load, .rst_b, .p1e, .p1, .p2, .p1l, .p2l, .tlo, .thi,
            .iphoto, .vtlo, .vthi, .vref, .col, .out);
        always @(negedge strobe)
            held[k] = out;
        initial
            #1 drawn[k] = channel.mismatch_v;
    end

    initial begin
        clk = 1'b1;
        forever begin
            #50 clk = ~clk;
        end
    end

    // dual test rows alternate, offset row then gain row, each read at high gain and then
    // at low gain; p2l tells the gain while strobe is high, and out is read as strobe falls
    always @(posedge strobe)
        low_gain = p2l;

    always @(negedge strobe)
        if (en === 1'b1) begin
            #1;
            if (low_gain)
                $fwrite(handle, "%0d low", readings / 2);
            else
                $fwrite(handle, "%0d high", readings / 2);
            for (int k = 0; k < COLUMNS; k++)
                $fwrite(handle, " %.7f", held[k]);
            $fwrite(handle, "\n");
            readings++;
        end

    initial begin
        en = 1'b0;
        test = 1'b1;
        mode = 2'b10;
        iphoto = 0.0;
        vtlo = 0.7;
        vthi = 0.9;
        vref = 1.2;
        readings = 0;
        if (!$value$plusargs("frames=%d", frames) || frames < 2)
            $fatal(1, "+frames=N, 2 or more, is needed");
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "+out=PATH is needed");
        handle = $fopen(path, "w");
        if (handle == 0)
            $fatal(1, "cannot write %s", path);
        #2;
        $fwrite(handle, "drawn -");
        for (int k = 0; k < COLUMNS; k++)
            $fwrite(handle, " %.9f", drawn[k]);
        $fwrite(handle, "\n");
        #948.5 en = 1'b1;
        wait (readings == 4 * frames);
        $fclose(handle);
        $finish;
    end

endmodule
