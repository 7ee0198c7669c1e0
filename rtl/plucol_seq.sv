`timescale 1ns / 1ps

module plucol_seq (
    input  logic clk,
    input  logic en,
    input  logic test,
    output logic sel,
    output logic load,
    output logic rst_b,
    output logic p1e,
    output logic p1,
    output logic p2,
    output logic tlo,
    output logic thi
);

    localparam logic [4:0] WAKE_CYCLES = 5'd20;
    localparam logic [5:0] LAST_CYCLE = 6'd47;
    localparam logic [5:0] FIRST_RELEASE = 6'd5;
    localparam logic [5:0] RESET_START = 6'd15;
    localparam logic [5:0] RESET_END = 6'd46;

    logic [4:0] wake;
    logic       test_meta;
    logic       test_sync;
    logic       running;
    logic [5:0] cycle;
    logic       row_test;
    logic       row_gain;
    logic       gain_next;
    logic       first_pixel;

    // state of the coming cycle
    logic       starting;
    logic       active;
    logic [5:0] cycle_next;
    logic       test_next;
    logic       gain_row_next;
    logic       first_pixel_next;

    assign starting = running ? (cycle == LAST_CYCLE) : (wake == WAKE_CYCLES);
    assign active = running || starting;
    assign cycle_next = (!running || starting) ? 6'd0 : cycle + 6'd1;
    assign test_next = starting ? test_sync : row_test;
    assign gain_row_next = starting ? (test_sync && gain_next) : row_gain;
    assign first_pixel_next = starting ? !(running && !row_test) : first_pixel;

    // test synchroniser
    // TEST is asynchronous and reaches only test_meta. Every row-type flop reads
    // test_sync, so a change of TEST near an edge can never split the row type.
    // TEST must be stable at the edge two cycles before a row starts.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            test_meta <= 1'b0;
            test_sync <= 1'b0;
        end else begin
            test_meta <= test;
            test_sync <= test_meta;
        end
    end

    // row counter and row type
    // en is released asynchronously. On the first edge after it rises only the
    // lowest wake bit can change, so a release inside the recovery window costs
    // one cycle of wake and never a false state.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            wake <= '0;
            running <= 1'b0;
            cycle <= '0;
            row_test <= 1'b0;
            row_gain <= 1'b0;
            gain_next <= 1'b0;
            first_pixel <= 1'b1;
        end else begin
            if (!running)
                wake <= (wake == WAKE_CYCLES) ? wake : wake + 5'd1;
            running <= active;
            cycle <= cycle_next;
            row_test <= test_next;
            row_gain <= gain_row_next;
            first_pixel <= first_pixel_next;
            if (starting)
                gain_next <= test_sync && !gain_next;
        end
    end

    // registered controls, decoded from the coming cycle
    // The reset level is read with the hard reset still on, from cycle 15 until the
    // output has been sampled, so a photodiode lit through the row reads full scale.
    // The photodiode is released at cycle 47 and integrates into the next row. S1
    // closes at cycle 47 too, while the photodiode is still held and the pixel still
    // drives the column, because a saturated output dips the column through Cin when
    // S1 closes and a floating photodiode would keep part of that dip.
    // The photodiode stays in reset through test rows and, in the first pixel row
    // after the wake or a test row, until cycle 5, once sel is up and the column has
    // settled, because a floating photodiode follows the select edge and the column's
    // rise by up to 50 mV.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            sel <= 1'b0;
            load <= 1'b0;
            rst_b <= 1'b0;
            p1e <= 1'b0;
            p1 <= 1'b0;
            p2 <= 1'b0;
            tlo <= 1'b0;
            thi <= 1'b0;
        end else begin
            sel <= active && !test_next;
            load <= active && !test_next;
            rst_b <= active && !test_next && !(cycle_next >= RESET_START && cycle_next <= RESET_END)
                && !(first_pixel_next && cycle_next < FIRST_RELEASE);
            p1e <= active && (cycle_next <= 11 || cycle_next == LAST_CYCLE);
            p1 <= active && cycle_next <= 12;
            p2 <= active && cycle_next >= 14 && cycle_next <= 46;
            tlo <= active && test_next && cycle_next <= (gain_row_next ? 14 : 46);
            thi <= active && gain_row_next && cycle_next >= 16 && cycle_next <= 46;
        end
    end

endmodule
