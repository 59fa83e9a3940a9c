// tusfold_m_cdelay: the coarse delay line, a first-order lattice (cells/cdelay.sp): Vd = (1 + k) lag_tau(Vid) - k Vid,
// that is (1 - s k tau) / (1 + s tau) with tau = R (C + CL) and k = C / (C + CL) (tau_cd_ns, cd_k): unit gain at DC,
// -k at high frequency, a delay of (1 + k) tau on a ramp; k = 1 is the all-pass 2 / (1 + s tau) - 1.
// The lag is tusfold_m_lag (its step's delay beside tau); the direct term is Vid as it stands.
`timescale 1ns/1fs
module tusfold_m_cdelay #(
    parameter real DT_PS = 20.0
) (
    input  logic tick,
    input  real  vid,
    output real  vd
);
    import tusfold_m_pkg::*;

    real tau_cd_ns, k;
    real lagged;

    initial begin
        wait (loaded);
        tau_cd_ns = nonnegative("tau_cd_ns");
        k = nonnegative("cd_k");
    end

    tusfold_m_lag #(.DT_PS(DT_PS)) u_lag (.tick(tick), .u(vid), .tau_ns(tau_cd_ns), .y(lagged));
    assign vd = (1.0 + k) * lagged - k * vid;
endmodule
