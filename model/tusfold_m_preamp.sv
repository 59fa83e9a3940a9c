// tusfold_m_preamp: preamp cell J, y = A_J tanh((Vid - D_ref - o_J) / w_J) (pre_a_J, pre_o_J, pre_w_J; volts).
// Tap cells J = 0..22 compare Vid with D_J; end cells J = 23..26 with D_0, D_0, D_22, D_22 (the top wires dref).
`timescale 1ns/1fs
module tusfold_m_preamp #(
    parameter int J = 0
) (
    input  real vid,
    input  real dref,
    output real y
);
    import tusfold_m_pkg::*;

    real a, o;
    real w = 1.0;

    initial begin
        wait (loaded);
        a = param($sformatf("pre_a_%0d", J));
        w = positive($sformatf("pre_w_%0d", J));
        o = param($sformatf("pre_o_%0d", J));
    end

    assign y = a * $tanh((vid - dref - o) / w);
endmodule
