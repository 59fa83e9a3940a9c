// tusfold_m_preamp: preamp cell J, y = A_J tanh((Vid(t - d_J) - D_ref - o_J) / w_J) (pre_a_J, pre_o_J, pre_w_J in
// volts, pre_d_J in ns): Vid delayed by d_J at the model's step (tusfold_m_delay), then the cell's static law.
// Tap cells J = 0..22 compare Vid with D_J; end cells J = 23..26 with D_0, D_0, D_22, D_22 (the top wires dref).
`timescale 1ns/1fs
module tusfold_m_preamp #(
    parameter int  J = 0,
    parameter real DT_PS = 20.0
) (
    input  logic tick,
    input  real  vid,
    input  real  dref,
    output real  y
);
    import tusfold_m_pkg::*;

    real a, o, d_ns;
    real w = 1.0;
    real vid_d;  // Vid(t - d_J)

    initial begin
        wait (loaded);
        a = param($sformatf("pre_a_%0d", J));
        w = positive($sformatf("pre_w_%0d", J));
        o = param($sformatf("pre_o_%0d", J));
        d_ns = nonnegative($sformatf("pre_d_%0d", J));
    end

    tusfold_m_delay #(.DT_PS(DT_PS)) u_delay (.tick(tick), .u(vid), .d_ns(d_ns), .y(vid_d));
    assign y = a * $tanh((vid_d - dref - o) / w);
endmodule
