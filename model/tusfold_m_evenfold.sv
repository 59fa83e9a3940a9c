// tusfold_m_evenfold: first even-folding cell E (EF1, G[E] = G_(E-1)), G = a_E E(Q_E - oa_E, Q_(E+4) - ob_E; v_E) + b_E,
// then a lag tau_g (ef1_a_E, ef1_oa_E, ef1_ob_E, ef1_v_E, ef1_b_E, tau_g_ns); qa is Q_E and qb Q_(E+4).
`timescale 1ns/1fs
module tusfold_m_evenfold #(
    parameter int  E = 0,
    parameter real DT_PS = 20.0
) (
    input  logic tick,
    input  real  qa,
    input  real  qb,
    output real  g
);
    import tusfold_m_pkg::*;

    real a, oa, ob, b, tau_g_ns;
    real v = 1.0;
    real out;

    initial begin
        wait (loaded);
        a = param($sformatf("ef1_a_%0d", E));
        oa = param($sformatf("ef1_oa_%0d", E));
        ob = param($sformatf("ef1_ob_%0d", E));
        v = positive($sformatf("ef1_v_%0d", E));
        b = param($sformatf("ef1_b_%0d", E));
        tau_g_ns = nonnegative("tau_g_ns");
    end

    assign out = a * ef(qa - oa, qb - ob, v) + b;
    tusfold_m_lag #(.DT_PS(DT_PS)) u_lag (.tick(tick), .u(out), .tau_ns(tau_g_ns), .y(g));
endmodule
