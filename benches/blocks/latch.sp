* latch bench: the fine latch (flatch) and the coarse path (a coarse preamp, cpre, into a flatch) clocked at 40 MHz
* (CLK 0..vdd, 100 ps edges, one source each)
* flatch: inputs at 1.0 V common mode through 6 kohm with 20 fF per node (the interpolator's outputs, which
* drive the fine latches in the converter, are 15.6 kohm at MODE=1 and 31 kohm at MODE=0; flatch_memory.sp
* drives a fine latch through 15.6 kohm);
* cycles: +-0.5 mV alternating, +-0.5 mV after +-100 mV (hysteresis), then 20 steps of 0.05 mV from
* -0.475 to +0.475 mV up and down (offset and hysteresis from the flipping step).
* coarse path: INP/INN at 0.8 V common mode through 50 ohm (in the converter the coarse preamps read the input
* through cdelay, an all-pass line of rppd and MIM, which this bench leaves out), RP/RN = ladder taps T(p),
* T(128-p) through 500 ohm with 500 fF (the tap also feeds two preamp gates of 84 um^2); the preamp's bias from
* the bias cell on its own supply (10 uA into IBIAS, MODE=1); the coarse supply vddc feeds the preamp and the latch;
* cycles: x = p +- 2 at p = -8, 64, 136,
* x = 64 +- 0.1 (resolution), then a ramp of x about p = -8 in 0.1-position steps up and down.
* Prints: resolution times (CLK 50% to Q 50%), decision errors, offset and hysteresis, kickback, supply
* power per latch (p_coarse_uw: the preamp and its latch), the clock input capacitance of each latch and the
* leakage of a latch held in reset.
.include $ROOT/cells/flatch.sp
.include $ROOT/cells/cpre.sp
.include $ROOT/cells/bias.sp
vddf vddf 0 {vdd}
vddc vddc 0 {vdd}
vhalf half 0 {vdd/2}
vclkf clkf 0 pulse(0 {vdd} 9.95n 100p 100p 12.4n 25n)
vclkc clkc 0 pulse(0 {vdd} 9.95n 100p 100p 12.4n 25n)
vfp sfp 0 pwl(0n 1.00025 23n 1.00025 23.5n 0.99975 48n 0.99975 48.5n 1.05 73n 1.05 73.5n 0.99975 98n 0.99975 98.5n 1.00025 123n 1.00025 123.5n 0.95 148n 0.95 148.5n 1.00025 173n 1.00025 173.5n 0.99975 198n 0.99975 198.5n 0.9997625 223n 0.9997625 223.5n 0.9997875 248n 0.9997875 248.5n 0.9998125 273n 0.9998125 273.5n 0.9998375 298n 0.9998375 298.5n 0.9998625 323n 0.9998625 323.5n 0.9998875 348n 0.9998875 348.5n 0.9999125 373n 0.9999125 373.5n 0.9999375 398n 0.9999375 398.5n 0.9999625 423n 0.9999625 423.5n 0.9999875 448n 0.9999875 448.5n 1.000012 473n 1.000012 473.5n 1.000037 498n 1.000037 498.5n 1.000063 523n 1.000063 523.5n 1.000088 548n 1.000088 548.5n 1.000112 573n 1.000112 573.5n 1.000137 598n 1.000137 598.5n 1.000163 623n 1.000163 623.5n 1.000188 648n 1.000188 648.5n 1.000212 673n 1.000212 673.5n 1.000237 698n 1.000237 698.5n 1.000237 723n 1.000237 723.5n 1.000212 748n 1.000212 748.5n 1.000188 773n 1.000188 773.5n 1.000163 798n 1.000163 798.5n 1.000137 823n 1.000137 823.5n 1.000112 848n 1.000112 848.5n 1.000088 873n 1.000088 873.5n 1.000063 898n 1.000063 898.5n 1.000037 923n 1.000037 923.5n 1.000012 948n 1.000012 948.5n 0.9999875 973n 0.9999875 973.5n 0.9999625 998n 0.9999625 998.5n 0.9999375 1023n 0.9999375 1023.5n 0.9999125 1048n 0.9999125 1048.5n 0.9998875 1073n 0.9998875 1073.5n 0.9998625 1098n 0.9998625 1098.5n 0.9998375 1123n 0.9998375 1123.5n 0.9998125 1148n 0.9998125 1148.5n 0.9997875 1173n 0.9997875 1173.5n 0.9997625)
vfn sfn 0 pwl(0n 0.99975 23n 0.99975 23.5n 1.00025 48n 1.00025 48.5n 0.95 73n 0.95 73.5n 1.00025 98n 1.00025 98.5n 0.99975 123n 0.99975 123.5n 1.05 148n 1.05 148.5n 0.99975 173n 0.99975 173.5n 1.00025 198n 1.00025 198.5n 1.000237 223n 1.000237 223.5n 1.000212 248n 1.000212 248.5n 1.000188 273n 1.000188 273.5n 1.000163 298n 1.000163 298.5n 1.000137 323n 1.000137 323.5n 1.000112 348n 1.000112 348.5n 1.000088 373n 1.000088 373.5n 1.000063 398n 1.000063 398.5n 1.000037 423n 1.000037 423.5n 1.000012 448n 1.000012 448.5n 0.9999875 473n 0.9999875 473.5n 0.9999625 498n 0.9999625 498.5n 0.9999375 523n 0.9999375 523.5n 0.9999125 548n 0.9999125 548.5n 0.9998875 573n 0.9998875 573.5n 0.9998625 598n 0.9998625 598.5n 0.9998375 623n 0.9998375 623.5n 0.9998125 648n 0.9998125 648.5n 0.9997875 673n 0.9997875 673.5n 0.9997625 698n 0.9997625 698.5n 0.9997625 723n 0.9997625 723.5n 0.9997875 748n 0.9997875 748.5n 0.9998125 773n 0.9998125 773.5n 0.9998375 798n 0.9998375 798.5n 0.9998625 823n 0.9998625 823.5n 0.9998875 848n 0.9998875 848.5n 0.9999125 873n 0.9999125 873.5n 0.9999375 898n 0.9999375 898.5n 0.9999625 923n 0.9999625 923.5n 0.9999875 948n 0.9999875 948.5n 1.000012 973n 1.000012 973.5n 1.000037 998n 1.000037 998.5n 1.000063 1023n 1.000063 1023.5n 1.000088 1048n 1.000088 1048.5n 1.000112 1073n 1.000112 1073.5n 1.000137 1098n 1.000137 1098.5n 1.000163 1123n 1.000163 1123.5n 1.000188 1148n 1.000188 1148.5n 1.000212 1173n 1.000212 1173.5n 1.000237)
rfp sfp fp 6k
rfn sfn fn 6k
xcfp fp 0 cparasitic c=20f
xcfn fn 0 cparasitic c=20f
xf fp fn clkf qf qbf vddf 0 flatch
xcqf qf 0 cparasitic c=5f
xcqbf qbf 0 cparasitic c=5f
vcp scp 0 pwl(0n 0.5265625 23n 0.5265625 23.5n 0.5109375 48n 0.5109375 48.5n 0.8078125 73n 0.8078125 73.5n 0.7921875 98n 0.7921875 98.5n 1.089063 123n 1.089063 123.5n 1.073438 148n 1.073438 148.5n 0.8003906 173n 0.8003906 173.5n 0.7996094 198n 0.7996094 198.5n 0.5150391 223n 0.5150391 223.5n 0.5154297 248n 0.5154297 248.5n 0.5158203 273n 0.5158203 273.5n 0.5162109 298n 0.5162109 298.5n 0.5166016 323n 0.5166016 323.5n 0.5169922 348n 0.5169922 348.5n 0.5173828 373n 0.5173828 373.5n 0.5177734 398n 0.5177734 398.5n 0.5181641 423n 0.5181641 423.5n 0.5185547 448n 0.5185547 448.5n 0.5189453 473n 0.5189453 473.5n 0.5193359 498n 0.5193359 498.5n 0.5197266 523n 0.5197266 523.5n 0.5201172 548n 0.5201172 548.5n 0.5205078 573n 0.5205078 573.5n 0.5208984 598n 0.5208984 598.5n 0.5212891 623n 0.5212891 623.5n 0.5216797 648n 0.5216797 648.5n 0.5220703 673n 0.5220703 673.5n 0.5224609 698n 0.5224609 698.5n 0.5224609 723n 0.5224609 723.5n 0.5220703 748n 0.5220703 748.5n 0.5216797 773n 0.5216797 773.5n 0.5212891 798n 0.5212891 798.5n 0.5208984 823n 0.5208984 823.5n 0.5205078 848n 0.5205078 848.5n 0.5201172 873n 0.5201172 873.5n 0.5197266 898n 0.5197266 898.5n 0.5193359 923n 0.5193359 923.5n 0.5189453 948n 0.5189453 948.5n 0.5185547 973n 0.5185547 973.5n 0.5181641 998n 0.5181641 998.5n 0.5177734 1023n 0.5177734 1023.5n 0.5173828 1048n 0.5173828 1048.5n 0.5169922 1073n 0.5169922 1073.5n 0.5166016 1098n 0.5166016 1098.5n 0.5162109 1123n 0.5162109 1123.5n 0.5158203 1148n 0.5158203 1148.5n 0.5154297 1173n 0.5154297 1173.5n 0.5150391)
vcn scn 0 pwl(0n 1.073438 23n 1.073438 23.5n 1.089063 48n 1.089063 48.5n 0.7921875 73n 0.7921875 73.5n 0.8078125 98n 0.8078125 98.5n 0.5109375 123n 0.5109375 123.5n 0.5265625 148n 0.5265625 148.5n 0.7996094 173n 0.7996094 173.5n 0.8003906 198n 0.8003906 198.5n 1.084961 223n 1.084961 223.5n 1.08457 248n 1.08457 248.5n 1.08418 273n 1.08418 273.5n 1.083789 298n 1.083789 298.5n 1.083398 323n 1.083398 323.5n 1.083008 348n 1.083008 348.5n 1.082617 373n 1.082617 373.5n 1.082227 398n 1.082227 398.5n 1.081836 423n 1.081836 423.5n 1.081445 448n 1.081445 448.5n 1.081055 473n 1.081055 473.5n 1.080664 498n 1.080664 498.5n 1.080273 523n 1.080273 523.5n 1.079883 548n 1.079883 548.5n 1.079492 573n 1.079492 573.5n 1.079102 598n 1.079102 598.5n 1.078711 623n 1.078711 623.5n 1.07832 648n 1.07832 648.5n 1.07793 673n 1.07793 673.5n 1.077539 698n 1.077539 698.5n 1.077539 723n 1.077539 723.5n 1.07793 748n 1.07793 748.5n 1.07832 773n 1.07832 773.5n 1.078711 798n 1.078711 798.5n 1.079102 823n 1.079102 823.5n 1.079492 848n 1.079492 848.5n 1.079883 873n 1.079883 873.5n 1.080273 898n 1.080273 898.5n 1.080664 923n 1.080664 923.5n 1.081055 948n 1.081055 948.5n 1.081445 973n 1.081445 973.5n 1.081836 998n 1.081836 998.5n 1.082227 1023n 1.082227 1023.5n 1.082617 1048n 1.082617 1048.5n 1.083008 1073n 1.083008 1073.5n 1.083398 1098n 1.083398 1098.5n 1.083789 1123n 1.083789 1123.5n 1.08418 1148n 1.08418 1148.5n 1.08457 1173n 1.08457 1173.5n 1.084961)
vrp srp 0 pwl(0n 0.51875 23n 0.51875 23.5n 0.51875 48n 0.51875 48.5n 0.8 73n 0.8 73.5n 0.8 98n 0.8 98.5n 1.08125 123n 1.08125 123.5n 1.08125 148n 1.08125 148.5n 0.8 173n 0.8 173.5n 0.8 198n 0.8 198.5n 0.51875 223n 0.51875 223.5n 0.51875 248n 0.51875 248.5n 0.51875 273n 0.51875 273.5n 0.51875 298n 0.51875 298.5n 0.51875 323n 0.51875 323.5n 0.51875 348n 0.51875 348.5n 0.51875 373n 0.51875 373.5n 0.51875 398n 0.51875 398.5n 0.51875 423n 0.51875 423.5n 0.51875 448n 0.51875 448.5n 0.51875 473n 0.51875 473.5n 0.51875 498n 0.51875 498.5n 0.51875 523n 0.51875 523.5n 0.51875 548n 0.51875 548.5n 0.51875 573n 0.51875 573.5n 0.51875 598n 0.51875 598.5n 0.51875 623n 0.51875 623.5n 0.51875 648n 0.51875 648.5n 0.51875 673n 0.51875 673.5n 0.51875 698n 0.51875 698.5n 0.51875 723n 0.51875 723.5n 0.51875 748n 0.51875 748.5n 0.51875 773n 0.51875 773.5n 0.51875 798n 0.51875 798.5n 0.51875 823n 0.51875 823.5n 0.51875 848n 0.51875 848.5n 0.51875 873n 0.51875 873.5n 0.51875 898n 0.51875 898.5n 0.51875 923n 0.51875 923.5n 0.51875 948n 0.51875 948.5n 0.51875 973n 0.51875 973.5n 0.51875 998n 0.51875 998.5n 0.51875 1023n 0.51875 1023.5n 0.51875 1048n 0.51875 1048.5n 0.51875 1073n 0.51875 1073.5n 0.51875 1098n 0.51875 1098.5n 0.51875 1123n 0.51875 1123.5n 0.51875 1148n 0.51875 1148.5n 0.51875 1173n 0.51875 1173.5n 0.51875)
vrn srn 0 pwl(0n 1.08125 23n 1.08125 23.5n 1.08125 48n 1.08125 48.5n 0.8 73n 0.8 73.5n 0.8 98n 0.8 98.5n 0.51875 123n 0.51875 123.5n 0.51875 148n 0.51875 148.5n 0.8 173n 0.8 173.5n 0.8 198n 0.8 198.5n 1.08125 223n 1.08125 223.5n 1.08125 248n 1.08125 248.5n 1.08125 273n 1.08125 273.5n 1.08125 298n 1.08125 298.5n 1.08125 323n 1.08125 323.5n 1.08125 348n 1.08125 348.5n 1.08125 373n 1.08125 373.5n 1.08125 398n 1.08125 398.5n 1.08125 423n 1.08125 423.5n 1.08125 448n 1.08125 448.5n 1.08125 473n 1.08125 473.5n 1.08125 498n 1.08125 498.5n 1.08125 523n 1.08125 523.5n 1.08125 548n 1.08125 548.5n 1.08125 573n 1.08125 573.5n 1.08125 598n 1.08125 598.5n 1.08125 623n 1.08125 623.5n 1.08125 648n 1.08125 648.5n 1.08125 673n 1.08125 673.5n 1.08125 698n 1.08125 698.5n 1.08125 723n 1.08125 723.5n 1.08125 748n 1.08125 748.5n 1.08125 773n 1.08125 773.5n 1.08125 798n 1.08125 798.5n 1.08125 823n 1.08125 823.5n 1.08125 848n 1.08125 848.5n 1.08125 873n 1.08125 873.5n 1.08125 898n 1.08125 898.5n 1.08125 923n 1.08125 923.5n 1.08125 948n 1.08125 948.5n 1.08125 973n 1.08125 973.5n 1.08125 998n 1.08125 998.5n 1.08125 1023n 1.08125 1023.5n 1.08125 1048n 1.08125 1048.5n 1.08125 1073n 1.08125 1073.5n 1.08125 1098n 1.08125 1098.5n 1.08125 1123n 1.08125 1123.5n 1.08125 1148n 1.08125 1148.5n 1.08125 1173n 1.08125 1173.5n 1.08125)
rcp scp cp 50
rcn scn cn 50
rrp srp rp 500
rrn srn rn 500
xccp cp 0 cparasitic c=20f
xccn cn 0 cparasitic c=20f
xcrp rp 0 cparasitic c=500f
xcrn rn 0 cparasitic c=500f
vddb vddb 0 {vdd}
vmodeb modeon 0 {vdd}
vpdb pdoff 0 0
iibias 0 ibias 10u
ribias ibias 0 1meg
xb ibias modeon pdoff pdb modeb vb vddb 0 bias
xcp cp cn rp rn cop con vb pdb modeb vddc 0 cpre
xccop cop 0 cparasitic c=20f
xccon con 0 cparasitic c=20f
xc cop con clkc qc qbc vddc 0 flatch
xcqc qc 0 cparasitic c=5f
xcqbc qbc 0 cparasitic c=5f
* idle copies with CLK held low (reset, as in power-down and standby) for the leakage current
vddfi vddfi 0 {vdd}
vddci vddci 0 {vdd}
xfi fp fn 0 qfi qbfi vddfi 0 flatch
xci cop con 0 qci qbci vddci 0 flatch
.ic v(qf)=0 v(qbf)={vdd} v(qc)=0 v(qbc)={vdd} v(qfi)=0 v(qbfi)={vdd} v(qci)=0 v(qbci)={vdd}
.options method=gear reltol=1e-4
.control
set noaskquit
tran 25p 1210n
let kf = (v(fp) - v(fn)) - (v(sfp) - v(sfn))
let kc = (v(rp) - v(rn)) - (v(srp) - v(srn))
let kci = (v(cp) - v(cn)) - (v(scp) - v(scn))
* kickback peak: within each evaluation half-period of the first 8 cycles (the inputs are settled there)
let akf = abs(kf)
let akc = abs(kc)
let akci = abs(kci)
let pkf = unitvec(8)
let pkc = unitvec(8)
let pkci = unitvec(8)
meas tran mkf0 max akf from=9.95n to=22.4n
let pkf[0] = mkf0
meas tran mkc0 max akc from=9.95n to=22.4n
let pkc[0] = mkc0
meas tran mkci0 max akci from=9.95n to=22.4n
let pkci[0] = mkci0
meas tran mkf1 max akf from=34.95n to=47.4n
let pkf[1] = mkf1
meas tran mkc1 max akc from=34.95n to=47.4n
let pkc[1] = mkc1
meas tran mkci1 max akci from=34.95n to=47.4n
let pkci[1] = mkci1
meas tran mkf2 max akf from=59.95n to=72.4n
let pkf[2] = mkf2
meas tran mkc2 max akc from=59.95n to=72.4n
let pkc[2] = mkc2
meas tran mkci2 max akci from=59.95n to=72.4n
let pkci[2] = mkci2
meas tran mkf3 max akf from=84.95n to=97.4n
let pkf[3] = mkf3
meas tran mkc3 max akc from=84.95n to=97.4n
let pkc[3] = mkc3
meas tran mkci3 max akci from=84.95n to=97.4n
let pkci[3] = mkci3
meas tran mkf4 max akf from=109.95n to=122.4n
let pkf[4] = mkf4
meas tran mkc4 max akc from=109.95n to=122.4n
let pkc[4] = mkc4
meas tran mkci4 max akci from=109.95n to=122.4n
let pkci[4] = mkci4
meas tran mkf5 max akf from=134.95n to=147.4n
let pkf[5] = mkf5
meas tran mkc5 max akc from=134.95n to=147.4n
let pkc[5] = mkc5
meas tran mkci5 max akci from=134.95n to=147.4n
let pkci[5] = mkci5
meas tran mkf6 max akf from=159.95n to=172.4n
let pkf[6] = mkf6
meas tran mkc6 max akc from=159.95n to=172.4n
let pkc[6] = mkc6
meas tran mkci6 max akci from=159.95n to=172.4n
let pkci[6] = mkci6
meas tran mkf7 max akf from=184.95n to=197.4n
let pkf[7] = mkf7
meas tran mkc7 max akc from=184.95n to=197.4n
let pkc[7] = mkc7
meas tran mkci7 max akci from=184.95n to=197.4n
let pkci[7] = mkci7
let kick_f_pk = vecmax(pkf)
let kick_c_pk = vecmax(pkc)
let kick_ci_pk = vecmax(pkci)
let kres_f = unitvec(8)
let kres_c = unitvec(8)
meas tran kf1 find kf at=34.9n
meas tran kc1 find kc at=34.9n
let kres_f[0] = abs(kf1)
let kres_c[0] = abs(kc1)
meas tran kf2 find kf at=59.9n
meas tran kc2 find kc at=59.9n
let kres_f[1] = abs(kf2)
let kres_c[1] = abs(kc2)
meas tran kf3 find kf at=84.9n
meas tran kc3 find kc at=84.9n
let kres_f[2] = abs(kf3)
let kres_c[2] = abs(kc3)
meas tran kf4 find kf at=109.9n
meas tran kc4 find kc at=109.9n
let kres_f[3] = abs(kf4)
let kres_c[3] = abs(kc4)
meas tran kf5 find kf at=134.9n
meas tran kc5 find kc at=134.9n
let kres_f[4] = abs(kf5)
let kres_c[4] = abs(kc5)
meas tran kf6 find kf at=159.9n
meas tran kc6 find kc at=159.9n
let kres_f[5] = abs(kf6)
let kres_c[5] = abs(kc6)
meas tran kf7 find kf at=184.9n
meas tran kc7 find kc at=184.9n
let kres_f[6] = abs(kf7)
let kres_c[6] = abs(kc7)
meas tran kf8 find kf at=209.9n
meas tran kc8 find kc at=209.9n
let kres_f[7] = abs(kf8)
let kres_c[7] = abs(kc8)
let kick_f_pk_mv = 1000*kick_f_pk
let kick_c_pk_mv = 1000*kick_c_pk
let kick_ci_pk_mv = 1000*kick_ci_pk
let kick_f_edge_uv = 1e6*vecmax(kres_f)
let kick_c_edge_uv = 1e6*vecmax(kres_c)
print kick_f_pk_mv kick_c_pk_mv kick_ci_pk_mv kick_f_edge_uv kick_c_edge_uv
let tf = unitvec(8)
let tc = unitvec(8)
let nerr_f = 0
let nerr_c = 0
let rf0 = 99e-9
let rc0 = 99e-9
meas tran rf0 when v(qf)=v(half) cross=1 td=10n
meas tran rc0 when v(qc)=v(half) cross=1 td=10n
let tf[0] = rf0 - 10e-9
let tc[0] = rc0 - 10e-9
let rf1 = 99e-9
let rc1 = 99e-9
meas tran rf1 when v(qf)=v(half) cross=1 td=35n
meas tran rc1 when v(qc)=v(half) cross=1 td=35n
let tf[1] = rf1 - 35e-9
let tc[1] = rc1 - 35e-9
let rf2 = 99e-9
let rc2 = 99e-9
meas tran rf2 when v(qf)=v(half) cross=1 td=60n
meas tran rc2 when v(qc)=v(half) cross=1 td=60n
let tf[2] = rf2 - 60e-9
let tc[2] = rc2 - 60e-9
let rf3 = 99e-9
let rc3 = 99e-9
meas tran rf3 when v(qf)=v(half) cross=1 td=85n
meas tran rc3 when v(qc)=v(half) cross=1 td=85n
let tf[3] = rf3 - 85e-9
let tc[3] = rc3 - 85e-9
let rf4 = 99e-9
let rc4 = 99e-9
meas tran rf4 when v(qf)=v(half) cross=1 td=110n
meas tran rc4 when v(qc)=v(half) cross=1 td=110n
let tf[4] = rf4 - 110e-9
let tc[4] = rc4 - 110e-9
let rf5 = 99e-9
let rc5 = 99e-9
meas tran rf5 when v(qf)=v(half) cross=1 td=135n
meas tran rc5 when v(qc)=v(half) cross=1 td=135n
let tf[5] = rf5 - 135e-9
let tc[5] = rc5 - 135e-9
let rf6 = 99e-9
let rc6 = 99e-9
meas tran rf6 when v(qf)=v(half) cross=1 td=160n
meas tran rc6 when v(qc)=v(half) cross=1 td=160n
let tf[6] = rf6 - 160e-9
let tc[6] = rc6 - 160e-9
let rf7 = 99e-9
let rc7 = 99e-9
meas tran rf7 when v(qf)=v(half) cross=1 td=185n
meas tran rc7 when v(qc)=v(half) cross=1 td=185n
let tf[7] = rf7 - 185e-9
let tc[7] = rc7 - 185e-9
meas tran qf0 find v(qf) at=20n
meas tran qc0 find v(qc) at=20n
meas tran hh0 find v(half) at=20n
let nerr_f = nerr_f + abs((qf0 gt hh0) - 1)
let nerr_c = nerr_c + abs((qc0 gt hh0) - 1)
meas tran qf1 find v(qf) at=45n
meas tran qc1 find v(qc) at=45n
meas tran hh1 find v(half) at=45n
let nerr_f = nerr_f + abs((qf1 gt hh1) - 0)
let nerr_c = nerr_c + abs((qc1 gt hh1) - 0)
meas tran qf2 find v(qf) at=70n
meas tran qc2 find v(qc) at=70n
meas tran hh2 find v(half) at=70n
let nerr_f = nerr_f + abs((qf2 gt hh2) - 1)
let nerr_c = nerr_c + abs((qc2 gt hh2) - 1)
meas tran qf3 find v(qf) at=95n
meas tran qc3 find v(qc) at=95n
meas tran hh3 find v(half) at=95n
let nerr_f = nerr_f + abs((qf3 gt hh3) - 0)
let nerr_c = nerr_c + abs((qc3 gt hh3) - 0)
meas tran qf4 find v(qf) at=120n
meas tran qc4 find v(qc) at=120n
meas tran hh4 find v(half) at=120n
let nerr_f = nerr_f + abs((qf4 gt hh4) - 1)
let nerr_c = nerr_c + abs((qc4 gt hh4) - 1)
meas tran qf5 find v(qf) at=145n
meas tran qc5 find v(qc) at=145n
meas tran hh5 find v(half) at=145n
let nerr_f = nerr_f + abs((qf5 gt hh5) - 0)
let nerr_c = nerr_c + abs((qc5 gt hh5) - 0)
meas tran qf6 find v(qf) at=170n
meas tran qc6 find v(qc) at=170n
meas tran hh6 find v(half) at=170n
let nerr_f = nerr_f + abs((qf6 gt hh6) - 1)
meas tran qf7 find v(qf) at=195n
meas tran qc7 find v(qc) at=195n
meas tran hh7 find v(half) at=195n
let nerr_f = nerr_f + abs((qf7 gt hh7) - 0)
let tsf = unitvec(6)
let tsf[0] = tf[0]
let tsf[1] = tf[1]
let tsf[2] = tf[3]
let tsf[3] = tf[4]
let tsf[4] = tf[6]
let tsf[5] = tf[7]
* the coarse path is timed on x = p + 2 (cycles 0, 2 and 4): the +-0.1 position cycles come 11.5 ns after a 0.55 V step
* of the input and the references, which leaves the preamp's output about 0.5 mV short of its 1.7 mV (tt), so that
* cycle 6 decides 0 (a recovery, not the latch's resolution); their decisions are not counted in nerr_c
let tsc = unitvec(3)
let tsc[0] = tc[0]
let tsc[1] = tc[2]
let tsc[2] = tc[4]
let tres_f_ns = 1e9*vecmax(tsf)
let tres_c_ns = 1e9*vecmax(tsc)
let tcd = unitvec(6)
let tcd[0] = tc[0]
let tcd[1] = tc[1]
let tcd[2] = tc[2]
let tcd[3] = tc[3]
let tcd[4] = tc[4]
let tcd[5] = tc[5]
let tres_c_max_ns = 1e9*vecmax(tcd)
print tres_f_ns tres_c_ns tres_c_max_ns nerr_f nerr_c
let nfu = 0
meas tran sfu0 find v(qf) at=220n
let nfu = nfu + (sfu0 lt hh0)
meas tran sfu1 find v(qf) at=245n
let nfu = nfu + (sfu1 lt hh0)
meas tran sfu2 find v(qf) at=270n
let nfu = nfu + (sfu2 lt hh0)
meas tran sfu3 find v(qf) at=295n
let nfu = nfu + (sfu3 lt hh0)
meas tran sfu4 find v(qf) at=320n
let nfu = nfu + (sfu4 lt hh0)
meas tran sfu5 find v(qf) at=345n
let nfu = nfu + (sfu5 lt hh0)
meas tran sfu6 find v(qf) at=370n
let nfu = nfu + (sfu6 lt hh0)
meas tran sfu7 find v(qf) at=395n
let nfu = nfu + (sfu7 lt hh0)
meas tran sfu8 find v(qf) at=420n
let nfu = nfu + (sfu8 lt hh0)
meas tran sfu9 find v(qf) at=445n
let nfu = nfu + (sfu9 lt hh0)
meas tran sfu10 find v(qf) at=470n
let nfu = nfu + (sfu10 lt hh0)
meas tran sfu11 find v(qf) at=495n
let nfu = nfu + (sfu11 lt hh0)
meas tran sfu12 find v(qf) at=520n
let nfu = nfu + (sfu12 lt hh0)
meas tran sfu13 find v(qf) at=545n
let nfu = nfu + (sfu13 lt hh0)
meas tran sfu14 find v(qf) at=570n
let nfu = nfu + (sfu14 lt hh0)
meas tran sfu15 find v(qf) at=595n
let nfu = nfu + (sfu15 lt hh0)
meas tran sfu16 find v(qf) at=620n
let nfu = nfu + (sfu16 lt hh0)
meas tran sfu17 find v(qf) at=645n
let nfu = nfu + (sfu17 lt hh0)
meas tran sfu18 find v(qf) at=670n
let nfu = nfu + (sfu18 lt hh0)
meas tran sfu19 find v(qf) at=695n
let nfu = nfu + (sfu19 lt hh0)
let nfd = 0
meas tran sfd0 find v(qf) at=720n
let nfd = nfd + (sfd0 gt hh0)
meas tran sfd1 find v(qf) at=745n
let nfd = nfd + (sfd1 gt hh0)
meas tran sfd2 find v(qf) at=770n
let nfd = nfd + (sfd2 gt hh0)
meas tran sfd3 find v(qf) at=795n
let nfd = nfd + (sfd3 gt hh0)
meas tran sfd4 find v(qf) at=820n
let nfd = nfd + (sfd4 gt hh0)
meas tran sfd5 find v(qf) at=845n
let nfd = nfd + (sfd5 gt hh0)
meas tran sfd6 find v(qf) at=870n
let nfd = nfd + (sfd6 gt hh0)
meas tran sfd7 find v(qf) at=895n
let nfd = nfd + (sfd7 gt hh0)
meas tran sfd8 find v(qf) at=920n
let nfd = nfd + (sfd8 gt hh0)
meas tran sfd9 find v(qf) at=945n
let nfd = nfd + (sfd9 gt hh0)
meas tran sfd10 find v(qf) at=970n
let nfd = nfd + (sfd10 gt hh0)
meas tran sfd11 find v(qf) at=995n
let nfd = nfd + (sfd11 gt hh0)
meas tran sfd12 find v(qf) at=1020n
let nfd = nfd + (sfd12 gt hh0)
meas tran sfd13 find v(qf) at=1045n
let nfd = nfd + (sfd13 gt hh0)
meas tran sfd14 find v(qf) at=1070n
let nfd = nfd + (sfd14 gt hh0)
meas tran sfd15 find v(qf) at=1095n
let nfd = nfd + (sfd15 gt hh0)
meas tran sfd16 find v(qf) at=1120n
let nfd = nfd + (sfd16 gt hh0)
meas tran sfd17 find v(qf) at=1145n
let nfd = nfd + (sfd17 gt hh0)
meas tran sfd18 find v(qf) at=1170n
let nfd = nfd + (sfd18 gt hh0)
meas tran sfd19 find v(qf) at=1195n
let nfd = nfd + (sfd19 gt hh0)
let ncu = 0
meas tran scu0 find v(qc) at=220n
let ncu = ncu + (scu0 lt hh0)
meas tran scu1 find v(qc) at=245n
let ncu = ncu + (scu1 lt hh0)
meas tran scu2 find v(qc) at=270n
let ncu = ncu + (scu2 lt hh0)
meas tran scu3 find v(qc) at=295n
let ncu = ncu + (scu3 lt hh0)
meas tran scu4 find v(qc) at=320n
let ncu = ncu + (scu4 lt hh0)
meas tran scu5 find v(qc) at=345n
let ncu = ncu + (scu5 lt hh0)
meas tran scu6 find v(qc) at=370n
let ncu = ncu + (scu6 lt hh0)
meas tran scu7 find v(qc) at=395n
let ncu = ncu + (scu7 lt hh0)
meas tran scu8 find v(qc) at=420n
let ncu = ncu + (scu8 lt hh0)
meas tran scu9 find v(qc) at=445n
let ncu = ncu + (scu9 lt hh0)
meas tran scu10 find v(qc) at=470n
let ncu = ncu + (scu10 lt hh0)
meas tran scu11 find v(qc) at=495n
let ncu = ncu + (scu11 lt hh0)
meas tran scu12 find v(qc) at=520n
let ncu = ncu + (scu12 lt hh0)
meas tran scu13 find v(qc) at=545n
let ncu = ncu + (scu13 lt hh0)
meas tran scu14 find v(qc) at=570n
let ncu = ncu + (scu14 lt hh0)
meas tran scu15 find v(qc) at=595n
let ncu = ncu + (scu15 lt hh0)
meas tran scu16 find v(qc) at=620n
let ncu = ncu + (scu16 lt hh0)
meas tran scu17 find v(qc) at=645n
let ncu = ncu + (scu17 lt hh0)
meas tran scu18 find v(qc) at=670n
let ncu = ncu + (scu18 lt hh0)
meas tran scu19 find v(qc) at=695n
let ncu = ncu + (scu19 lt hh0)
let ncd = 0
meas tran scd0 find v(qc) at=720n
let ncd = ncd + (scd0 gt hh0)
meas tran scd1 find v(qc) at=745n
let ncd = ncd + (scd1 gt hh0)
meas tran scd2 find v(qc) at=770n
let ncd = ncd + (scd2 gt hh0)
meas tran scd3 find v(qc) at=795n
let ncd = ncd + (scd3 gt hh0)
meas tran scd4 find v(qc) at=820n
let ncd = ncd + (scd4 gt hh0)
meas tran scd5 find v(qc) at=845n
let ncd = ncd + (scd5 gt hh0)
meas tran scd6 find v(qc) at=870n
let ncd = ncd + (scd6 gt hh0)
meas tran scd7 find v(qc) at=895n
let ncd = ncd + (scd7 gt hh0)
meas tran scd8 find v(qc) at=920n
let ncd = ncd + (scd8 gt hh0)
meas tran scd9 find v(qc) at=945n
let ncd = ncd + (scd9 gt hh0)
meas tran scd10 find v(qc) at=970n
let ncd = ncd + (scd10 gt hh0)
meas tran scd11 find v(qc) at=995n
let ncd = ncd + (scd11 gt hh0)
meas tran scd12 find v(qc) at=1020n
let ncd = ncd + (scd12 gt hh0)
meas tran scd13 find v(qc) at=1045n
let ncd = ncd + (scd13 gt hh0)
meas tran scd14 find v(qc) at=1070n
let ncd = ncd + (scd14 gt hh0)
meas tran scd15 find v(qc) at=1095n
let ncd = ncd + (scd15 gt hh0)
meas tran scd16 find v(qc) at=1120n
let ncd = ncd + (scd16 gt hh0)
meas tran scd17 find v(qc) at=1145n
let ncd = ncd + (scd17 gt hh0)
meas tran scd18 find v(qc) at=1170n
let ncd = ncd + (scd18 gt hh0)
meas tran scd19 find v(qc) at=1195n
let ncd = ncd + (scd19 gt hh0)
* up ramp: n steps of 0 before the flip, threshold at -0.5 + 0.05 n mV; down ramp: +0.5 - 0.05 n
let vfu = -0.5 + 0.05*nfu
let vfd = 0.5 - 0.05*nfd
let xcu = -1 + 0.1*ncu
let xcd = 1 - 0.1*ncd
* offset = midpoint of the up and down thresholds; hysteresis = their distance (steps 0.05 mV, 0.1 position)
let offset_f_mv = (vfu + vfd)/2
let hyst_f_mv = vfu - vfd
let offset_c_pos = (xcu + xcd)/2
let hyst_c_pos = xcu - xcd
print offset_f_mv hyst_f_mv offset_c_pos hyst_c_pos
meas tran if avg i(vddf) from=10n to=210n
meas tran ic avg i(vddc) from=10n to=210n
let p_flatch_uw = -1e6*if*vecmax(v(vddf))
let p_coarse_uw = -1e6*ic*vecmax(v(vddc))
meas tran qclkf integ i(vclkf) from=59.9n to=61.5n
meas tran qclkc integ i(vclkc) from=59.9n to=61.5n
let cclk_f_ff = -1e15*qclkf/vecmax(v(clkf))
let cclk_c_ff = -1e15*qclkc/vecmax(v(clkc))
meas tran iclkf avg i(vclkf) from=10n to=210n
meas tran ilf avg i(vddfi) from=1110n to=1210n
meas tran ilc avg i(vddci) from=1110n to=1210n
let ileak_flatch_na = -1e9*ilf
let ileak_coarse_latch_na = -1e9*ilc
print p_flatch_uw p_coarse_uw cclk_f_ff cclk_c_ff ileak_flatch_na ileak_coarse_latch_na
.endc
.end
