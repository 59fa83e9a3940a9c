// tusfold_model: the converter as a real-number model, Vid = vinp - vinn through ladder, 27 preamp cells, 8 P sums,
// 8 P amplifiers, 4 EF1, EF2 and interpolation, 16 fine latches on CLKF, the coarse path (the delay line, 10 coarse
// preamps and their 10 latches on CLKC), and the encoder RTL (rtl/tusfold_encoder.sv, unchanged) on CLK with
// rst = PD (doc/model.md).
// Parameters come from the file of +params=FILE (tusfold_m_pkg); its dt_ps must equal DT_PS, the step of the
// tick that drives every lag and every preamp cell's input delay (the taus and delays were fitted for it).
// Hazard: the file's analog parameters belong to one mode; a sample taken at the other MODE is warned of once.
`timescale 1ns/1fs
module tusfold_model #(
    parameter real DT_PS = 20.0
) (
    input  real        vinp,
    input  real        vinn,
    input  logic       clk,
    input  logic       en,
    input  logic       pd,
    input  logic       mode,
    output logic [6:0] d
);
    import tusfold_m_pkg::*;

    // Cells (cells/core.sp): tap cell j = 0..22 crosses at x = -24 + 8j, compares Vid with D_j and feeds
    // P sum j mod 8 with sign (-1)^(j div 8); end cells 23..26 (near x = -40, -32, 160, 168) compare with D_0, D_0,
    // D_22, D_22 and feed P6 (-1), P7 (-1), P7 (+1), P0 (-1).
    function automatic int cell_ref(input int j);
        return (j < 23) ? j : (j < 25) ? 0 : 22;
    endfunction

    function automatic int cell_fold(input int j);
        return (j < 23) ? j % 8 : (j == 23) ? 6 : (j == 26) ? 0 : 7;
    endfunction

    function automatic int cell_sign(input int j);
        if (j < 23) return ((j / 8) % 2 == 0) ? 1 : -1;
        return (j == 25) ? 1 : -1;
    endfunction

    // The n-th cell (in order of j) of fold i, -1 when the fold has fewer.
    function automatic int fold_cell(input int i, input int n);
        int m = 0;
        for (int j = 0; j < 27; j++) begin
            if (cell_fold(j) == i) begin
                if (m == n) return j;
                m++;
            end
        end
        return -1;
    endfunction

    // Step tick of the lags and the input delays: it toggles at n dt, n >= 1, and every edge is a step (one wake-up
    // a step). The model has no wake-up: in power-down (PD = 1) the lags and delays take no step and hold their state,
    // and the steps go on dt after PD falls (on the n dt grid where PD falls on it).
    logic tick = 1'b0;
    always begin
        if (pd === 1'b1) @(negedge pd);
        #(DT_PS * 1.0e-3) tick = ~tick;
    end

    real dt_file, mode_file;
    initial begin
        load();
        dt_file = param("dt_ps");
        mode_file = param("mode");
        if (dt_file > DT_PS * (1.0 + 1.0e-9) || dt_file < DT_PS * (1.0 - 1.0e-9))
            $fatal(1, "tusfold_model: the parameter file's dt_ps = %g but the model steps %g ps (DT_PS)", dt_file, DT_PS);
        if (mode_file != 0.0 && mode_file != 1.0) $fatal(1, "tusfold_model: parameter mode = %g, not 1 or 0", mode_file);
    end

    bit mode_warned = 1'b0;
    always @(posedge clk) begin
        if (en === 1'b1 && pd === 1'b0 && !mode_warned && mode !== (mode_file == 1.0)) begin
            $warning("tusfold_model: MODE = %b at a sample, the parameters are for mode %0g", mode, mode_file);
            mode_warned = 1'b1;
        end
    end

    real vid;
    assign vid = vinp - vinn;

    real dtap [0:22];
    real rref [0:9];
    tusfold_m_ladder u_ladder (
        .d0(dtap[0]),
        .d1(dtap[1]),
        .d2(dtap[2]),
        .d3(dtap[3]),
        .d4(dtap[4]),
        .d5(dtap[5]),
        .d6(dtap[6]),
        .d7(dtap[7]),
        .d8(dtap[8]),
        .d9(dtap[9]),
        .d10(dtap[10]),
        .d11(dtap[11]),
        .d12(dtap[12]),
        .d13(dtap[13]),
        .d14(dtap[14]),
        .d15(dtap[15]),
        .d16(dtap[16]),
        .d17(dtap[17]),
        .d18(dtap[18]),
        .d19(dtap[19]),
        .d20(dtap[20]),
        .d21(dtap[21]),
        .d22(dtap[22]),
        .r0(rref[0]),
        .r1(rref[1]),
        .r2(rref[2]),
        .r3(rref[3]),
        .r4(rref[4]),
        .r5(rref[5]),
        .r6(rref[6]),
        .r7(rref[7]),
        .r8(rref[8]),
        .r9(rref[9])
    );

    real y [0:26];
    for (genvar j = 0; j < 27; j++) begin : g_pre
        tusfold_m_preamp #(.J(j), .DT_PS(DT_PS)) u_pre (.tick(tick), .vid(vid), .dref(dtap[cell_ref(j)]), .y(y[j]));
    end

    real q [0:7];
    for (genvar i = 0; i < 8; i++) begin : g_fold
        localparam int J0 = fold_cell(i, 0);
        localparam int J1 = fold_cell(i, 1);
        localparam int J2 = fold_cell(i, 2);
        localparam int J3 = fold_cell(i, 3);
        real p;
        // An empty slot (J < 0) takes cell 0 with sign 0.
        tusfold_m_psum #(
            .I(i),
            .S0(J0 < 0 ? 0 : cell_sign(J0)),
            .S1(J1 < 0 ? 0 : cell_sign(J1)),
            .S2(J2 < 0 ? 0 : cell_sign(J2)),
            .S3(J3 < 0 ? 0 : cell_sign(J3)),
            .DT_PS(DT_PS)
        ) u_psum (
            .tick(tick),
            .y0(y[J0 < 0 ? 0 : J0]),
            .y1(y[J1 < 0 ? 0 : J1]),
            .y2(y[J2 < 0 ? 0 : J2]),
            .y3(y[J3 < 0 ? 0 : J3]),
            .p(p)
        );
        tusfold_m_pamp #(.I(i), .DT_PS(DT_PS)) u_pamp (.tick(tick), .p(p), .q(q[i]));
    end

    // EF1 e takes Q_e and Q_(e+4): G[e] is G_(e-1).
    real g [0:3];
    for (genvar e = 0; e < 4; e++) begin : g_ef1
        tusfold_m_evenfold #(.E(e), .DT_PS(DT_PS)) u_ef1 (.tick(tick), .qa(q[e]), .qb(q[e + 4]), .g(g[e]));
    end

    real ik [0:15];
    tusfold_m_interp #(.DT_PS(DT_PS)) u_interp (
        .tick(tick),
        .gm1(g[0]),
        .g0(g[1]),
        .g1(g[2]),
        .g2(g[3]),
        .i0(ik[0]),
        .i1(ik[1]),
        .i2(ik[2]),
        .i3(ik[3]),
        .i4(ik[4]),
        .i5(ik[5]),
        .i6(ik[6]),
        .i7(ik[7]),
        .i8(ik[8]),
        .i9(ik[9]),
        .i10(ik[10]),
        .i11(ik[11]),
        .i12(ik[12]),
        .i13(ik[13]),
        .i14(ik[14]),
        .i15(ik[15])
    );

    logic clkf, clkc;
    tusfold_m_clkgen u_clkgen (.clk(clk), .en(en), .pd(pd), .clkf(clkf), .clkc(clkc));

    logic [15:0] f;
    for (genvar k = 0; k < 16; k++) begin : g_fine
        tusfold_m_latch #(.PREFIX("fl"), .K(k)) u_latch (.clk(clkf), .u(ik[k]), .q(f[k]));
    end

    // Coarse path: Vd = Vid through the delay line; preamp i compares Vd with R_i, and latch i decides on its
    // output referred to the input, CO_i / g_i.
    real vd;
    tusfold_m_cdelay #(.DT_PS(DT_PS)) u_cdelay (.tick(tick), .vid(vid), .vd(vd));

    real co [0:9];
    logic [9:0] c;
    for (genvar i = 0; i < 10; i++) begin : g_coarse
        real u;
        tusfold_m_cpre #(.I(i), .DT_PS(DT_PS)) u_cpre (.tick(tick), .vd(vd), .rref(rref[i]), .co(co[i]), .u(u));
        tusfold_m_latch #(.PREFIX("cl"), .K(i)) u_latch (.clk(clkc), .u(u), .q(c[i]));
    end

    tusfold_encoder u_encoder (.clk(clk), .rst(pd), .en(en), .mode(mode), .f(f), .c(c), .d(d));
endmodule
