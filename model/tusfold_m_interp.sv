// tusfold_m_interp: second even-folding stage and interpolation, F_0 = E(G_-1 - oa_0, G_1 - ob_0; v_0),
// F_1 = E(G_0 - oa_1, G_2 - ob_1; v_1), I_k = c_k F_0 + s_k F_1 + b_k (k = 0..15), each then a lag tau_i
// (ef2_oa_f, ef2_ob_f, ef2_v_f for f = 0, 1; int_c_k, int_s_k, int_b_k; tau_i_ns).
`timescale 1ns/1fs
module tusfold_m_interp #(
    parameter real DT_PS = 20.0
) (
    input  logic tick,
    input  real  gm1,
    input  real  g0,
    input  real  g1,
    input  real  g2,
    output real  i0, i1, i2, i3, i4, i5, i6, i7, i8, i9, i10, i11, i12, i13, i14, i15
);
    import tusfold_m_pkg::*;

    real oa0, ob0, oa1, ob1, tau_i_ns;
    real v0 = 1.0;
    real v1 = 1.0;
    real c [0:15];
    real s [0:15];
    real b [0:15];
    real f0, f1;
    real ik [0:15];

    initial begin
        wait (loaded);
        oa0 = param("ef2_oa_0");
        ob0 = param("ef2_ob_0");
        v0 = positive("ef2_v_0");
        oa1 = param("ef2_oa_1");
        ob1 = param("ef2_ob_1");
        v1 = positive("ef2_v_1");
        for (int k = 0; k < 16; k++) begin
            c[k] = param($sformatf("int_c_%0d", k));
            s[k] = param($sformatf("int_s_%0d", k));
            b[k] = param($sformatf("int_b_%0d", k));
        end
        tau_i_ns = nonnegative("tau_i_ns");
    end

    assign f0 = ef(gm1 - oa0, g1 - ob0, v0);
    assign f1 = ef(g0 - oa1, g2 - ob1, v1);

    for (genvar k = 0; k < 16; k++) begin : g_out
        real sum;
        assign sum = c[k] * f0 + s[k] * f1 + b[k];
        tusfold_m_lag #(.DT_PS(DT_PS)) u_lag (.tick(tick), .u(sum), .tau_ns(tau_i_ns), .y(ik[k]));
    end

    assign i0 = ik[0];
    assign i1 = ik[1];
    assign i2 = ik[2];
    assign i3 = ik[3];
    assign i4 = ik[4];
    assign i5 = ik[5];
    assign i6 = ik[6];
    assign i7 = ik[7];
    assign i8 = ik[8];
    assign i9 = ik[9];
    assign i10 = ik[10];
    assign i11 = ik[11];
    assign i12 = ik[12];
    assign i13 = ik[13];
    assign i14 = ik[14];
    assign i15 = ik[15];
endmodule
