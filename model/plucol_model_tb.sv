`timescale 1ns / 1ps

module plucol_model_tb;

    logic clk, en, test;
    logic sel, load, rst_b, p1e, p1, p2, p1l, p2l, tlo, thi;
    real  iphoto, vtlo, vthi, vref, col, out;
    real  held[8];
    int   rows, wanted;
    string mode;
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

    always @(negedge p2)
        if (en === 1'b1) begin
            if (rows < 8)
                held[rows] = out;
            rows++;
        end

    initial begin
        en = 1'b0;
        rows = 0;
        iphoto = 0.0;
        vtlo = 0.7;
        vthi = 0.9;
        vref = 1.2;
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "no +mode=test|charge");
        test = (mode == "test");
        if (!$value$plusargs("rows=%d", wanted) || wanted < 1 || wanted > 8)
            $fatal(1, "+rows=N, 1 to 8, is needed");

        if (mode == "charge") begin
            if (!$value$plusargs("current=%f", current) || !$value$plusargs("light_on_ns=%f", light_on_ns)
                    || !$value$plusargs("light_off_ns=%f", light_off_ns))
                $fatal(1, "charge mode needs +current, +light_on_ns and +light_off_ns");
            fork
                begin
                    #(light_on_ns) iphoto = current;
                    #(light_off_ns - light_on_ns) iphoto = 0.0;
                end
            join_none
        end else if (mode != "test") begin
            $fatal(1, "unknown mode %s", mode);
        end

        #950.5 en = 1'b1;
        wait (rows == wanted);
        #1;

        $display("gain_model = %.6f", channel.gain);
        for (int k = 0; k < wanted; k++)
            $display("held_row%0d_v = %.6f", k, held[k]);
        $finish;
    end

    initial begin
        #50000;
        $fatal(1, "the rows were not held within 50 us");
    end

endmodule
