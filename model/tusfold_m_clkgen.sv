// tusfold_m_clkgen: clock generator, CLKF = CLK delayed by clkf_ns, CLKC = CLK delayed by clkc_ns, both held low
// while PD = 1 or EN = 0 (clkf_ns, clkc_ns).
// As in cells/clkgen.sp, CLK is gated by EN and PD first and the gated clock is delayed: a gate edge shows
// at CLKF and CLKC after their delays too. Hazard: each edge waits out its delay, so a gated-clock edge
// that follows an edge of the same direction by less than the delay is lost (the delays are about 1 ns,
// a clock phase at least 12.5 ns). The edges are blocking assignments after a delay, so a latch triggered
// by one reads the values its inputs held before any nonblocking update of the same instant.
`timescale 1ns/1fs
module tusfold_m_clkgen (
    input  logic clk,
    input  logic en,
    input  logic pd,
    output logic clkf,
    output logic clkc
);
    import tusfold_m_pkg::*;

    real clkf_ns, clkc_ns;
    logic gated;

    initial begin
        clkf = 1'b0;
        clkc = 1'b0;
        wait (loaded);
        clkf_ns = nonnegative("clkf_ns");
        clkc_ns = nonnegative("clkc_ns");
    end

    assign gated = clk & en & ~pd;

    always @(posedge gated) begin #(clkf_ns) clkf = 1'b1; end
    always @(negedge gated) begin #(clkf_ns) clkf = 1'b0; end
    always @(posedge gated) begin #(clkc_ns) clkc = 1'b1; end
    always @(negedge gated) begin #(clkc_ns) clkc = 1'b0; end
endmodule
