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

    // read by testbenches
    real gain, gain_low, offset_v, offset_low_v, sense_node_f;
    real read_noise_v, read_noise_low_v, read_noise_dual_v, release_noise_v;

    real open_loop, beta, beta_low, tau_ns, tau_low_ns, mismatch_v;
    bit  noisy;
    longint unsigned state;

    // pixel and column
    real pd, pd_start, charge, electrons_due, photo_last, photo_time;
    real v_sig, value_sigma;

    // stage: charge on the summing node and on each open feedback plate, relative to vref
    real held_charge, plate_charge, plate2_charge, offset_now_v, noise_now_v;
    bit  plate_open, plate2_open;
    bit  plate_on_out, plate_on_vref, plate2_on_out, plate2_on_vref;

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

        open_loop = 10.0 ** (ota_gain_db / 20.0);
        gain = closed_loop(cf, 0.0);
        gain_low = closed_loop(cf + cf2, 0.0);
        beta = cf / (cin + cf + csum);
        beta_low = (cf + cf2) / (cin + cf + cf2 + csum);
        tau_ns = 1e9 / (2.0 * PI * beta * ugf_hz);
        tau_low_ns = 1e9 / (2.0 * PI * beta_low * ugf_hz);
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
        held_charge = 0.0;
        plate_charge = 0.0;
        plate2_charge = 0.0;
        plate_open = 1'b1;
        plate2_open = 1'b1;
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

    // held output of a closed loop with these capacitors on out and on vref
    function real closed_loop(input real on_out, input real on_vref);
        return (cin / on_out) / (1.0 + (cin + csum + on_out + on_vref) / (open_loop * on_out));
    endfunction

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

    // charge that a plate takes from the summing node; sum sits out/A below vref
    function real plate_share(input real capacitance, input bit to_out, input bit to_vref);
        real sum_v;
        sum_v = -(out - vref) / open_loop;
        if (to_out)
            return capacitance * (sum_v - (out - vref));
        if (to_vref)
            return capacitance * sum_v;
        return 0.0;
    endfunction

    // An open plate keeps its charge, so it leaves the summing node's equation when it opens
    // and brings the same charge back when it closes again.
    task switch_plates(input bit open_now, input bit open2_now);
        if (open_now && !plate_open) begin
            plate_charge = plate_share(cf, plate_on_out, plate_on_vref);
            held_charge -= plate_charge;
        end else if (!open_now && plate_open)
            held_charge += plate_charge;
        if (open2_now && !plate2_open) begin
            plate2_charge = plate_share(cf2, plate2_on_out, plate2_on_vref);
            held_charge -= plate2_charge;
        end else if (!open2_now && plate2_open)
            held_charge += plate2_charge;
        plate_open = open_now;
        plate2_open = open2_now;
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
    // S1 closed puts the OTA in unity feedback at vref. With S1 open the summing-node charge
    // is conserved:
    //   cin (sum - col - error) + csum sum + on_vref sum + on_out (sum - out) = held_charge
    // with every voltage relative to vref and sum = -out / A.
    task settle_output();
        real on_out, on_vref, total, distance;
        out = en === 1'b1 ? approach(out, aim, now_ns - last_update, tau_now_ns) : 0.0;
        last_update = now_ns;

        // p1 and p1l tie a plate to vref, p2 and p2l to out
        if ((p1 === 1'b1) != plate_on_vref || (p2 === 1'b1) != plate_on_out
                || (p1l === 1'b1) != plate2_on_vref || (p2l === 1'b1) != plate2_on_out) begin
            switch_plates(p1 !== 1'b1 && p2 !== 1'b1, p1l !== 1'b1 && p2l !== 1'b1);
            plate_on_vref = p1 === 1'b1;
            plate_on_out = p2 === 1'b1;
            plate2_on_vref = p1l === 1'b1;
            plate2_on_out = p2l === 1'b1;
        end
        on_out = (plate_on_out ? cf : 0.0) + (plate2_on_out ? cf2 : 0.0);
        on_vref = (plate_on_vref ? cf : 0.0) + (plate2_on_vref ? cf2 : 0.0);
        total = cin + csum + on_out + on_vref;

        if (en !== 1'b1)
            aim = 0.0;
        else if (p1e === 1'b1 || (plate_on_vref && plate_on_out) || (plate2_on_vref && plate2_on_out)) begin
            aim = vref;
            tau_now_ns = tau_ns;
        end else if (on_out > 0.0) begin
            aim = vref - (held_charge + cin * (col - vref + offset_now_v + noise_now_v))
                / (on_out + total / open_loop);
            tau_now_ns = 1e9 * total / (2.0 * PI * on_out * ugf_hz);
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
    // A row with Cf2 at vref draws the read noise of the high-gain reading of a dual row, and
    // Cf2 adds the rest of the low-gain noise when it joins out, so both readings of a dual
    // row share the part frozen here.
    always @(negedge p1e)
        if (ready) begin
            advance();
            v_sig = col;
            held_charge = -cin * (v_sig - vref) + plate_share(cf, p2 === 1'b1, p1 === 1'b1)
                + plate_share(cf2, p2l === 1'b1, p1l === 1'b1);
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
