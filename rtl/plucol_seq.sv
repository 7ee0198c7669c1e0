`timescale 1ns / 1ps

module plucol_seq (
    input  logic       clk,
    input  logic       en,
    input  logic       test,
    input  logic [1:0] mode,
    output logic       sel,
    output logic       load,
    output logic       rst_b,
    output logic       p1e,
    output logic       p1,
    output logic       p2,
    output logic       p1l,
    output logic       p2l,
    output logic       tlo,
    output logic       thi,
    output logic       strobe
);

    localparam logic [4:0] WAKE_CYCLES = 5'd20;
    localparam logic [6:0] LAST_CYCLE = 7'd47;
    localparam logic [6:0] FIRST_RELEASE = 7'd5;
    localparam logic [6:0] RESET_START = 7'd15;
    localparam logic [6:0] RESET_END = 7'd46;

    // dual rows read one pixel over two row slots
    localparam logic [6:0] DUAL_LAST_CYCLE = 7'd95;
    localparam logic [6:0] DUAL_RESET_END = 7'd94;
    localparam logic [6:0] SAMPLE_HIGH = 7'd46;
    localparam logic [6:0] SAMPLE_LOW = 7'd94;
    localparam logic [6:0] DUAL_LOW_START = 7'd48;

    // plate2's last cycle at vref in a high-gain row, which opens it a cycle before S1
    localparam logic [6:0] HIGH_PLATE2_END = 7'd10;

    localparam logic [1:0] HIGH_GAIN = 2'b00;
    localparam logic [1:0] LOW_GAIN = 2'b01;
    localparam logic [1:0] DUAL_GAIN = 2'b10;
    localparam logic [1:0] NO_MODE = 2'b11;

    logic [4:0] wake;
    logic       test_meta;
    logic       test_sync;
    logic [1:0] mode_meta;
    logic [1:0] mode_sync;
    logic [1:0] mode_last;
    logic       running;
    logic [6:0] cycle;
    logic [1:0] row_mode;
    logic       row_test;
    logic       row_gain;
    logic       gain_next;
    logic       first_pixel;

    // state of the coming cycle
    logic       starting;
    logic       active;
    logic       mode_agreed;
    logic [1:0] mode_next;
    logic       dual_next;
    logic       cf2_next;
    logic [6:0] last_next;
    logic [6:0] amplify_end;
    logic [6:0] reset_end;
    logic [6:0] cycle_next;
    logic       test_next;
    logic       gain_row_next;
    logic       first_pixel_next;

    assign starting = running ? (cycle == (row_mode == DUAL_GAIN ? DUAL_LAST_CYCLE : LAST_CYCLE))
        : (wake == WAKE_CYCLES);
    assign active = running || starting;
    assign cycle_next = (!running || starting) ? 7'd0 : cycle + 7'd1;
    assign test_next = starting ? test_sync : row_test;

    // A row takes a new mode only from two successive synchronised words that agree,
    // because the two bits can pass their synchronisers an edge apart. A change of
    // mode starts the test rows again at an offset row.
    assign mode_agreed = mode_sync == mode_last && mode_sync != NO_MODE;
    assign mode_next = (starting && mode_agreed) ? mode_sync : row_mode;
    assign gain_row_next = starting ? (test_sync && gain_next && mode_next == row_mode) : row_gain;
    assign first_pixel_next = starting ? !(running && !row_test) : first_pixel;

    assign dual_next = mode_next == DUAL_GAIN;
    assign cf2_next = mode_next == LOW_GAIN || dual_next;
    assign last_next = dual_next ? DUAL_LAST_CYCLE : LAST_CYCLE;
    assign amplify_end = dual_next ? SAMPLE_LOW : SAMPLE_HIGH;
    assign reset_end = dual_next ? DUAL_RESET_END : RESET_END;

    // test and mode synchronisers
    // TEST and MODE are asynchronous and reach only the meta flops. Every row flop
    // reads the synchronised copies, so a change near an edge can never split a row.
    // TEST must be stable at the edge two cycles before a row starts, MODE from the
    // edge three cycles before.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            test_meta <= 1'b0;
            test_sync <= 1'b0;
            mode_meta <= HIGH_GAIN;
            mode_sync <= HIGH_GAIN;
            mode_last <= HIGH_GAIN;
        end else begin
            test_meta <= test;
            test_sync <= test_meta;
            mode_meta <= mode;
            mode_sync <= mode_meta;
            mode_last <= mode_sync;
        end
    end

    // row counter, mode and type
    // en is released asynchronously. On the first edge after it rises only the
    // lowest wake bit can change, so a release inside the recovery window costs
    // one cycle of wake and never a false state.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            wake <= '0;
            running <= 1'b0;
            cycle <= '0;
            row_mode <= HIGH_GAIN;
            row_test <= 1'b0;
            row_gain <= 1'b0;
            gain_next <= 1'b0;
            first_pixel <= 1'b1;
        end else begin
            if (!running)
                wake <= (wake == WAKE_CYCLES) ? wake : wake + 5'd1;
            running <= active;
            cycle <= cycle_next;
            row_mode <= mode_next;
            row_test <= test_next;
            row_gain <= gain_row_next;
            first_pixel <= first_pixel_next;
            if (starting)
                gain_next <= test_sync && !gain_row_next;
        end
    end

    // registered controls, decoded from the coming cycle
    // The reset level is read with the hard reset still on, from cycle 15 until the
    // last output has been sampled, so a photodiode lit through the row reads full
    // scale. The photodiode is released in the row's last cycle and integrates into
    // the next row. S1 closes in that cycle too, while the photodiode is still held
    // and the pixel still drives the column, because a saturated output dips the
    // column through Cin when S1 closes and a floating photodiode would keep part of
    // that dip.
    // The photodiode stays in reset through test rows and, in the first pixel row
    // after the wake or a test row, until cycle 5, once sel is up and the column has
    // settled, because a floating photodiode follows the select edge and the column's
    // rise by up to 50 mV.
    // A dual row samples the high gain at cycle 46 and keeps S1 open at cycle 47.
    // Cf2 joins at cycle 48, once the converter has swapped its capacitors.
    // Cf2's plate goes to vref at the start of every row, high gain included, since
    // a plate left open from the power-up sits near the supply and leaks onto sum.
    // A high-gain row releases it at cycle 11, before S1 opens, so its switch charge
    // and kT/C stay on the open plate and never reach the output.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            sel <= 1'b0;
            load <= 1'b0;
            rst_b <= 1'b0;
            p1e <= 1'b0;
            p1 <= 1'b0;
            p2 <= 1'b0;
            p1l <= 1'b0;
            p2l <= 1'b0;
            tlo <= 1'b0;
            thi <= 1'b0;
            strobe <= 1'b0;
        end else begin
            sel <= active && !test_next;
            load <= active && !test_next;
            rst_b <= active && !test_next && !(cycle_next >= RESET_START && cycle_next <= reset_end)
                && !(first_pixel_next && cycle_next < FIRST_RELEASE);
            p1e <= active && (cycle_next <= 11 || cycle_next == last_next);
            p1 <= active && cycle_next <= 12;
            p2 <= active && cycle_next >= 14 && cycle_next <= amplify_end;
            p1l <= active && cycle_next <= (cf2_next ? 7'd12 : HIGH_PLATE2_END);
            p2l <= active && cf2_next && cycle_next >= (dual_next ? DUAL_LOW_START : 7'd14)
                && cycle_next <= amplify_end;
            tlo <= active && test_next && cycle_next <= (gain_row_next ? 14 : amplify_end);
            thi <= active && gain_row_next && cycle_next >= 16 && cycle_next <= amplify_end;
            strobe <= active && (cycle_next == SAMPLE_HIGH || (dual_next && cycle_next == SAMPLE_LOW));
        end
    end

endmodule
