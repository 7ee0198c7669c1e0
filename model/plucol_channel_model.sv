`timescale 1ns / 1ps

module plucol_channel_model #(
    parameter int STREAM = 0
) (
    input  logic en,
    input  logic sel, load, rst_b, p1e, p1, p2, p1l, p2l, tlo, thi,
    input  real  iphoto,
    input  real  vtlo, vthi, vref,
    output real  col,
    output real  out
);

    localparam real CHARGE_E = 1.602176634e-19;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real PI = 3.141592653589793;
    localparam real STEP_NS = 10.0;

    // figures of the model bench
    real supply_v, temp_c, ota_gain_db, ugf_hz, slew_v_per_ns;
    real cin, cf, cf2, csum, pd_reset_v, col_reset_v, follower_gain, sense_slope;
    real feedback[2], stray_out[2], stray_col[2], stray_rest[2];

    // read by testbenches
    real gain, gain_low, offset_v, offset_low_v, sense_node_f;
    real read_noise_v, read_noise_low_v, read_noise_dual_v, release_noise_v;

    real open_loop, tau_ns, mismatch_v;
    bit  noisy;
    longint unsigned state;

    // pixel and column
    real pd, pd_start, charge, electrons_due, photo_last, photo_time;
    real v_sig, value_sigma;

    // stage, voltages relative to vref; plate 0 is Cf's, plate 1 is Cf2's (plate2)
    real sum_charge, plate_charge[2], offset_now_v, noise_now_v;
    bit [1:0] to_out, to_vref;
    real sum_total, from_col, from_out, open_charge;

    // amplifier
    real now_ns, aim, last_update, step_ns, tau_now_ns;
    bit  ready, settled;
    event changed;

    string names[$];
    real   values[$];

    function real figure(input string name);
        foreach (names[i])
            if (names[i] == name)
                return values[i];
        $fatal(1, "plucol_channel_model: the parameter file has no %s", name);
        return 0.0;
    endfunction

    task read_figures();
        string path, line, name;
        real value;
        int handle;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "plucol_channel_model: no +params=PATH");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "plucol_channel_model: cannot open %s", path);
        while ($fgets(line, handle))
            if ($sscanf(line, "%s = %f", name, value) == 2) begin
                names.push_back(name);
                values.push_back(value);
            end
        $fclose(handle);
    endtask

    // random draws: splitmix64, one stream an instance
    function real uniform();
        longint unsigned z;
        state = state + 64'h9E3779B97F4A7C15;
        z = state;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        z = z ^ (z >> 31);
        return (real'(z >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function real normal();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
    endfunction

    // Above 10 electrons a draw the count is taken as normal with the Poisson variance,
    // which keeps long records fast and leaves mean and variance exact.
    function real poisson(input real mean);
        real limit, product;
        int count;
        if (!noisy)
            return mean;
        if (mean <= 0.0)
            return 0.0;
        if (mean >= 10.0)
            begin
            limit = mean + $sqrt(mean) * normal();
            return limit > 0.0 ? limit : 0.0;
        end
        limit = $exp(-mean);
        product = uniform();
        count = 0;
        while (product > limit) begin
            count++;
            product = product * uniform();
        end
        return count;
    endfunction

    // sense node: C(V) = C0 + slope * depth below the reset level
    function real depth(input real collected);
        if (collected <= 0.0)
            return 0.0;
        if (sense_slope == 0.0)
            return collected / sense_node_f;
        return 2.0 * collected / (sense_node_f + $sqrt(sense_node_f ** 2 + 2.0 * sense_slope * collected));
    endfunction

    function real column_step(input real charge);
        return follower_gain * depth(charge);
    endfunction

    // parameters and gain
    initial begin
        longint unsigned seed;
        read_figures();
        supply_v = figure("supply_v");
        temp_c = figure("temp_c");
        ota_gain_db = figure("ota_span_gain_db");
        ugf_hz = 1e6 * figure("ota_ugf_mhz");
        slew_v_per_ns = 1e-3 * figure("ota_slew_v_per_us");
        cin = 1e-15 * figure("cin_ff");
        cf = 1e-15 * figure("cf_ff");
        cf2 = 1e-15 * figure("cf2_ff");
        csum = 1e-15 * figure("csum_ff");
        feedback = '{cf, cf2};
        stray_out = '{0.0, 1e-15 * figure("plate2_out_ff")};
        stray_col = '{0.0, 1e-15 * figure("plate2_col_ff")};
        stray_rest = '{0.0, 1e-15 * figure("plate2_rest_ff")};
        offset_v = 1e-3 * figure("s1_offset_mv");
        offset_low_v = 1e-3 * figure("s1_offset_low_mv");
        read_noise_v = 1e-6 * figure("read_noise_uv");
        read_noise_low_v = 1e-6 * figure("read_noise_low_uv");
        read_noise_dual_v = 1e-6 * figure("read_noise_dual_uv");
        sense_node_f = 1e-15 * figure("sense_node_ff");
        sense_slope = 1e-15 * figure("sense_node_slope_ff_per_v");
        follower_gain = figure("follower_gain");
        pd_reset_v = figure("pd_reset_v");
        col_reset_v = figure("col_reset_v");

        // gains and settling with Cf on out, plate2 on out (low) or open (high)
        open_loop = 10.0 ** (ota_gain_db / 20.0);
        plate_charge = '{0.0, 0.0};
        couple(2'b11, 2'b00);
        gain_low = from_col / (from_out + sum_total / open_loop);
        couple(2'b01, 2'b00);
        gain = from_col / (from_out + sum_total / open_loop);
        tau_ns = 1e9 * sum_total / (2.0 * PI * from_out * ugf_hz);
        release_noise_v = $sqrt(BOLTZMANN * (temp_c + 273.15) / sense_node_f);

        if (!$value$plusargs("seed=%d", seed)) begin
            seed = 1;
            if (STREAM == 0)
                $display("plucol_channel_model: no +seed, the default seed 1 is used");
        end
        // Streams start far apart: adjacent starting states would give one sequence shifted
        // by a draw, because each draw adds the same constant to the state.
        state = seed;
        state = longint'(uniform() * 9007199254740992.0) ^ (longint'(STREAM) * 64'hD1B54A32D192ED03);
        state = longint'(uniform() * 9007199254740992.0) * 64'h2545F4914F6CDD1D;
        noisy = !$test$plusargs("noiseless");

        mismatch_v = 0.0;
        if ($value$plusargs("offset_sigma_uv=%f", value_sigma) && noisy)
            mismatch_v = 1e-6 * value_sigma * normal();

        pd = pd_reset_v;
        pd_start = pd_reset_v;
        charge = 0.0;
        electrons_due = 0.0;
        photo_last = 0.0;
        photo_time = 0.0;
        col = 0.0;
        out = 0.0;
        aim = 0.0;
        v_sig = 0.0;
        sum_charge = 0.0;
        to_out = 2'b00;
        to_vref = 2'b00;
        couple(to_out, to_vref);
        offset_now_v = 0.0;
        noise_now_v = 0.0;
        last_update = 0.0;
        step_ns = STEP_NS;
        tau_now_ns = tau_ns;
        ready = 1;

        // step while anything moves, otherwise wait until a block below changes the state
        // Each block ends with wake(), after its own update, because a loop woken by the
        // input itself could run ahead of that update and then sleep on a stale target.
        forever begin
            if (settled && (rst_b !== 1'b1 || (photo_last == 0.0 && electrons_due == 0.0)))
                @(changed);
            else begin
                #(step_ns);
                advance();
            end
        end
    end

    // photocharge, integrated exactly between changes of iphoto
    task gather();
        if (rst_b === 1'b1)
            electrons_due += photo_last * (now_ns - photo_time) * 1e-9 / CHARGE_E;
        photo_time = now_ns;
        photo_last = iphoto;
    endtask

    task collect();
        gather();
        charge += CHARGE_E * poisson(electrons_due);
        electrons_due = 0.0;
        pd = pd_start - depth(charge);
        if (pd < 0.0)
            pd = 0.0;
    endtask

    task drive_column();
        real pixel, level;
        bit test_on;
        pixel = col_reset_v + follower_gain * (pd - pd_reset_v);
        test_on = tlo === 1'b1 || thi === 1'b1;
        if (tlo === 1'b1 && thi === 1'b1)
            level = 0.5 * (vtlo + vthi);
        else
            level = (thi === 1'b1) ? vthi : vtlo;
        if (sel === 1'b1 && test_on)
            col = 0.5 * (pixel + level);
        else if (sel === 1'b1)
            col = pixel;
        else if (test_on)
            col = level;
    endtask

    // summing node: sum_total sum - from_col col - from_out out = sum_charge + open_charge
    // A plate tied to vref or out adds its capacitor to sum_total and, on out, to from_out. An
    // open plate keeps its own node charge, which its capacitor shares with the plate's strays
    // to out, col and fixed nets, so it couples sum to those nets in series with the strays.
    task couple(input bit [1:0] joined_out, input bit [1:0] joined_vref);
        real node;
        sum_total = cin + csum + cf + cf2;
        from_col = cin;
        from_out = 0.0;
        open_charge = 0.0;
        for (int k = 0; k < 2; k++)
            if (joined_out[k])
                from_out += feedback[k];
            else if (!joined_vref[k]) begin
                node = feedback[k] + stray_out[k] + stray_col[k] + stray_rest[k];
                sum_total -= feedback[k] ** 2 / node;
                from_col += feedback[k] * stray_col[k] / node;
                from_out += feedback[k] * stray_out[k] / node;
                open_charge += feedback[k] * plate_charge[k] / node;
            end
    endtask

    // sum follows out while S1 is closed, and its conserved charge once S1 is open
    function real sum_level();
        if (p1e === 1'b1)
            return out - vref;
        return (sum_charge + open_charge + from_col * (col - vref) + from_out * (out - vref)) / sum_total;
    endfunction

    // p1 and p1l tie a plate to vref, p2 and p2l to out; a plate that opens keeps the charge
    // it holds at that moment
    task switch_plates();
        bit [1:0] joined_out, joined_vref;
        real level, sum_now;
        joined_out = {p2l === 1'b1, p2 === 1'b1};
        joined_vref = {p1l === 1'b1, p1 === 1'b1};
        if (joined_out == to_out && joined_vref == to_vref)
            return;
        sum_now = sum_level();
        for (int k = 0; k < 2; k++)
            if ((to_out[k] || to_vref[k]) && !joined_out[k] && !joined_vref[k]) begin
                level = to_out[k] ? out - vref : 0.0;
                plate_charge[k] = (feedback[k] + stray_out[k] + stray_col[k] + stray_rest[k]) * level
                    - feedback[k] * sum_now - stray_out[k] * (out - vref) - stray_col[k] * (col - vref);
            end
        to_out = joined_out;
        to_vref = joined_vref;
        couple(to_out, to_vref);
    endtask

    // output of the slew-limited first-order loop after a span at a fixed aim
    function real approach(input real start, input real target, input real span, input real tau);
        real distance, knee, slewing;
        distance = target - start;
        knee = slew_v_per_ns * tau;
        if (distance > knee || distance < -knee) begin
            slewing = ((distance > 0.0 ? distance : -distance) - knee) / slew_v_per_ns;
            if (span <= slewing)
                return start + (distance > 0.0 ? slew_v_per_ns : -slew_v_per_ns) * span;
            distance = distance > 0.0 ? knee : -knee;
            span -= slewing;
        end
        return target - distance * $exp(-span / tau);
    endfunction

    // amplifier: the output moves over each interval toward the aim that held during it, and
    // only then takes the aim of the new inputs, so an input edge never moves it at once
    // S1 closed puts the OTA in unity feedback at vref. With S1 open and a plate on out the
    // OTA holds sum at -out/A, and the read's offset and noise enter as an error on the
    // column. With no plate on out the output holds, since strays alone close no useful loop.
    task settle_output();
        real distance;
        out = en === 1'b1 ? approach(out, aim, now_ns - last_update, tau_now_ns) : 0.0;
        last_update = now_ns;
        switch_plates();

        if (en !== 1'b1)
            aim = 0.0;
        else if (p1e === 1'b1 || (to_vref[0] && to_out[0]) || (to_vref[1] && to_out[1])) begin
            aim = vref;
            tau_now_ns = tau_ns;
        end else if (to_out != 2'b00) begin
            aim = vref - (sum_charge + open_charge + from_col * (col - vref + offset_now_v + noise_now_v))
                / (from_out + sum_total / open_loop);
            tau_now_ns = 1e9 * sum_total / (2.0 * PI * from_out * ugf_hz);
        end else
            aim = out;
        distance = aim - out;
        settled = !(distance > 1e-7 || distance < -1e-7);
    endtask

    // Steps double from 10 ns after each change. out is exact at every step and input edge,
    // but between steps it lags by what the output has moved since the last one, so out is
    // read only once it has settled (about 1.3 us after a full-scale move).
    task advance();
        if (!ready)
            return;
        now_ns = $realtime;
        if (photo_last != 0.0 || electrons_due != 0.0)
            collect();
        drive_column();
        settle_output();
        if (step_ns < 64.0 * STEP_NS)
            step_ns = 2.0 * step_ns;
    endtask

    task wake();
        settled = 1'b0;
        step_ns = STEP_NS;
        -> changed;
    endtask

    always @(iphoto) begin
        now_ns = $realtime;
        gather();
        wake();
    end

    // reset: held at the reset level, then released with its own kT/C draw
    always @(negedge rst_b)
        if (ready) begin
            advance();
            charge = 0.0;
            electrons_due = 0.0;
            pd_start = pd_reset_v;
            pd = pd_reset_v;
            drive_column();
            wake();
        end

    always @(posedge rst_b)
        if (ready) begin
            advance();
            pd_start = pd_reset_v + (noisy ? release_noise_v * normal() : 0.0);
            charge = 0.0;
            electrons_due = 0.0;
            pd = pd_start;
            drive_column();
            wake();
        end

    // signal sample: S1 opens and the summing node keeps the charge of the sampled column
    // A row with Cf2 at vref as S1 opens draws the read noise of the high-gain reading of a
    // dual row, and Cf2 adds the rest of the low-gain noise when it joins out, so both
    // readings of a dual row share the part frozen here. A high-gain row has opened Cf2 by
    // then and draws the high-gain noise.
    always @(negedge p1e)
        if (ready) begin
            advance();
            v_sig = col;
            sum_charge = sum_total * (out - vref) - from_col * (v_sig - vref) - from_out * (out - vref)
                - open_charge;
            offset_now_v = offset_v + mismatch_v;
            noise_now_v = noisy ? (p1l === 1'b1 ? read_noise_dual_v : read_noise_v) * normal() : 0.0;
            advance();
            wake();
        end

    // Cf2 joins out: the low-gain reading
    always @(posedge p2l)
        if (ready) begin
            advance();
            offset_now_v += offset_low_v - offset_v;
            if (read_noise_low_v < read_noise_dual_v)
                noise_now_v *= read_noise_low_v / read_noise_dual_v;
            else if (noisy)
                noise_now_v += $sqrt(read_noise_low_v ** 2 - read_noise_dual_v ** 2) * normal();
            advance();
            wake();
        end

    always @(sel, tlo, thi, vtlo, vthi, p1, p2, p1l, negedge p2l, en, posedge p1e) begin
        advance();
        wake();
    end

endmodule
