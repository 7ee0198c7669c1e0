`timescale 1ns / 1ps

module seq_sync_tb;

    localparam int WAKE_CYCLES = 20;
    localparam real PERIOD = 100.0;
    localparam int ROWS = 9;
    localparam int MODE_ROWS = 16;
    localparam int MAX_CYCLES = 2048;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic test = 1'b0;
    logic [1:0] mode = 2'b00;
    logic sel, load, rst_b, p1e, p1, p2, p1l, p2l, tlo, thi, strobe;

    plucol_seq dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    `include "seq_rows.svh"

    real release_time;
    bit running = 1'b0;
    int edges = 0;
    logic [10:0] seen [MAX_CYCLES];

    always @(posedge clk or negedge en)
        if (en !== 1'b1)
            edges <= 0;
        else
            edges <= edges + 1;

    // outputs of every cycle from the first row start
    always @(negedge clk)
        if (running && edges > WAKE_CYCLES && edges - WAKE_CYCLES - 1 < MAX_CYCLES)
            seen[edges - WAKE_CYCLES - 1] = {sel, load, rst_b, p1e, p1, p2, p1l, p2l, tlo, thi, strobe};

    function automatic real first_row_start();
        return release_time + PERIOD * (WAKE_CYCLES + 1);
    endfunction

    task automatic enable();
        @(posedge clk);
        #30 en = 1'b1;
        release_time = $realtime - 30.0;
        running = 1'b1;
    endtask

    task automatic wait_until(real when);
        real now;
        now = $realtime;
        if (when > now)
            #(when - now);
    endtask

    // TEST case
    // test level of each row, so that the rows read p o g p o g o p o, in high gain

    bit levels [ROWS] = '{0, 1, 1, 0, 1, 1, 1, 0, 1};

    // change times of TEST against the row-start edge (ns)
    // The synchroniser samples the row's TEST two edges ahead of the row start, so
    // a change exactly on that edge may fall either way. Everywhere else the
    // decision is known, and in every case the row must be one type.
    real offsets [] = '{
        -250.0, -200.001, -200.0, -199.999, -150.0,
        -100.001, -100.0, -99.999, -50.0,
        -0.001, 0.0, 0.001, 50.0
    };

    int sync_failures = 0;
    int rows_checked = 0;
    real offset;
    bit gain_pending;
    bit last_pixel;

    task automatic miss(string what);
        sync_failures++;
        if (sync_failures <= 10)
            $display("miss at offset %0.3f ns: %s", offset, what);
    endtask

    // classify a finished row and compare it with the decision
    task automatic judge(int row);
        byte kind;
        byte test_kind;
        bit first;
        bit may_pixel, may_test;
        logic [10:0] middle;
        int begin_cycle;

        begin_cycle = row * 48;
        middle = seen[begin_cycle + 20];
        if (middle[10] === 1'b1)
            kind = "p";
        else if (middle[2] === 1'b1 && middle[1] === 1'b0)
            kind = "o";
        else if (middle[1] === 1'b1 && middle[2] === 1'b0)
            kind = "g";
        else
            kind = "?";

        test_kind = gain_pending ? "g" : "o";
        if (row == 0 || offset < -200.0) begin
            may_pixel = !levels[row];
            may_test = levels[row];
        end else if (offset > -200.0) begin
            may_pixel = !levels[row - 1];
            may_test = levels[row - 1];
        end else begin
            may_pixel = 1'b1;
            may_test = 1'b1;
        end

        if (kind == "?")
            miss($sformatf("row %0d has no single type (cycle 20 %b)", row, middle));
        else if (!(kind == "p" && may_pixel) && !(kind == test_kind && may_test))
            miss($sformatf("row %0d is %s, the decision allows %s%s", row, kind,
                may_pixel ? "p" : "", may_test ? test_kind : ""));

        first = row == 0 || !last_pixel;
        if (kind != "?")
            for (int cycle = 0; cycle < 48; cycle++)
                if (seen[begin_cycle + cycle] !== expected(cycle, kind, "h", first))
                    miss($sformatf("row %0d (%s) cycle %0d: got %b want %b", row, kind, cycle,
                        seen[begin_cycle + cycle], expected(cycle, kind, "h", first)));

        last_pixel = kind == "p";
        gain_pending = kind == "o";
        rows_checked++;
    endtask

    // one frame with every TEST change at the same offset from its row start
    task automatic test_frame();
        test = levels[0];
        mode = 2'b00;
        gain_pending = 1'b0;
        last_pixel = 1'b0;
        enable();

        for (int row = 1; row < ROWS; row++) begin
            if (levels[row] == levels[row - 1])
                continue;
            wait_until(first_row_start() + row * 48 * PERIOD + offset);
            test = levels[row];
        end

        wait_until(first_row_start() + ROWS * 48 * PERIOD + 10.0);
        en = 1'b0;
        running = 1'b0;
        for (int row = 0; row < ROWS; row++)
            judge(row);
        repeat (3) @(posedge clk);
    endtask

    // MODE case
    // Both mode bits move toward the next row's mode, each at its own offset from
    // the row-start edge, so every order and every gap under a cycle is driven
    // around the row start and the synchroniser's edges. Rows 3 to 13 are one run
    // of test rows, so the mode changes inside it, in both bits after offset and
    // gain rows, and to and from the spare code.

    byte targets [MODE_ROWS] = '{"h", "l", "d", "d", "l", "d", "h", "x", "h", "x", "l", "l", "h", "d", "l", "h"};
    bit  tested [MODE_ROWS] = '{0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 0, 0};

    real bases [] = '{
        -400.0, -350.0, -300.001, -300.0, -299.999, -250.0,
        -200.001, -200.0, -199.999, -150.0, -100.001, -100.0, -99.999, -50.0,
        -0.001, 0.0, 0.001, 50.0
    };
    real gaps [] = '{0.0, 0.001, 1.0, 50.0, 99.999};

    int mode_sync_failures = 0;
    int mode_rows_checked = 0;
    int mode_frames = 0;
    real bit_offsets [2];
    real row_starts [MODE_ROWS];
    int row_lengths [MODE_ROWS];

    task automatic mode_miss(string what);
        mode_sync_failures++;
        if (mode_sync_failures <= 10)
            $display("mode miss with bit 1 at %0.3f ns and bit 0 at %0.3f ns: %s",
                bit_offsets[1], bit_offsets[0], what);
    endtask

    function automatic byte gain_of(logic [1:0] code);
        case (code)
            2'b00: return "h";
            2'b01: return "l";
            2'b10: return "d";
            default: return "x";
        endcase
    endfunction

    // modes a row may take: every way that the synchroniser can sample the two bits at
    // the edges three and two cycles before the row start, where a change exactly on
    // an edge may fall either way
    function automatic bit [2:0] allowed_modes(int row, byte previous);
        logic [1:0] old_code, new_code;
        bit [1:0] samples [2][2];
        int choices [2];
        logic [1:0] early_word, late_word;
        bit [2:0] allowed;
        real change;

        // each choice of a bit holds its value at the earlier edge, then at the later
        new_code = mode_code(targets[row]);
        old_code = row == 0 ? new_code : mode_code(targets[row - 1]);
        for (int index = 0; index < 2; index++) begin
            change = bit_offsets[index];
            choices[index] = 1;
            if (old_code[index] == new_code[index] || change < -300.0)
                samples[index][0] = {new_code[index], new_code[index]};
            else if (change == -300.0) begin
                samples[index][0] = {old_code[index], new_code[index]};
                samples[index][1] = {new_code[index], new_code[index]};
                choices[index] = 2;
            end else if (change < -200.0)
                samples[index][0] = {old_code[index], new_code[index]};
            else if (change == -200.0) begin
                samples[index][0] = {old_code[index], old_code[index]};
                samples[index][1] = {old_code[index], new_code[index]};
                choices[index] = 2;
            end else
                samples[index][0] = {old_code[index], old_code[index]};
        end

        allowed = '0;
        for (int high = 0; high < choices[1]; high++)
            for (int low = 0; low < choices[0]; low++) begin
                early_word = {samples[1][high][1], samples[0][low][1]};
                late_word = {samples[1][high][0], samples[0][low][0]};
                if (early_word == late_word && late_word != 2'b11)
                    allowed[late_word] = 1'b1;
                else
                    allowed[mode_code(previous)] = 1'b1;
            end
        return allowed;
    endfunction

    // find the one allowed mode and row type that the whole row matches
    task automatic judge_modes();
        byte previous_mode, previous_kind, kind, gain, found;
        bit [2:0] allowed;
        bit first, match;
        int begin_cycle;

        previous_mode = "h";
        previous_kind = "-";
        for (int row = 0; row < MODE_ROWS; row++) begin
            begin_cycle = $rtoi((row_starts[row] - row_starts[0]) / PERIOD + 0.5);
            allowed = allowed_modes(row, previous_mode);
            first = row == 0 || previous_kind != "p";
            found = "?";
            for (int code = 0; code < 3; code++) begin
                if (!allowed[code] || found != "?")
                    continue;
                gain = gain_of(code);
                if (!tested[row])
                    kind = "p";
                else if (previous_kind == "o" && gain == previous_mode)
                    kind = "g";
                else
                    kind = "o";
                match = row_lengths[row] == row_cycles(gain);
                for (int cycle = 0; cycle < row_cycles(gain) && match; cycle++)
                    if (begin_cycle + cycle >= MAX_CYCLES
                            || seen[begin_cycle + cycle] !== expected(cycle, kind, gain, first))
                        match = 1'b0;
                if (match)
                    found = gain;
            end

            // a wrong row is counted, and the rows after it are judged from what it did
            if (found == "?") begin
                mode_miss($sformatf("row %0d matches no allowed mode (allowed %b, %0d cycles, cycle 20 %b)",
                    row, allowed, row_lengths[row], seen[begin_cycle + 20]));
                if (row_lengths[row] == 96)
                    found = "d";
                else
                    found = seen[begin_cycle + 5][4] === 1'b1 ? "l" : "h";
                if (seen[begin_cycle + 20][10] === 1'b1)
                    kind = "p";
                else if (seen[begin_cycle + 20][2] === 1'b1 && seen[begin_cycle + 20][1] === 1'b0)
                    kind = "o";
                else
                    kind = "?";
            end
            previous_kind = kind;
            previous_mode = found;
            mode_rows_checked++;
        end
    endtask

    // one frame; each row's length is read from its own outputs at cycles 11 and 20,
    // so the next row's changes are placed against the edge at which it really starts
    task automatic mode_frame();
        logic [1:0] code;
        real start, next, first_time, second_time;
        int first_bit, length;

        mode = mode_code(targets[0]);
        test = tested[0];
        enable();
        start = first_row_start();

        for (int row = 0; row < MODE_ROWS; row++) begin
            row_starts[row] = start;
            wait_until(start + 11.5 * PERIOD);
            length = p1l === 1'b1 ? 96 : 48;
            wait_until(start + 20.5 * PERIOD);
            if (p2l === 1'b1)
                length = 48;
            row_lengths[row] = length;
            next = start + length * PERIOD;

            wait_until(start + 24.0 * PERIOD);
            if (row + 1 < MODE_ROWS) begin
                test = tested[row + 1];
                code = mode_code(targets[row + 1]);
                first_bit = bit_offsets[1] <= bit_offsets[0] ? 1 : 0;
                first_time = next + bit_offsets[first_bit];
                second_time = next + bit_offsets[1 - first_bit];
                wait_until(first_time);
                mode[first_bit] = code[first_bit];
                wait_until(second_time);
                mode[1 - first_bit] = code[1 - first_bit];
            end
            start = next;
        end

        wait_until(start + 10.0);
        en = 1'b0;
        running = 1'b0;
        judge_modes();
        mode_frames++;
        repeat (3) @(posedge clk);
    endtask

    initial begin
        repeat (2) @(posedge clk);
        foreach (offsets[index]) begin
            offset = offsets[index];
            test_frame();
        end

        // every order of the two bits: together, bit 1 first and bit 0 first
        foreach (bases[base])
            foreach (gaps[gap]) begin
                bit_offsets[1] = bases[base];
                bit_offsets[0] = bases[base] + gaps[gap];
                mode_frame();
                if (gaps[gap] > 0.0) begin
                    bit_offsets[0] = bases[base];
                    bit_offsets[1] = bases[base] + gaps[gap];
                    mode_frame();
                end
            end

        // every row of every frame must have been judged
        if (rows_checked != ROWS * offsets.size())
            miss($sformatf("%0d rows judged of %0d", rows_checked, ROWS * offsets.size()));
        if (mode_rows_checked != MODE_ROWS * mode_frames || mode_frames != bases.size() * (2 * gaps.size() - 1))
            mode_miss($sformatf("%0d rows judged over %0d frames", mode_rows_checked, mode_frames));

        $display("sync_failures = %0d", sync_failures);
        $display("mode_sync_failures = %0d", mode_sync_failures);
        $finish;
    end

endmodule
