`timescale 1ns / 1ps

module seqbench;

    localparam int WAKE_CYCLES = 20;
    localparam int ROW_CYCLES = 48;
    localparam real PERIOD = 100.0;

    // light of a lit row, on from cycle 6 to cycle 11 while the photodiode is out of reset
    localparam real I_MID = 1.5e-9;
    localparam real I_FULL = 3.5e-9;
    localparam real LIGHT_TIME = 500e-9;
    localparam real ELECTRON = 1.602176634e-19;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic test = 1'b0;
    logic sel, load, rst_b, p1e, p1, p2, tlo, thi;
    real iphoto = 0.0;
    real vtlo = 0.70;
    real vthi = 0.90;
    real vref = 1.20;
    real col, out;

    plucol_seq sequencer (.*);

    plucol_channel_model channel (
        .en, .sel, .load, .rst_b, .p1e, .p1, .p2, .tlo, .thi,
        .iphoto, .vtlo, .vthi, .vref, .col, .out
    );

    always #(PERIOD / 2) clk = ~clk;

    // row plans
    // d dark, m and f lit, o offset, g gain. F and G are lit and gain rows with a
    // short TEST pulse inside them, which the row must ignore. The first plan
    // leaves test mode after three test rows and is cut inside its last row, an
    // offset row, so the second plan must begin with an offset row again.
    string first_plan = "dmfogoFdogdoGmdo";
    int first_cut = 30;
    string second_plan = "ogmdogo";

    int failures = 0;
    int rows_judged = 0;
    int pairs_judged = 0;
    real held [$];

    function automatic bit is_test(byte kind);
        return kind == "o" || kind == "g" || kind == "G";
    endfunction

    function automatic real light(byte kind);
        if (kind == "m")
            return I_MID;
        if (kind == "f" || kind == "F")
            return I_FULL;
        return 0.0;
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic miss(string what);
        failures++;
        if (failures <= 10)
            $display("miss at %0t: %s", $time, what);
    endtask

    // expected held output and its tolerance
    // Pixel rows add the photodiode's reset noise and the shot noise of their
    // charge, both taken at the reset capacitance and with a follower gain of one
    // to stay on the safe side.
    function automatic real expected(byte kind);
        real step;
        case (kind)
            "o": step = 0.0;
            "g", "G": step = vthi - vtlo;
            default: step = channel.column_step(light(kind) * LIGHT_TIME);
        endcase
        return vref - channel.gain * (step + channel.offset_v);
    endfunction

    function automatic real tolerance(byte kind);
        real variance;
        variance = channel.read_noise_v ** 2;
        if (!is_test(kind))
            variance += channel.release_noise_v ** 2
                + ELECTRON * light(kind) * LIGHT_TIME / channel.sense_node_f ** 2;
        return 6.0 * channel.gain * $sqrt(variance);
    endfunction

    // tester procedure on an offset row and the gain row after it
    task automatic tester(real offset_out, real gain_out);
        real gain, offset, gain_tolerance, offset_tolerance;
        gain = (offset_out - gain_out) / (vthi - vtlo);
        offset = (vref - offset_out) / gain;
        gain_tolerance = 6.0 * $sqrt(2.0) * channel.gain * channel.read_noise_v / (vthi - vtlo);
        offset_tolerance = 6.0 * $sqrt(2.0) * channel.read_noise_v;
        if (!(gain > 0.0 && magnitude(gain - channel.gain) <= gain_tolerance))
            miss($sformatf("tester gain %.4f, model %.4f", gain, channel.gain));
        if (!(magnitude(offset - channel.offset_v) <= offset_tolerance))
            miss($sformatf("tester offset %.6f V, model %.6f V", offset, channel.offset_v));
        pairs_judged++;
    endtask

    // one plan from en rising; TEST is set at mid-row for the next row
    task automatic run(string plan, int cut_row, int cut_cycle);
        byte kind;
        real value;
        test = is_test(plan[0]);
        @(posedge clk);
        #30 en = 1'b1;
        repeat (WAKE_CYCLES) @(posedge clk);

        for (int row = 0; row < plan.len(); row++) begin
            kind = plan[row];
            for (int cycle = 0; cycle < ROW_CYCLES; cycle++) begin
                @(posedge clk);
                #1;
                if (row == cut_row && cycle == cut_cycle) begin
                    en = 1'b0;
                    iphoto = 0.0;
                    repeat (5) @(posedge clk);
                    return;
                end

                if (cycle == 6)
                    iphoto = light(kind);
                if (cycle == 11)
                    iphoto = 0.0;

                // a short pulse of the wrong level inside the row
                if (cycle == 30 && (kind == "F" || kind == "G"))
                    test = !test;
                if (cycle == 33 && (kind == "F" || kind == "G"))
                    test = !test;

                if (cycle == 24 && row + 1 < plan.len())
                    test = is_test(plan[row + 1]);

                // held output at the end of cycle 46
                if (cycle == 46) begin
                    #(PERIOD - 2.0);
                    value = out;
                    held.push_back(value);
                    rows_judged++;
                    $display("row %0d (%s) out %.4f V, expected %.4f V", row, plan.substr(row, row),
                        value, expected(kind));
                    if (!(magnitude(value - expected(kind)) <= tolerance(kind)))
                        miss($sformatf("row %0d (%s): out %.4f V, expected %.4f V within %.4f V",
                            row, plan.substr(row, row), value, expected(kind), tolerance(kind)));
                    if (kind == "g" || kind == "G") begin
                        if (row > 0 && plan[row - 1] == "o")
                            tester(held[held.size() - 2], value);
                        else
                            miss($sformatf("row %0d is a gain row without an offset row before it", row));
                    end
                end
            end
        end
        en = 1'b0;
        repeat (5) @(posedge clk);
    endtask

    initial begin
        #1;
        if (!(channel.gain > 0.0 && channel.read_noise_v > 0.0 && channel.release_noise_v > 0.0))
            $fatal(1, "the model has no gain or noise");

        run(first_plan, first_plan.len() - 1, first_cut);
        run(second_plan, -1, 0);

        // every planned row and pair must have been judged
        if (rows_judged != first_plan.len() - 1 + second_plan.len())
            miss($sformatf("%0d rows judged", rows_judged));
        if (pairs_judged != 5)
            miss($sformatf("%0d tester pairs judged", pairs_judged));

        $display("model gain %.4f, input offset %.3f mV, read noise %.1f uV, release noise %.1f uV",
            channel.gain, 1e3 * channel.offset_v, 1e6 * channel.read_noise_v, 1e6 * channel.release_noise_v);
        $display("rows_judged = %0d", rows_judged);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
