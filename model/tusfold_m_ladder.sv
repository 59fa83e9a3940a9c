// tusfold_m_ladder: reference ladder, tap differences D_k = T_k - T_(22-k) (k = 0..22, D_k = lad_d_k) and coarse
// references R_i = T(2+2i) - T(20-2i) (i = 0..9, R_i = cref_i), in volts.
`timescale 1ns/1fs
module tusfold_m_ladder (
    output real d0, d1, d2, d3, d4, d5, d6, d7, d8, d9, d10, d11, d12, d13, d14, d15, d16, d17, d18, d19, d20,
    output real d21, d22,
    output real r0, r1, r2, r3, r4, r5, r6, r7, r8, r9
);
    import tusfold_m_pkg::*;

    real d [0:22];
    real r [0:9];

    initial begin
        wait (loaded);
        for (int k = 0; k < 23; k++) d[k] = param($sformatf("lad_d_%0d", k));
        for (int i = 0; i < 10; i++) r[i] = param($sformatf("cref_%0d", i));
    end

    assign d0 = d[0];
    assign d1 = d[1];
    assign d2 = d[2];
    assign d3 = d[3];
    assign d4 = d[4];
    assign d5 = d[5];
    assign d6 = d[6];
    assign d7 = d[7];
    assign d8 = d[8];
    assign d9 = d[9];
    assign d10 = d[10];
    assign d11 = d[11];
    assign d12 = d[12];
    assign d13 = d[13];
    assign d14 = d[14];
    assign d15 = d[15];
    assign d16 = d[16];
    assign d17 = d[17];
    assign d18 = d[18];
    assign d19 = d[19];
    assign d20 = d[20];
    assign d21 = d[21];
    assign d22 = d[22];
    assign r0 = r[0];
    assign r1 = r[1];
    assign r2 = r[2];
    assign r3 = r[3];
    assign r4 = r[4];
    assign r5 = r[5];
    assign r6 = r[6];
    assign r7 = r[7];
    assign r8 = r[8];
    assign r9 = r[9];
endmodule
