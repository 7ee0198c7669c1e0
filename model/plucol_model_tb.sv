`timescale 1ns / 1ps

module plucol_model_tb;

    logic clk, en, test;
    logic [1:0] mode;
    logic sel, load, rst_b, p1e, p1, p2, p1l, p2l, tlo, thi, strobe;
    real  iphoto, vtlo, vthi, vref, col, out;
    real  held[8];
    int   rows, wanted;
    string run, gain;
    real  current, light_on_ns, light_off_ns;

    plucol_seq sequencer (.*);
    plucol_channel_model channel (.*);

    // 10 MHz row clock, enable between edges as in the transistor decks
    initial begin
        clk = 1'b1;
        forever begin
            #50 clk = ~clk;
        end
    end

    // the held output is read as strobe falls, where the transistor decks read it
    always @(negedge strobe)
        if (en === 1'b1) begin
            if (rows < 8)
                held[rows] = out;
            rows++;
        end

    initial begin
        en = 1'b0;
        rows = 0;
        iphoto = 0.0;
        vref = 1.2;
        if (!$value$plusargs("vtlo=%f", vtlo))
            vtlo = 0.7;
        if (!$value$plusargs("vthi=%f", vthi))
            vthi = 0.9;
        if (!$value$plusargs("run=%s", run))
            $fatal(1, "no +run=test|charge");
        test = (run == "test");
        if (!$value$plusargs("gain=%s", gain))
            $fatal(1, "no +gain=high|low|dual");
        if (gain == "high")
            mode = 2'b00;
        else if (gain == "low")
            mode = 2'b01;
        else if (gain == "dual")
            mode = 2'b10;
        else
            $fatal(1, "unknown gain %s", gain);
        if (!$value$plusargs("rows=%d", wanted) || wanted < 1 || wanted > 8)
            $fatal(1, "+rows=N, 1 to 8, is needed");

        if (run == "charge") begin
            if (!$value$plusargs("current=%f", current) || !$value$plusargs("light_on_ns=%f", light_on_ns)
                    || !$value$plusargs("light_off_ns=%f", light_off_ns))
                $fatal(1, "charge mode needs +current, +light_on_ns and +light_off_ns");
            fork
                begin
                    #(light_on_ns) iphoto = current;
                    #(light_off_ns - light_on_ns) iphoto = 0.0;
                end
            join_none
        end else if (run != "test") begin
            $fatal(1, "unknown run %s", run);
        end

        #950.5 en = 1'b1;
        wait (rows == wanted);
        #1;

        $display("gain_model = %.6f", channel.gain);
        $display("gain_model_low = %.6f", channel.gain_low);
        for (int k = 0; k < wanted; k++)
            $display("held_row%0d_v = %.6f", k, held[k]);
        $finish;
    end

    initial begin
        #100000;
        $fatal(1, "the rows were not held within 100 us");
    end

endmodule
