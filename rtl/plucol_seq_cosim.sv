`timescale 1ns / 1ps

// d_cosim maps the first node of each bracketed list to the most significant bit
module plucol_seq_cosim (
    input  logic [4:0]  in,
    output logic [10:0] out
);

    plucol_seq sequencer (
        .clk(in[4]),
        .en(in[3]),
        .test(in[2]),
        .mode(in[1:0]),
        .sel(out[10]),
        .load(out[9]),
        .rst_b(out[8]),
        .p1e(out[7]),
        .p1(out[6]),
        .p2(out[5]),
        .p1l(out[4]),
        .p2l(out[3]),
        .tlo(out[2]),
        .thi(out[1]),
        .strobe(out[0])
    );

endmodule
