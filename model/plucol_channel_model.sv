`timescale 1ns / 1ps

module plucol_channel_model #(
    parameter int STREAM = 0
) (
    input  logic en,
    input  logic sel, load, rst_b, p1e, p1, p2, tlo, thi,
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
    real cin, cf, csum, pd_reset_v, col_reset_v, follower_gain, sense_slope;

    // read by testbenches
    real gain, offset_v, read_noise_v, release_noise_v, sense_node_f;

    real open_loop, beta, tau_ns, mismatch_v;
    bit  noisy;
    longint unsigned state;

    // pixel, column and stage
    real pd, pd_start, charge, electrons_due, photo_last, photo_time;
    real v_sig, noise_now, last_update, value_sigma, aim;
    bit  ready, settled;
    event changed;

    string names[$];
    real   values[$];

    function automatic real figure(input string name);
        foreach (names[i])
            if (names[i] == name)
                return values[i];
        $fatal(1, "plucol_channel_model: the parameter file has no %s", name);
        return 0.0;
    endfunction

    task automatic read_figures();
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
    function automatic real uniform();
        longint unsigned z;
        state = state + 64'h9E3779B97F4A7C15;
        z = state;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        z = z ^ (z >> 31);
        return (real'(z >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
    endfunction

    // Above 10 electrons a draw the count is taken as normal with the Poisson variance,
    // which keeps long records fast and leaves mean and variance exact.
    function automatic real poisson(input real mean);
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
    function automatic real depth(input real collected);
        if (collected <= 0.0)
            return 0.0;
        if (sense_slope == 0.0)
            return collected / sense_node_f;
        return 2.0 * collected / (sense_node_f + $sqrt(sense_node_f ** 2 + 2.0 * sense_slope * collected));
    endfunction

    function automatic real column_step(input real charge);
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
        csum = 1e-15 * figure("csum_ff");
        offset_v = 1e-3 * figure("s1_offset_mv");
        read_noise_v = 1e-6 * figure("read_noise_uv");
        sense_node_f = 1e-15 * figure("sense_node_ff");
        sense_slope = 1e-15 * figure("sense_node_slope_ff_per_v");
        follower_gain = figure("follower_gain");
        pd_reset_v = figure("pd_reset_v");
        col_reset_v = figure("col_reset_v");

        open_loop = 10.0 ** (ota_gain_db / 20.0);
        gain = (cin / cf) / (1.0 + (cin + cf + csum) / (open_loop * cf));
        beta = cf / (cin + cf + csum);
        tau_ns = 1e9 / (2.0 * PI * beta * ugf_hz);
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
        noise_now = 0.0;
        last_update = 0.0;
        ready = 1;

        // step while anything moves, otherwise wait until a block below changes the state
        // Each block ends with wake(), after its own update, because a loop woken by the
        // input itself could run ahead of that update and then sleep on a stale target.
        forever begin
            if (settled && (rst_b !== 1'b1 || (photo_last == 0.0 && electrons_due == 0.0)))
                @(changed);
            else
                #(STEP_NS);
            advance();
        end
    end

    // photocharge, integrated exactly between changes of iphoto
    task automatic gather();
        if (rst_b === 1'b1)
            electrons_due += photo_last * ($realtime - photo_time) * 1e-9 / CHARGE_E;
        photo_time = $realtime;
        photo_last = iphoto;
    endtask

    task automatic collect();
        gather();
        charge += CHARGE_E * poisson(electrons_due);
        electrons_due = 0.0;
        pd = pd_start - depth(charge);
        if (pd < 0.0)
            pd = 0.0;
    endtask

    task automatic drive_column();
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

    // amplifier: slew limit, then first-order settling
    // The output moves over each interval toward the aim that held during it, and only
    // then takes the aim of the new inputs, so an input edge never moves it at once.
    task automatic settle_output();
        real span, move, limit;
        span = $realtime - last_update;
        last_update = $realtime;
        if (en !== 1'b1) begin
            out = 0.0;
            aim = 0.0;
            settled = 1'b1;
            return;
        end
        move = (aim - out) * (1.0 - $exp(-span / tau_ns));
        limit = slew_v_per_ns * span;
        if (move > limit)
            move = limit;
        else if (move < -limit)
            move = -limit;
        out = out + move;

        if (p1e === 1'b1 || (p1 === 1'b1 && p2 === 1'b1))
            aim = vref;
        else if (p2 === 1'b1)
            aim = vref - gain * (col - v_sig) - gain * (offset_v + mismatch_v + noise_now);
        else
            aim = out;
        settled = !(aim - out > 1e-7 || out - aim > 1e-7);
    endtask

    task automatic advance();
        if (!ready)
            return;
        collect();
        drive_column();
        settle_output();
    endtask

    task automatic wake();
        settled = 1'b0;
        -> changed;
    endtask

    always @(iphoto) begin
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

    // signal sample: the summing node is released with this row's read noise
    always @(negedge p1e)
        if (ready) begin
            advance();
            v_sig = col;
            noise_now = noisy ? read_noise_v * normal() : 0.0;
            wake();
        end

    always @(sel, tlo, thi, vtlo, vthi, p1, p2, en, posedge p1e) begin
        advance();
        wake();
    end

endmodule
