`timescale 1ns/1ps
// lacspin_seq for ngspice d_cosim (Icarus): one input and one output vector, listed MSB first

module lacspin_seq_cosim (
    input  logic [2:0]  seq_in,    // {clk, rst_n, rrl_en}
    output logic [14:0] seq_out    // {b1 .. b4, r1 .. r4, c, q, c2, fa, fb, tie, en}
);

    lacspin_seq sequencer (
        .clk    (seq_in[2]),
        .rst_n  (seq_in[1]),
        .rrl_en (seq_in[0]),
        .b1     (seq_out[14]),
        .b2     (seq_out[13]),
        .b3     (seq_out[12]),
        .b4     (seq_out[11]),
        .r1     (seq_out[10]),
        .r2     (seq_out[9]),
        .r3     (seq_out[8]),
        .r4     (seq_out[7]),
        .c      (seq_out[6]),
        .q      (seq_out[5]),
        .c2     (seq_out[4]),
        .fa     (seq_out[3]),
        .fb     (seq_out[2]),
        .tie    (seq_out[1]),
        .en     (seq_out[0])
    );

endmodule
