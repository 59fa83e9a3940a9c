// tusfold_encoder_cosim: the encoder behind one input vector and one output vector, for ngspice's
// d_cosim (Verilator orders separate ports by its own rules; single vectors keep the bit order).
// din = {mode, rst, en, clk, c[9:0], f[15:0]}, dout = d.
module tusfold_encoder_cosim (
    input  logic [29:0] din,
    output logic [6:0]  dout
);
    tusfold_encoder encoder (
        .clk (din[26]),
        .rst (din[28]),
        .en  (din[27]),
        .mode(din[29]),
        .f   (din[15:0]),
        .c   (din[25:16]),
        .d   (dout)
    );
endmodule
