// tusfold_m_cpre: coarse preamp I, CO_I = a_I tanh(g_I (Vd - R_I - o_I) / a_I), then a lag tau_cp (cp_a_I, cp_g_I,
// cp_o_I, tau_cp_ns; volts): gain g_I at its crossing Vd = R_I + o_I, swing +-a_I. u = CO_I / g_I is the output
// referred to the input, which the coarse latch compares with its thresholds (cl_up_I, cl_dn_I, referred so).
`timescale 1ns/1fs
module tusfold_m_cpre #(
    parameter int  I = 0,
    parameter real DT_PS = 20.0
) (
    input  logic tick,
    input  real  vd,
    input  real  rref,
    output real  co,
    output real  u
);
    import tusfold_m_pkg::*;

    real o, tau_cp_ns;
    real a = 1.0;
    real g = 1.0;
    real out;

    initial begin
        wait (loaded);
        a = positive($sformatf("cp_a_%0d", I));
        g = positive($sformatf("cp_g_%0d", I));
        o = param($sformatf("cp_o_%0d", I));
        tau_cp_ns = nonnegative("tau_cp_ns");
    end

    assign out = a * $tanh(g * (vd - rref - o) / a);
    tusfold_m_lag #(.DT_PS(DT_PS)) u_lag (.tick(tick), .u(out), .tau_ns(tau_cp_ns), .y(co));
    assign u = co / g;
endmodule
