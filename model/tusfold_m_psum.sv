// tusfold_m_psum: P sum I (P_q, q = I - 3), P_I = b_I + S0 y0 + S1 y1 + S2 y2 + S3 y3, then a lag tau_p
// (psum_b_I, tau_p_ns). y0..y3 are the cells of fold I and S0..S3 their signs (+1, -1; 0 for an empty slot).
`timescale 1ns/1fs
module tusfold_m_psum #(
    parameter int  I = 0,
    parameter int  S0 = 0,
    parameter int  S1 = 0,
    parameter int  S2 = 0,
    parameter int  S3 = 0,
    parameter real DT_PS = 20.0
) (
    input  logic tick,
    input  real  y0,
    input  real  y1,
    input  real  y2,
    input  real  y3,
    output real  p
);
    import tusfold_m_pkg::*;

    real b, tau_p_ns;
    real sum;

    initial begin
        wait (loaded);
        b = param($sformatf("psum_b_%0d", I));
        tau_p_ns = nonnegative("tau_p_ns");
    end

    assign sum = b + S0 * y0 + S1 * y1 + S2 * y2 + S3 * y3;
    tusfold_m_lag #(.DT_PS(DT_PS)) u_lag (.tick(tick), .u(sum), .tau_ns(tau_p_ns), .y(p));
endmodule
