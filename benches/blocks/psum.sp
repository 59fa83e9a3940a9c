* psum bench: the core's eight P folds over a DC sweep of the input, crossing errors, levels and supply currents (DR-2)
* zc_err_*: |crossing - (8q + 64m)| in positions of x, worst per P sum and over all 21 crossings in x = -8..136 (the sweep
* runs from -12 to 140 so that the crossings at -8 and 136 are found); zc_err_ends: crossings at 0, 8, 120, 128.
* cm_drop_pi: VDDA minus the mean common mode of P sum i over x = 0..128; cm_spread_mv: largest spread of the eight
* common modes at any x in 0..128 (cm_spread_ends_mv: in -8..136). dhi/dlo: saturated differential levels (max/min of
* V(PiP) - V(PiN) over x = 0..128), sat_*_spread_mv their spread over the eight sums. end_x_*: crossings of the end cells.
* i_core_*: core supply current (VDDA) at MODE=1 and MODE=0 (MODEB high, the bias unit at 1 uA) and in power-down, from
* transients after settling. The P sums are loaded by the eight P amplifiers (Q_q = pamp(P_q), 20 fF of wire on each Q
* node) and the input pins by the coarse latches' delay lines (cdelay, 150 fF on its outputs for the ten latch gates), as in
* tusfold_fe and tusfold; both on their own supply, so i_core_* is the core's alone.
* the drawn core, extracted (make extract): its wires as drawn, not estimated
.include $ROOT/build/extracted/core.merged.spice
.include $ROOT/cells/pamp.sp
.include $ROOT/cells/cdelay.sp
.options method=gear reltol=1e-4
.param modev=1 tpd=10
vdda vdda 0 {vdd}
* core supply through an ammeter
vicore vdda vddc 0
* input: ideal sources at 0.8 V +- Vid/2 behind 50 ohm each; x = 64 + Vid / 7.8125 mV
vid vid 0 0
vcm cm 0 0.8
einp inps cm vid 0 0.5
einn inns cm vid 0 -0.5
rinp inps inp 50
rinn inns inn 50
* references: ideal sources behind 25 ohm with 10 nF at each pin
vreft reft_s 0 1.14375
rreft reft_s reft 25
creft reft 0 10n
vrefb refb_s 0 0.45625
rrefb refb_s refb 25
crefb refb 0 10n
* bias: NMOS unit diode w=1u l=2u fed by an ideal source (2 uA at MODE=1, 1 uA at MODE=0)
ib vdda vb {1u+modev*1u}
XMB vb vb 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* power-down from tpd on (beyond the runs unless the last transient moves it)
vpd pd 0 pwl(0 0 {tpd} 0 {tpd+1n} {vdd})
vpdb pdb 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
vmodeb modeb 0 {(1-modev)*vdd}
vmode mode 0 {modev*vdd}
X1 inp inn reft refb pd pdb modeb vb p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n r0p r0n r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n r8p r8n r9p r9n vddc 0 core
* loads: the P amplifiers and the coarse delay lines on their own supply; 150 fF stands in for the coarse latches' gates
vddl vddl 0 {vdd}
xpa0 p0p p0n q0p q0n vb pdb modeb vddl 0 pamp
xpa1 p1p p1n q1p q1n vb pdb modeb vddl 0 pamp
xpa2 p2p p2n q2p q2n vb pdb modeb vddl 0 pamp
xpa3 p3p p3n q3p q3n vb pdb modeb vddl 0 pamp
xpa4 p4p p4n q4p q4n vb pdb modeb vddl 0 pamp
xpa5 p5p p5n q5p q5n vb pdb modeb vddl 0 pamp
xpa6 p6p p6n q6p q6n vb pdb modeb vddl 0 pamp
xpa7 p7p p7n q7p q7n vb pdb modeb vddl 0 pamp
xcwq0p q0p 0 cparasitic c=20f
xcwq0n q0n 0 cparasitic c=20f
xcwq1p q1p 0 cparasitic c=20f
xcwq1n q1n 0 cparasitic c=20f
xcwq2p q2p 0 cparasitic c=20f
xcwq2n q2n 0 cparasitic c=20f
xcwq3p q3p 0 cparasitic c=20f
xcwq3n q3n 0 cparasitic c=20f
xcwq4p q4p 0 cparasitic c=20f
xcwq4n q4n 0 cparasitic c=20f
xcwq5p q5p 0 cparasitic c=20f
xcwq5n q5n 0 cparasitic c=20f
xcwq6p q6p 0 cparasitic c=20f
xcwq6n q6n 0 cparasitic c=20f
xcwq7p q7p 0 cparasitic c=20f
xcwq7n q7n 0 cparasitic c=20f
xcdl inp inn inpd innd mode vddl 0 cdelay
xcwdp inpd 0 cparasitic c=150f
xcwdn innd 0 cparasitic c=150f
.control
set num_threads=1
* x from -12 to 140 in 0.25-position steps (1.953125 mV of Vid)
dc vid -0.59375 0.59375 1.953125m
let df0 = v(p0p) - v(p0n)
let cm0 = (v(p0p) + v(p0n)) / 2
let df1 = v(p1p) - v(p1n)
let cm1 = (v(p1p) + v(p1n)) / 2
let df2 = v(p2p) - v(p2n)
let cm2 = (v(p2p) + v(p2n)) / 2
let df3 = v(p3p) - v(p3n)
let cm3 = (v(p3p) + v(p3n)) / 2
let df4 = v(p4p) - v(p4n)
let cm4 = (v(p4p) + v(p4n)) / 2
let df5 = v(p5p) - v(p5n)
let cm5 = (v(p5p) + v(p5n)) / 2
let df6 = v(p6p) - v(p6n)
let cm6 = (v(p6p) + v(p6n)) / 2
let df7 = v(p7p) - v(p7n)
let cm7 = (v(p7p) + v(p7n)) / 2
meas dc vz0_1 when df0=0 cross=1
let z0_1 = 64 + vz0_1 / 7.8125m - (40)
let z0_1 = abs(z0_1)
meas dc vz0_2 when df0=0 cross=2
let z0_2 = 64 + vz0_2 / 7.8125m - (104)
let z0_2 = abs(z0_2)
meas dc vz1_1 when df1=0 cross=1
let z1_1 = 64 + vz1_1 / 7.8125m - (48)
let z1_1 = abs(z1_1)
meas dc vz1_2 when df1=0 cross=2
let z1_2 = 64 + vz1_2 / 7.8125m - (112)
let z1_2 = abs(z1_2)
meas dc vz2_1 when df2=0 cross=1
let z2_1 = 64 + vz2_1 / 7.8125m - (-8)
let z2_1 = abs(z2_1)
meas dc vz2_2 when df2=0 cross=2
let z2_2 = 64 + vz2_2 / 7.8125m - (56)
let z2_2 = abs(z2_2)
meas dc vz2_3 when df2=0 cross=3
let z2_3 = 64 + vz2_3 / 7.8125m - (120)
let z2_3 = abs(z2_3)
meas dc vz3_1 when df3=0 cross=1
let z3_1 = 64 + vz3_1 / 7.8125m - (0)
let z3_1 = abs(z3_1)
meas dc vz3_2 when df3=0 cross=2
let z3_2 = 64 + vz3_2 / 7.8125m - (64)
let z3_2 = abs(z3_2)
meas dc vz3_3 when df3=0 cross=3
let z3_3 = 64 + vz3_3 / 7.8125m - (128)
let z3_3 = abs(z3_3)
meas dc vz4_1 when df4=0 cross=1
let z4_1 = 64 + vz4_1 / 7.8125m - (8)
let z4_1 = abs(z4_1)
meas dc vz4_2 when df4=0 cross=2
let z4_2 = 64 + vz4_2 / 7.8125m - (72)
let z4_2 = abs(z4_2)
meas dc vz4_3 when df4=0 cross=3
let z4_3 = 64 + vz4_3 / 7.8125m - (136)
let z4_3 = abs(z4_3)
meas dc vz5_1 when df5=0 cross=1
let z5_1 = 64 + vz5_1 / 7.8125m - (16)
let z5_1 = abs(z5_1)
meas dc vz5_2 when df5=0 cross=2
let z5_2 = 64 + vz5_2 / 7.8125m - (80)
let z5_2 = abs(z5_2)
meas dc vz6_1 when df6=0 cross=1
let z6_1 = 64 + vz6_1 / 7.8125m - (24)
let z6_1 = abs(z6_1)
meas dc vz6_2 when df6=0 cross=2
let z6_2 = 64 + vz6_2 / 7.8125m - (88)
let z6_2 = abs(z6_2)
meas dc vz7_1 when df7=0 cross=1
let z7_1 = 64 + vz7_1 / 7.8125m - (32)
let z7_1 = abs(z7_1)
meas dc vz7_2 when df7=0 cross=2
let z7_2 = 64 + vz7_2 / 7.8125m - (96)
let z7_2 = abs(z7_2)
let zc_err_worst = z0_1
if z0_2 > zc_err_worst
  let zc_err_worst = z0_2
end
if z1_1 > zc_err_worst
  let zc_err_worst = z1_1
end
if z1_2 > zc_err_worst
  let zc_err_worst = z1_2
end
if z2_1 > zc_err_worst
  let zc_err_worst = z2_1
end
if z2_2 > zc_err_worst
  let zc_err_worst = z2_2
end
if z2_3 > zc_err_worst
  let zc_err_worst = z2_3
end
if z3_1 > zc_err_worst
  let zc_err_worst = z3_1
end
if z3_2 > zc_err_worst
  let zc_err_worst = z3_2
end
if z3_3 > zc_err_worst
  let zc_err_worst = z3_3
end
if z4_1 > zc_err_worst
  let zc_err_worst = z4_1
end
if z4_2 > zc_err_worst
  let zc_err_worst = z4_2
end
if z4_3 > zc_err_worst
  let zc_err_worst = z4_3
end
if z5_1 > zc_err_worst
  let zc_err_worst = z5_1
end
if z5_2 > zc_err_worst
  let zc_err_worst = z5_2
end
if z6_1 > zc_err_worst
  let zc_err_worst = z6_1
end
if z6_2 > zc_err_worst
  let zc_err_worst = z6_2
end
if z7_1 > zc_err_worst
  let zc_err_worst = z7_1
end
if z7_2 > zc_err_worst
  let zc_err_worst = z7_2
end
let zc_err_ends = z2_3
if z3_1 > zc_err_ends
  let zc_err_ends = z3_1
end
if z3_3 > zc_err_ends
  let zc_err_ends = z3_3
end
if z4_1 > zc_err_ends
  let zc_err_ends = z4_1
end
let zc_err_p0 = z0_1
if z0_2 > zc_err_p0
  let zc_err_p0 = z0_2
end
let zc_err_p1 = z1_1
if z1_2 > zc_err_p1
  let zc_err_p1 = z1_2
end
let zc_err_p2 = z2_1
if z2_2 > zc_err_p2
  let zc_err_p2 = z2_2
end
if z2_3 > zc_err_p2
  let zc_err_p2 = z2_3
end
let zc_err_p3 = z3_1
if z3_2 > zc_err_p3
  let zc_err_p3 = z3_2
end
if z3_3 > zc_err_p3
  let zc_err_p3 = z3_3
end
let zc_err_p4 = z4_1
if z4_2 > zc_err_p4
  let zc_err_p4 = z4_2
end
if z4_3 > zc_err_p4
  let zc_err_p4 = z4_3
end
let zc_err_p5 = z5_1
if z5_2 > zc_err_p5
  let zc_err_p5 = z5_2
end
let zc_err_p6 = z6_1
if z6_2 > zc_err_p6
  let zc_err_p6 = z6_2
end
let zc_err_p7 = z7_1
if z7_2 > zc_err_p7
  let zc_err_p7 = z7_2
end
meas dc cm_p0 avg cm0 from=-0.5 to=0.5
meas dc dhi_p0 max df0 from=-0.5 to=0.5
meas dc dlo_p0 min df0 from=-0.5 to=0.5
let cm_drop_p0 = mean(v(vdda)) - cm_p0
meas dc cm_p1 avg cm1 from=-0.5 to=0.5
meas dc dhi_p1 max df1 from=-0.5 to=0.5
meas dc dlo_p1 min df1 from=-0.5 to=0.5
let cm_drop_p1 = mean(v(vdda)) - cm_p1
meas dc cm_p2 avg cm2 from=-0.5 to=0.5
meas dc dhi_p2 max df2 from=-0.5 to=0.5
meas dc dlo_p2 min df2 from=-0.5 to=0.5
let cm_drop_p2 = mean(v(vdda)) - cm_p2
meas dc cm_p3 avg cm3 from=-0.5 to=0.5
meas dc dhi_p3 max df3 from=-0.5 to=0.5
meas dc dlo_p3 min df3 from=-0.5 to=0.5
let cm_drop_p3 = mean(v(vdda)) - cm_p3
meas dc cm_p4 avg cm4 from=-0.5 to=0.5
meas dc dhi_p4 max df4 from=-0.5 to=0.5
meas dc dlo_p4 min df4 from=-0.5 to=0.5
let cm_drop_p4 = mean(v(vdda)) - cm_p4
meas dc cm_p5 avg cm5 from=-0.5 to=0.5
meas dc dhi_p5 max df5 from=-0.5 to=0.5
meas dc dlo_p5 min df5 from=-0.5 to=0.5
let cm_drop_p5 = mean(v(vdda)) - cm_p5
meas dc cm_p6 avg cm6 from=-0.5 to=0.5
meas dc dhi_p6 max df6 from=-0.5 to=0.5
meas dc dlo_p6 min df6 from=-0.5 to=0.5
let cm_drop_p6 = mean(v(vdda)) - cm_p6
meas dc cm_p7 avg cm7 from=-0.5 to=0.5
meas dc dhi_p7 max df7 from=-0.5 to=0.5
meas dc dlo_p7 min df7 from=-0.5 to=0.5
let cm_drop_p7 = mean(v(vdda)) - cm_p7
let mx = cm0
let mn = cm0
let mx = (mx + cm1 + abs(mx - cm1)) / 2
let mn = (mn + cm1 - abs(mn - cm1)) / 2
let mx = (mx + cm2 + abs(mx - cm2)) / 2
let mn = (mn + cm2 - abs(mn - cm2)) / 2
let mx = (mx + cm3 + abs(mx - cm3)) / 2
let mn = (mn + cm3 - abs(mn - cm3)) / 2
let mx = (mx + cm4 + abs(mx - cm4)) / 2
let mn = (mn + cm4 - abs(mn - cm4)) / 2
let mx = (mx + cm5 + abs(mx - cm5)) / 2
let mn = (mn + cm5 - abs(mn - cm5)) / 2
let mx = (mx + cm6 + abs(mx - cm6)) / 2
let mn = (mn + cm6 - abs(mn - cm6)) / 2
let mx = (mx + cm7 + abs(mx - cm7)) / 2
let mn = (mn + cm7 - abs(mn - cm7)) / 2
let spread = mx - mn
meas dc cm_spread_mv max spread from=-0.5 to=0.5
let cm_spread_mv = cm_spread_mv * 1000
meas dc cm_spread_ends_mv max spread from=-0.5625 to=0.5625
let cm_spread_ends_mv = cm_spread_ends_mv * 1000
let dhi_max = dhi_p0
if dhi_p1 > dhi_max
  let dhi_max = dhi_p1
end
if dhi_p2 > dhi_max
  let dhi_max = dhi_p2
end
if dhi_p3 > dhi_max
  let dhi_max = dhi_p3
end
if dhi_p4 > dhi_max
  let dhi_max = dhi_p4
end
if dhi_p5 > dhi_max
  let dhi_max = dhi_p5
end
if dhi_p6 > dhi_max
  let dhi_max = dhi_p6
end
if dhi_p7 > dhi_max
  let dhi_max = dhi_p7
end
let dlo_max = dlo_p0
if dlo_p1 > dlo_max
  let dlo_max = dlo_p1
end
if dlo_p2 > dlo_max
  let dlo_max = dlo_p2
end
if dlo_p3 > dlo_max
  let dlo_max = dlo_p3
end
if dlo_p4 > dlo_max
  let dlo_max = dlo_p4
end
if dlo_p5 > dlo_max
  let dlo_max = dlo_p5
end
if dlo_p6 > dlo_max
  let dlo_max = dlo_p6
end
if dlo_p7 > dlo_max
  let dlo_max = dlo_p7
end
let dhi_min = dhi_p0
let dlo_min = dlo_p0
if dhi_p1 < dhi_min
  let dhi_min = dhi_p1
end
if dlo_p1 < dlo_min
  let dlo_min = dlo_p1
end
if dhi_p2 < dhi_min
  let dhi_min = dhi_p2
end
if dlo_p2 < dlo_min
  let dlo_min = dlo_p2
end
if dhi_p3 < dhi_min
  let dhi_min = dhi_p3
end
if dlo_p3 < dlo_min
  let dlo_min = dlo_p3
end
if dhi_p4 < dhi_min
  let dhi_min = dhi_p4
end
if dlo_p4 < dlo_min
  let dlo_min = dlo_p4
end
if dhi_p5 < dhi_min
  let dhi_min = dhi_p5
end
if dlo_p5 < dlo_min
  let dlo_min = dlo_p5
end
if dhi_p6 < dhi_min
  let dhi_min = dhi_p6
end
if dlo_p6 < dlo_min
  let dlo_min = dlo_p6
end
if dhi_p7 < dhi_min
  let dhi_min = dhi_p7
end
if dlo_p7 < dlo_min
  let dlo_min = dlo_p7
end
let sat_hi_spread_mv = (dhi_max - dhi_min) * 1000
let sat_lo_spread_mv = (dlo_max - dlo_min) * 1000
print zc_err_worst zc_err_ends zc_err_p0 zc_err_p1 zc_err_p2 zc_err_p3 zc_err_p4 zc_err_p5 zc_err_p6 zc_err_p7
print cm_drop_p0 cm_drop_p1 cm_drop_p2 cm_drop_p3 cm_drop_p4 cm_drop_p5 cm_drop_p6 cm_drop_p7 cm_spread_mv cm_spread_ends_mv
print dhi_p0 dhi_p1 dhi_p2 dhi_p3 dhi_p4 dhi_p5 dhi_p6 dhi_p7 dlo_p0 dlo_p1 dlo_p2 dlo_p3 dlo_p4 dlo_p5 dlo_p6 dlo_p7
print sat_hi_spread_mv sat_lo_spread_mv
wrdata psum_sweep df0 df1 df2 df3 df4 df5 df6 df7 cm0 cm1 cm2 cm3 cm4 cm5 cm6 cm7
* end cells: a wide sweep, x from -56 to 184, finds the crossings at -40 (P6), -32 (P7), 160 (P7) and 168 (P0)
dc vid -0.9375 0.9375 1.953125m
let ef0 = v(p0p) - v(p0n)
let ef6 = v(p6p) - v(p6n)
let ef7 = v(p7p) - v(p7n)
meas dc ve40 when ef6=0 cross=1
meas dc ve32 when ef7=0 cross=1
meas dc ve160 when ef7=0 cross=4
meas dc ve168 when ef0=0 cross=4
let end_x_m40 = 64 + ve40 / 7.8125m
let end_x_m32 = 64 + ve32 / 7.8125m
let end_x_160 = 64 + ve160 / 7.8125m
let end_x_168 = 64 + ve168 / 7.8125m
print end_x_m40 end_x_m32 end_x_160 end_x_168
* supply currents from transients at x = 64 after the nodes settle
alter vid dc=0
tran 5n 0.8u
meas tran icore1 avg i(vicore) from=0.6u to=0.8u
let i_core_mode1_ua = icore1 * 1e6
let p_core_mode1_mw = icore1 * mean(v(vdda)) * 1000
print i_core_mode1_ua p_core_mode1_mw
alterparam modev=0
reset
tran 5n 0.8u
meas tran icore0 avg i(vicore) from=0.6u to=0.8u
let i_core_mode0_ua = icore0 * 1e6
print i_core_mode0_ua
alterparam modev=1
alterparam tpd=0.2u
reset
tran 5n 3u
meas tran icorepd avg i(vicore) from=2.8u to=3u
let i_core_pd_na = icorepd * 1e9
print i_core_pd_na
.endc
.end
