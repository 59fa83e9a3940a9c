// tusfold_m_lag: first-order lag, y <- u + (y - u) exp(-dt / tau) at each step tick (either edge of tick), u held
// over the step; tau = 0 is no lag beyond the step (y <- u).
// The state changes only at a tick (nonblocking), so a stage that reads y at a tick reads the value of the step
// before: y[n] = u[n-1] + (y[n-1] - u[n-1]) exp(-dt / tau), and each lag adds dt to its path beside its tau.
// Until the first tick the lag rests at its input (y = u), so a chain of lags starts settled.
`timescale 1ns/1fs
module tusfold_m_lag #(
    parameter real DT_PS = 20.0
) (
    input  logic tick,
    input  real  u,
    input  real  tau_ns,
    output real  y
);
    real keep;  // exp(-dt / tau): the share of the old state that a step keeps
    real state = 0.0;
    bit  ticked = 1'b0;

    always @(tau_ns) keep = (tau_ns > 0.0) ? $exp(-DT_PS * 1.0e-3 / tau_ns) : 0.0;

    always @(tick) begin
        state <= ticked ? u + (state - u) * keep : u;
        ticked <= 1'b1;
    end

    assign y = ticked ? state : u;
endmodule
