// tusfold_m_latch: latch K of kind PREFIX ("fl" fine, "cl" coarse), at each rising edge of clk Q = 1 when u > th,
// th = PREFIX_up_K when Q was 0 and PREFIX_dn_K when Q was 1 (the latch's memory); Q holds until the next edge.
// Q starts at 0 (the first decision compares with up). u is I_k for a fine latch and the coarse preamp's output
// referred to the input, CO_i / g_i, for a coarse one (the thresholds in the same terms).
`timescale 1ns/1fs
module tusfold_m_latch #(
    parameter      PREFIX = "fl",
    parameter int  K = 0
) (
    input  logic clk,
    input  real  u,
    output logic q
);
    import tusfold_m_pkg::*;

    real up, dn;

    initial begin
        q = 1'b0;
        wait (loaded);
        up = param($sformatf("%s_up_%0d", PREFIX, K));
        dn = param($sformatf("%s_dn_%0d", PREFIX, K));
    end

    always @(posedge clk) q <= u > (q ? dn : up);
endmodule
