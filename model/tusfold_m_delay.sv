// tusfold_m_delay: a pure delay at the model's step, y = u(t - d): with m = floor(d / dt) and f = d / dt - m,
// y = (1 - f) u[n - m] + f u[n - m - 1], u[n] being u over step n (linear between the steps' values); d = 0 is u
// itself.
// At each step tick (either edge of tick) the module keeps u as it stood over the step that ends, by a nonblocking
// write, so a stage that reads y at a tick reads the value of the step before, as it reads a lag's. Before the
// first kept step u stands as it did then (from rest), as a lag rests at its input until its first tick.
// Hazard: u is kept over DEPTH steps; a d below 0 or of DEPTH - 1 steps or more stops the run.
`timescale 1ns/1fs
module tusfold_m_delay #(
    parameter real DT_PS = 20.0,
    parameter int  DEPTH = 1024
) (
    input  logic tick,
    input  real  u,
    input  real  d_ns,
    output real  y
);
    real past [0:DEPTH-1];  // u over the steps that ended, a ring: the last at past[(next - 1) mod DEPTH]
    int  next = 0;          // where the next step's u goes
    int  kept = 0;          // steps kept, at most DEPTH

    always @(tick) begin
        past[next] <= u;
        next <= (next + 1) % DEPTH;
        kept <= (kept < DEPTH) ? kept + 1 : DEPTH;
    end

    // u over the step k steps before the present one (k = 0: u now); before the first kept step, that step's u.
    function automatic real back(input int k);
        if (k == 0 || kept == 0) return u;
        return past[(next - ((k < kept) ? k : kept) + DEPTH) % DEPTH];
    endfunction

    always @(u or next or d_ns) begin
        real steps, f;
        int m;
        if (!(d_ns >= 0.0)) $fatal(1, "tusfold_m_delay: a delay of %g ns, below 0", d_ns);
        steps = d_ns * 1.0e3 / DT_PS;
        m = int'($floor(steps));
        f = steps - m;
        if (m + 1 >= DEPTH) $fatal(1, "tusfold_m_delay: a delay of %g ns is %0d steps or more", d_ns, DEPTH - 1);
        y = (1.0 - f) * back(m) + f * back(m + 1);
    end
endmodule
