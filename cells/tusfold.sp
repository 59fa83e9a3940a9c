* tusfold: the macro's top netlist (7-bit 40 MS/s cascaded even-folding ADC); not a listed cell
*
* tusfold_fe is the analog front end alone (bias, core, the eight P amplifiers, the four first even-folding cells EF1 and the
* interpolator, whose two quads are the second even-folding stage); the zc bench sweeps it.
* tusfold adds the 26 latches, the clock generator and the encoder, which runs as logic through
* ngspice's d_cosim (Verilator) behind threshold bridges. Signal plan (architecture section 1):
* core port P{i} carries P_q with q = i - 3; Q_q = pamp(P_q); G_n = EF(Q_{n-2}, Q_{n+2}) for n = -1..2;
* F_0 = EF(G_-1, G_1) and F_1 = EF(G_0, G_2) inside interp; fine latch k compares I_kP with I_kN on CLKF;
* coarse latch i compares Vid with R_i = T(-8+16i) - T(136-16i) on CLKC.
* The cells come from cells/NAME.sp (signoff supplies them); this file only wires them, with
* estimated wire loads (cparasitic) on the long nets until the core is drawn.

.subckt tusfold_fe VDDA VSS INP INN REFT REFB IBIAS PD MODE I0P I0N I1P I1N I2P I2N I3P I3N I4P I4N I5P I5N I6P I6N I7P I7N I8P I8N I9P I9N I10P I10N I11P I11N I12P I12N I13P I13N I14P I14N I15P I15N CO0P CO0N CO1P CO1N CO2P CO2N CO3P CO3N CO4P CO4N CO5P CO5N CO6P CO6N CO7P CO7N CO8P CO8N CO9P CO9N
xbias IBIAS MODE PD PDB MODEB VB VDDA VSS bias
xcore INP INN REFT REFB PD PDB MODEB VB P0P P0N P1P P1N P2P P2N P3P P3N P4P P4N P5P P5N P6P P6N P7P P7N R0P R0N R1P R1N R2P R2N R3P R3N R4P R4N R5P R5N R6P R6N R7P R7N R8P R8N R9P R9N VDDA VSS core
* P amplifiers: Q_q = gain of about 4 on P_q with the common mode regenerated
xpa0 P0P P0N Q0P Q0N VB PDB MODEB VDDA VSS pamp
xpa1 P1P P1N Q1P Q1N VB PDB MODEB VDDA VSS pamp
xpa2 P2P P2N Q2P Q2N VB PDB MODEB VDDA VSS pamp
xpa3 P3P P3N Q3P Q3N VB PDB MODEB VDDA VSS pamp
xpa4 P4P P4N Q4P Q4N VB PDB MODEB VDDA VSS pamp
xpa5 P5P P5N Q5P Q5N VB PDB MODEB VDDA VSS pamp
xpa6 P6P P6N Q6P Q6N VB PDB MODEB VDDA VSS pamp
xpa7 P7P P7N Q7P Q7N VB PDB MODEB VDDA VSS pamp
* EF1: G_n = EF(A = Q_{n-2}, B = Q_{n+2})
xef1_gm1 Q0P Q0N Q4P Q4N GM1P GM1N VB PDB MODEB VDDA VSS evenfold
xef1_g0 Q1P Q1N Q5P Q5N G0P G0N VB PDB MODEB VDDA VSS evenfold
xef1_g1 Q2P Q2N Q6P Q6N G1P G1N VB PDB MODEB VDDA VSS evenfold
xef1_g2 Q3P Q3N Q7P Q7N G2P G2N VB PDB MODEB VDDA VSS evenfold
* EF2 and the current-mode interpolation by 8
xinterp GM1P GM1N G0P G0N G1P G1N G2P G2N I0P I0N I1P I1N I2P I2N I3P I3N I4P I4N I5P I5N I6P I6N I7P I7N I8P I8N I9P I9N I10P I10N I11P I11N I12P I12N I13P I13N I14P I14N I15P I15N VB PDB MODEB VDDA VSS interp
* coarse path: the input through the delay line, and a preamp on each coarse reference (CO_i = cpre(Vid - R_i))
xcdl INP INN INPD INND MODE VDDA VSS cdelay
xcp0 INPD INND R0P R0N CO0P CO0N VB PDB MODEB VDDA VSS cpre
xcp1 INPD INND R1P R1N CO1P CO1N VB PDB MODEB VDDA VSS cpre
xcp2 INPD INND R2P R2N CO2P CO2N VB PDB MODEB VDDA VSS cpre
xcp3 INPD INND R3P R3N CO3P CO3N VB PDB MODEB VDDA VSS cpre
xcp4 INPD INND R4P R4N CO4P CO4N VB PDB MODEB VDDA VSS cpre
xcp5 INPD INND R5P R5N CO5P CO5N VB PDB MODEB VDDA VSS cpre
xcp6 INPD INND R6P R6N CO6P CO6N VB PDB MODEB VDDA VSS cpre
xcp7 INPD INND R7P R7N CO7P CO7N VB PDB MODEB VDDA VSS cpre
xcp8 INPD INND R8P R8N CO8P CO8N VB PDB MODEB VDDA VSS cpre
xcp9 INPD INND R9P R9N CO9P CO9N VB PDB MODEB VDDA VSS cpre
* estimated wire loads: inputs run past 27 preamps and the coarse delay line; Q and G nets cross the block;
* PDB, VB and MODEB run to every tail and switch of the front end
xcw_inp INP VSS cparasitic c=150f
xcw_inn INN VSS cparasitic c=150f
xcw_q0p Q0P VSS cparasitic c=20f
xcw_q0n Q0N VSS cparasitic c=20f
xcw_q1p Q1P VSS cparasitic c=20f
xcw_q1n Q1N VSS cparasitic c=20f
xcw_q2p Q2P VSS cparasitic c=20f
xcw_q2n Q2N VSS cparasitic c=20f
xcw_q3p Q3P VSS cparasitic c=20f
xcw_q3n Q3N VSS cparasitic c=20f
xcw_q4p Q4P VSS cparasitic c=20f
xcw_q4n Q4N VSS cparasitic c=20f
xcw_q5p Q5P VSS cparasitic c=20f
xcw_q5n Q5N VSS cparasitic c=20f
xcw_q6p Q6P VSS cparasitic c=20f
xcw_q6n Q6N VSS cparasitic c=20f
xcw_q7p Q7P VSS cparasitic c=20f
xcw_q7n Q7N VSS cparasitic c=20f
xcw_gm1p GM1P VSS cparasitic c=30f
xcw_gm1n GM1N VSS cparasitic c=30f
xcw_g0p G0P VSS cparasitic c=30f
xcw_g0n G0N VSS cparasitic c=30f
xcw_g1p G1P VSS cparasitic c=30f
xcw_g1n G1N VSS cparasitic c=30f
xcw_g2p G2P VSS cparasitic c=30f
xcw_g2n G2N VSS cparasitic c=30f
xcw_pdb PDB VSS cparasitic c=300f
xcw_vb VB VSS cparasitic c=300f
xcw_modeb MODEB VSS cparasitic c=150f
xcw_i0p I0P VSS cparasitic c=15f
xcw_i0n I0N VSS cparasitic c=15f
xcw_i1p I1P VSS cparasitic c=15f
xcw_i1n I1N VSS cparasitic c=15f
xcw_i2p I2P VSS cparasitic c=15f
xcw_i2n I2N VSS cparasitic c=15f
xcw_i3p I3P VSS cparasitic c=15f
xcw_i3n I3N VSS cparasitic c=15f
xcw_i4p I4P VSS cparasitic c=15f
xcw_i4n I4N VSS cparasitic c=15f
xcw_i5p I5P VSS cparasitic c=15f
xcw_i5n I5N VSS cparasitic c=15f
xcw_i6p I6P VSS cparasitic c=15f
xcw_i6n I6N VSS cparasitic c=15f
xcw_i7p I7P VSS cparasitic c=15f
xcw_i7n I7N VSS cparasitic c=15f
xcw_i8p I8P VSS cparasitic c=15f
xcw_i8n I8N VSS cparasitic c=15f
xcw_i9p I9P VSS cparasitic c=15f
xcw_i9n I9N VSS cparasitic c=15f
xcw_i10p I10P VSS cparasitic c=15f
xcw_i10n I10N VSS cparasitic c=15f
xcw_i11p I11P VSS cparasitic c=15f
xcw_i11n I11N VSS cparasitic c=15f
xcw_i12p I12P VSS cparasitic c=15f
xcw_i12n I12N VSS cparasitic c=15f
xcw_i13p I13P VSS cparasitic c=15f
xcw_i13n I13N VSS cparasitic c=15f
xcw_i14p I14P VSS cparasitic c=15f
xcw_i14n I14N VSS cparasitic c=15f
xcw_i15p I15P VSS cparasitic c=15f
xcw_i15n I15N VSS cparasitic c=15f
xcw_r0p R0P VSS cparasitic c=20f
xcw_r0n R0N VSS cparasitic c=20f
xcw_r1p R1P VSS cparasitic c=20f
xcw_r1n R1N VSS cparasitic c=20f
xcw_r2p R2P VSS cparasitic c=20f
xcw_r2n R2N VSS cparasitic c=20f
xcw_r3p R3P VSS cparasitic c=20f
xcw_r3n R3N VSS cparasitic c=20f
xcw_r4p R4P VSS cparasitic c=20f
xcw_r4n R4N VSS cparasitic c=20f
xcw_r5p R5P VSS cparasitic c=20f
xcw_r5n R5N VSS cparasitic c=20f
xcw_r6p R6P VSS cparasitic c=20f
xcw_r6n R6N VSS cparasitic c=20f
xcw_r7p R7P VSS cparasitic c=20f
xcw_r7n R7N VSS cparasitic c=20f
xcw_r8p R8P VSS cparasitic c=20f
xcw_r8n R8N VSS cparasitic c=20f
xcw_r9p R9P VSS cparasitic c=20f
xcw_r9n R9N VSS cparasitic c=20f
xcw_inpd INPD VSS cparasitic c=150f
xcw_innd INND VSS cparasitic c=150f
xcw_co0p CO0P VSS cparasitic c=20f
xcw_co0n CO0N VSS cparasitic c=20f
xcw_co1p CO1P VSS cparasitic c=20f
xcw_co1n CO1N VSS cparasitic c=20f
xcw_co2p CO2P VSS cparasitic c=20f
xcw_co2n CO2N VSS cparasitic c=20f
xcw_co3p CO3P VSS cparasitic c=20f
xcw_co3n CO3N VSS cparasitic c=20f
xcw_co4p CO4P VSS cparasitic c=20f
xcw_co4n CO4N VSS cparasitic c=20f
xcw_co5p CO5P VSS cparasitic c=20f
xcw_co5n CO5N VSS cparasitic c=20f
xcw_co6p CO6P VSS cparasitic c=20f
xcw_co6n CO6N VSS cparasitic c=20f
xcw_co7p CO7P VSS cparasitic c=20f
xcw_co7n CO7N VSS cparasitic c=20f
xcw_co8p CO8P VSS cparasitic c=20f
xcw_co8n CO8N VSS cparasitic c=20f
xcw_co9p CO9P VSS cparasitic c=20f
xcw_co9n CO9N VSS cparasitic c=20f
.ends tusfold_fe

.subckt tusfold VDDA VDDD VSS INP INN REFT REFB IBIAS CLK PD EN MODE D6 D5 D4 D3 D2 D1 D0
xfe VDDA VSS INP INN REFT REFB IBIAS PD MODE I0P I0N I1P I1N I2P I2N I3P I3N I4P I4N I5P I5N I6P I6N I7P I7N I8P I8N I9P I9N I10P I10N I11P I11N I12P I12N I13P I13N I14P I14N I15P I15N CO0P CO0N CO1P CO1N CO2P CO2N CO3P CO3N CO4P CO4N CO5P CO5N CO6P CO6N CO7P CO7N CO8P CO8N CO9P CO9N tusfold_fe
xclk CLK EN PD MODE CLKF CLKC VDDA VSS clkgen
xfl0 I0P I0N CLKF F0 FB0 VDDA VSS flatch
xfl1 I1P I1N CLKF F1 FB1 VDDA VSS flatch
xfl2 I2P I2N CLKF F2 FB2 VDDA VSS flatch
xfl3 I3P I3N CLKF F3 FB3 VDDA VSS flatch
xfl4 I4P I4N CLKF F4 FB4 VDDA VSS flatch
xfl5 I5P I5N CLKF F5 FB5 VDDA VSS flatch
xfl6 I6P I6N CLKF F6 FB6 VDDA VSS flatch
xfl7 I7P I7N CLKF F7 FB7 VDDA VSS flatch
xfl8 I8P I8N CLKF F8 FB8 VDDA VSS flatch
xfl9 I9P I9N CLKF F9 FB9 VDDA VSS flatch
xfl10 I10P I10N CLKF F10 FB10 VDDA VSS flatch
xfl11 I11P I11N CLKF F11 FB11 VDDA VSS flatch
xfl12 I12P I12N CLKF F12 FB12 VDDA VSS flatch
xfl13 I13P I13N CLKF F13 FB13 VDDA VSS flatch
xfl14 I14P I14N CLKF F14 FB14 VDDA VSS flatch
xfl15 I15P I15N CLKF F15 FB15 VDDA VSS flatch
xcl0 CO0P CO0N CLKC C0 CB0 VDDA VSS flatch
xcl1 CO1P CO1N CLKC C1 CB1 VDDA VSS flatch
xcl2 CO2P CO2N CLKC C2 CB2 VDDA VSS flatch
xcl3 CO3P CO3N CLKC C3 CB3 VDDA VSS flatch
xcl4 CO4P CO4N CLKC C4 CB4 VDDA VSS flatch
xcl5 CO5P CO5N CLKC C5 CB5 VDDA VSS flatch
xcl6 CO6P CO6N CLKC C6 CB6 VDDA VSS flatch
xcl7 CO7P CO7N CLKC C7 CB7 VDDA VSS flatch
xcl8 CO8P CO8N CLKC C8 CB8 VDDA VSS flatch
xcl9 CO9P CO9N CLKC C9 CB9 VDDA VSS flatch
xcw_clkf CLKF VSS cparasitic c=100f
xcw_clkc CLKC VSS cparasitic c=80f
xcw_f0 F0 VSS cparasitic c=20f
xcw_f1 F1 VSS cparasitic c=20f
xcw_f2 F2 VSS cparasitic c=20f
xcw_f3 F3 VSS cparasitic c=20f
xcw_f4 F4 VSS cparasitic c=20f
xcw_f5 F5 VSS cparasitic c=20f
xcw_f6 F6 VSS cparasitic c=20f
xcw_f7 F7 VSS cparasitic c=20f
xcw_f8 F8 VSS cparasitic c=20f
xcw_f9 F9 VSS cparasitic c=20f
xcw_f10 F10 VSS cparasitic c=20f
xcw_f11 F11 VSS cparasitic c=20f
xcw_f12 F12 VSS cparasitic c=20f
xcw_f13 F13 VSS cparasitic c=20f
xcw_f14 F14 VSS cparasitic c=20f
xcw_f15 F15 VSS cparasitic c=20f
xcw_c0 C0 VSS cparasitic c=20f
xcw_c1 C1 VSS cparasitic c=20f
xcw_c2 C2 VSS cparasitic c=20f
xcw_c3 C3 VSS cparasitic c=20f
xcw_c4 C4 VSS cparasitic c=20f
xcw_c5 C5 VSS cparasitic c=20f
xcw_c6 C6 VSS cparasitic c=20f
xcw_c7 C7 VSS cparasitic c=20f
xcw_c8 C8 VSS cparasitic c=20f
xcw_c9 C9 VSS cparasitic c=20f
* encoder: latch outputs and pins to logic, d_cosim (Verilator), codes back to the D pins
* din[29:0] = {mode, rst, en, clk, c[9:0], f[15:0]}; dout[6:0] = d; d_cosim takes vectors most significant bit first, and ngspice's Verilator shim maps the first node of a vector to the most significant bit
aenc_in [F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 CLK EN PD MODE] [df0 df1 df2 df3 df4 df5 df6 df7 df8 df9 df10 df11 df12 df13 df14 df15 dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dclk den drst dmode] tusfold_bridge_in
aenc [dmode drst den dclk dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 df15 df14 df13 df12 df11 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0] [dd6 dd5 dd4 dd3 dd2 dd1 dd0] tusfold_encoder
aenc_out [dd0 dd1 dd2 dd3 dd4 dd5 dd6] [D0 D1 D2 D3 D4 D5 D6] tusfold_bridge_out
.ends tusfold

* threshold bridges at half the supply, with their delays set (XSPICE defaults to 1 ns)
.model tusfold_bridge_in adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model tusfold_bridge_out dac_bridge (out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=50e-12 t_fall=50e-12)
.model tusfold_encoder d_cosim (simulation="./tusfold_encoder_cosim.so")
