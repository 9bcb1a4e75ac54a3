`timescale 1ns/1ps
// lacspin_seq for ngspice d_cosim (Icarus): one input and one output vector, listed MSB first

module lacspin_seq_cosim (
    input  logic [2:0]  seq_in,    // {clk, rst_n, rrl_en}
    output logic [21:0] seq_out    // {b1 .. b4, r1 .. r4, c, cn, q, qn, c2, c2n, fa, fan, fb, fbn, tie, irst, en, enn}
);

    lacspin_seq sequencer (
        .clk    (seq_in[2]),
        .rst_n  (seq_in[1]),
        .rrl_en (seq_in[0]),
        .b1     (seq_out[21]),
        .b2     (seq_out[20]),
        .b3     (seq_out[19]),
        .b4     (seq_out[18]),
        .r1     (seq_out[17]),
        .r2     (seq_out[16]),
        .r3     (seq_out[15]),
        .r4     (seq_out[14]),
        .c      (seq_out[13]),
        .cn     (seq_out[12]),
        .q      (seq_out[11]),
        .qn     (seq_out[10]),
        .c2     (seq_out[9]),
        .c2n    (seq_out[8]),
        .fa     (seq_out[7]),
        .fan    (seq_out[6]),
        .fb     (seq_out[5]),
        .fbn    (seq_out[4]),
        .tie    (seq_out[3]),
        .irst   (seq_out[2]),
        .en     (seq_out[1]),
        .enn    (seq_out[0])
    );

endmodule
