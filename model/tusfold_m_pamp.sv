// tusfold_m_pamp: P amplifier I, Q_I = a_I tanh((P_I - o_I) / v_I) + b_I, then a lag tau_q
// (pamp_a_I, pamp_o_I, pamp_v_I, pamp_b_I, tau_q_ns).
`timescale 1ns/1fs
module tusfold_m_pamp #(
    parameter int  I = 0,
    parameter real DT_PS = 20.0
) (
    input  logic tick,
    input  real  p,
    output real  q
);
    import tusfold_m_pkg::*;

    real a, o, b, tau_q_ns;
    real v = 1.0;
    real out;

    initial begin
        wait (loaded);
        a = param($sformatf("pamp_a_%0d", I));
        o = param($sformatf("pamp_o_%0d", I));
        v = positive($sformatf("pamp_v_%0d", I));
        b = param($sformatf("pamp_b_%0d", I));
        tau_q_ns = nonnegative("tau_q_ns");
    end

    assign out = a * $tanh((p - o) / v) + b;
    tusfold_m_lag #(.DT_PS(DT_PS)) u_lag (.tick(tick), .u(out), .tau_ns(tau_q_ns), .y(q));
endmodule
