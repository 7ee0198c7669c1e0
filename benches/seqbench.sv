`timescale 1ns / 1ps

module seqbench;

    localparam int WAKE_CYCLES = 20;
    localparam real PERIOD = 100.0;

    // light of a lit row, on from cycle 6 to cycle 11 while the photodiode is out of reset
    localparam real I_MID = 1.5e-9;
    localparam real I_FULL = 3.5e-9;
    localparam real LIGHT_TIME = 500e-9;
    localparam real ELECTRON = 1.602176634e-19;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic test = 1'b0;
    logic [1:0] mode = 2'b00;
    logic sel, load, rst_b, p1e, p1, p2, p1l, p2l, tlo, thi, strobe;
    real iphoto = 0.0;
    real vtlo = 0.70;
    real vthi = 0.90;
    real vref = 1.20;
    real col, out;

    plucol_seq sequencer (.*);

    plucol_channel_model channel (
        .en, .sel, .load, .rst_b, .p1e, .p1, .p2, .p1l, .p2l, .tlo, .thi,
        .iphoto, .vtlo, .vthi, .vref, .col, .out
    );

    always #(PERIOD / 2) clk = ~clk;

    // row plans, a row type and a mode a row
    // d dark, m and f lit, o offset, g gain. F and G are lit and gain rows with a
    // short pulse of the wrong TEST level and of another mode inside them, which the
    // row must ignore. Modes are h high, l low and d dual gain. The first plan
    // leaves test mode after three test rows and is cut inside its last row, an
    // offset row, so the second plan must begin with an offset row again. The
    // second runs through the low and the dual gain and changes the mode inside
    // runs of test rows, after a gain row and after an offset row, so an offset row
    // follows each change. The third is cut in the second slot of a dual offset row
    // after a gain row, and the fourth starts in low gain from that reset.
    string plan_kinds [4] = '{"dmfogoFdogdoGmdo", "ogmdogodmfogogdmFoogog", "dmoGo", "ogmfo"};
    string plan_modes [4] = '{"hhhhhhhhhhhhhhhh", "hhhhhhhlllllddddddllhh", "ddddd", "lllll"};
    int cut_rows [4] = '{15, -1, 4, -1};
    int cut_cycles [4] = '{30, 0, 70, 0};

    int failures = 0;
    int rows_judged = 0;
    int readings_judged = 0;
    int pairs_judged = 0;
    int rows_planned = 0;
    int readings_planned = 0;
    int pairs_planned = 0;

    // readings of the offset row before, high gain then low gain
    real offset_readings [2];
    bit  offset_valid [2];

    function automatic bit is_test(byte kind);
        return kind == "o" || kind == "g" || kind == "G";
    endfunction

    function automatic bit is_gain(byte kind);
        return kind == "g" || kind == "G";
    endfunction

    function automatic real light(byte kind);
        if (kind == "m")
            return I_MID;
        if (kind == "f" || kind == "F")
            return I_FULL;
        return 0.0;
    endfunction

    function automatic logic [1:0] mode_code(byte gain);
        return gain == "l" ? 2'b01 : gain == "d" ? 2'b10 : 2'b00;
    endfunction

    function automatic int row_cycles(byte gain);
        return gain == "d" ? 96 : 48;
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic miss(string what);
        failures++;
        if (failures <= 10)
            $display("miss at %0t: %s", $time, what);
    endtask

    // the model's gain, input offset and read noise of a reading
    // The high-gain reading of a dual row has its own read noise, because Cf2 sits at
    // vref through the reset phase.
    function automatic real reading_gain(bit low);
        return low ? channel.gain_low : channel.gain;
    endfunction

    function automatic real reading_offset(bit low);
        return low ? channel.offset_low_v : channel.offset_v;
    endfunction

    function automatic real reading_noise(bit low, byte gain);
        if (low)
            return channel.read_noise_low_v;
        return gain == "d" ? channel.read_noise_dual_v : channel.read_noise_v;
    endfunction

    // expected held output and its tolerance
    // Pixel rows add the photodiode's reset noise and the shot noise of their
    // charge, both taken at the reset capacitance and with a follower gain of one
    // to stay on the safe side.
    function automatic real expected(byte kind, bit low);
        real step;
        case (kind)
            "o": step = 0.0;
            "g", "G": step = vthi - vtlo;
            default: step = channel.column_step(light(kind) * LIGHT_TIME);
        endcase
        return vref - reading_gain(low) * (step + reading_offset(low));
    endfunction

    function automatic real tolerance(byte kind, bit low, byte gain);
        real variance;
        variance = reading_noise(low, gain) ** 2;
        if (!is_test(kind))
            variance += channel.release_noise_v ** 2
                + ELECTRON * light(kind) * LIGHT_TIME / channel.sense_node_f ** 2;
        return 6.0 * reading_gain(low) * $sqrt(variance);
    endfunction

    // tester procedure on an offset row and the gain row after it, in one gain
    task automatic tester(real offset_out, real gain_out, bit low, byte gain);
        real measured, offset, noise, gain_tolerance, offset_tolerance;
        measured = (offset_out - gain_out) / (vthi - vtlo);
        offset = (vref - offset_out) / measured;
        noise = reading_noise(low, gain);
        gain_tolerance = 6.0 * $sqrt(2.0) * reading_gain(low) * noise / (vthi - vtlo);
        offset_tolerance = 6.0 * $sqrt(2.0) * noise;
        if (!(measured > 0.0 && magnitude(measured - reading_gain(low)) <= gain_tolerance))
            miss($sformatf("tester gain %.4f, model %.4f", measured, reading_gain(low)));
        if (!(magnitude(offset - reading_offset(low)) <= offset_tolerance))
            miss($sformatf("tester offset %.6f V, model %.6f V", offset, reading_offset(low)));
        pairs_judged++;
    endtask

    // one held output, read at the end of a strobe cycle; p2l tells its gain
    task automatic reading(int row, byte kind, byte gain, int cycle);
        real value;
        bit low;
        string name;
        low = p2l === 1'b1;
        name = $sformatf("row %0d (%s %s) cycle %0d", row, kind, gain, cycle);
        if (low != (gain == "l" || (gain == "d" && cycle == 94)))
            miss($sformatf("%s: p2l %b at the strobe", name, p2l));
        #(PERIOD - 2.0);
        value = out;
        readings_judged++;
        $display("%s %s gain out %.4f V, expected %.4f V", name, low ? "low" : "high", value,
            expected(kind, low));
        if (!(magnitude(value - expected(kind, low)) <= tolerance(kind, low, gain)))
            miss($sformatf("%s: out %.4f V, expected %.4f V within %.4f V", name, value,
                expected(kind, low), tolerance(kind, low, gain)));

        if (kind == "o") begin
            offset_readings[low] = value;
            offset_valid[low] = 1'b1;
        end else if (is_gain(kind)) begin
            if (offset_valid[low])
                tester(offset_readings[low], value, low, gain);
            else
                miss($sformatf("%s: a gain reading without an offset reading before it", name));
        end
    endtask

    // one plan from en rising; TEST and MODE are set at cycle 24 for the next row
    task automatic run(string kinds, string modes, int cut_row, int cut_cycle);
        byte kind, gain;
        int cycles, strobes;
        logic [1:0] kept;
        test = is_test(kinds[0]);
        mode = mode_code(modes[0]);
        @(posedge clk);
        #30 en = 1'b1;
        repeat (WAKE_CYCLES) @(posedge clk);

        for (int row = 0; row < kinds.len(); row++) begin
            kind = kinds[row];
            gain = modes[row];
            cycles = row_cycles(gain);
            strobes = 0;
            if (!is_test(kind) || row == 0 || modes[row - 1] != gain || !is_test(kinds[row - 1]))
                offset_valid = '{1'b0, 1'b0};
            for (int cycle = 0; cycle < cycles; cycle++) begin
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
                if (cycle == 30 && (kind == "F" || kind == "G")) begin
                    kept = mode;
                    test = !test;
                    mode = ~mode;
                end
                if (cycle == 33 && (kind == "F" || kind == "G")) begin
                    test = !test;
                    mode = kept;
                end

                if (cycle == 24 && row + 1 < kinds.len()) begin
                    test = is_test(kinds[row + 1]);
                    mode = mode_code(modes[row + 1]);
                end

                if (strobe === 1'b1) begin
                    strobes++;
                    if (cycle != 46 && cycle != 94)
                        miss($sformatf("row %0d: strobe at cycle %0d", row, cycle));
                    reading(row, kind, gain, cycle);
                end
            end
            if (strobes != cycles / 48)
                miss($sformatf("row %0d: %0d strobes in %0d cycles", row, strobes, cycles));
            rows_judged++;
        end
        en = 1'b0;
        repeat (5) @(posedge clk);
    endtask

    // rows, readings and tester pairs that the plans must give
    task automatic count(string kinds, string modes, int cut_row, int cut_cycle);
        int rows, slots;
        rows = cut_row < 0 ? kinds.len() : cut_row;
        for (int row = 0; row < rows; row++) begin
            slots = row_cycles(modes[row]) / 48;
            rows_planned++;
            readings_planned += slots;
            if (is_gain(kinds[row]))
                pairs_planned += slots;
        end

        // strobes of the cut row before the cut
        if (cut_row >= 0)
            readings_planned += (cut_cycle > 46) + (modes[cut_row] == "d" && cut_cycle > 94);
    endtask

    initial begin
        #1;
        if (!(channel.gain > 0.0 && channel.gain_low > 0.0 && channel.gain_low < channel.gain
                && channel.read_noise_v > 0.0 && channel.read_noise_low_v > 0.0
                && channel.read_noise_dual_v > 0.0 && channel.release_noise_v > 0.0))
            $fatal(1, "the model has no gain or noise in some mode");

        foreach (plan_kinds[index]) begin
            count(plan_kinds[index], plan_modes[index], cut_rows[index], cut_cycles[index]);
            run(plan_kinds[index], plan_modes[index], cut_rows[index], cut_cycles[index]);
        end

        // every planned row, reading and pair must have been judged
        if (rows_judged != rows_planned || readings_judged != readings_planned)
            miss($sformatf("%0d rows and %0d readings judged of %0d and %0d", rows_judged,
                readings_judged, rows_planned, readings_planned));
        if (pairs_judged != pairs_planned)
            miss($sformatf("%0d tester pairs judged of %0d", pairs_judged, pairs_planned));

        $display("model gain %.4f high, %.4f low, input offset %.3f mV high, %.3f mV low",
            channel.gain, channel.gain_low, 1e3 * channel.offset_v, 1e3 * channel.offset_low_v);
        $display("read noise %.1f uV high, %.1f uV dual high, %.1f uV low, release noise %.1f uV",
            1e6 * channel.read_noise_v, 1e6 * channel.read_noise_dual_v, 1e6 * channel.read_noise_low_v,
            1e6 * channel.release_noise_v);
        $display("rows_judged = %0d", rows_judged);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
