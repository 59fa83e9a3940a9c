* core: reference ladder, 23 tap preamps and 4 end cells summed with alternating sign into 8 resistor-loaded P folds (fold rate 1, period 128)
* Port index i = q + 3, q = -3..4. P_q sums the preamps whose crossings are at x = 8q + 64m, m integer, in [-40, 168],
* with sign (-1)^m: sign + puts the preamp's OUTP on PiP and OUTN on PiN, sign - swaps them. P_q then crosses zero at
* 8q + 64m with V(PiP) - V(PiN) rising through the crossings of even m, and P_q, P_q+4 are in quadrature.
* Tap preamp k (k = 0..22, p = -24 + 8k) compares Vid with T(p) - T(128 - p): RP = Tk, RN = T(22-k); it feeds P(k mod 8), m = k div 8.
* End cells (DR-2) cross at -40 (P6), -32 (P7), 160 (P7) and 168 (P0): in each pair the device on the input side and the
* device on the tap side differ in width by K, which offsets the crossing beyond the end taps (n Ut ln K per pair, plus
* the starved tail of the pair whose gates sit below T0 there), so the ladder stays within REFB..REFT. K is a count of
* unit fingers (5 um x 0.7 um): 24 against 5 (K = 4.8) at -40 and 168, 24 against 6 at -32, 12 against 4 at 160, near
* the ratios the first cut set by simulation; they have little leverage on the fine crossings (15-30 um moved the first
* fold by 0.07 LSB), which near both ends now carry the ladder's gain error of about 0.5% (doc/front_end.md). Only the
* end cells' tails inside the range matter.
* Even sums (P0, P6, P7): four cells would give levels 0 and 2 units, not +-1. The cells at -40, -32 and 168 are therefore
* single-ended at double current: the output that carries current inside the range goes to VDDA, so inside the range they
* add nothing (their share is the fixed saturated offset of one unit). Outside, the pair on the low gates (T0 with INP or
* INN) sinks its current from a PMOS diode that returns it into the other node of the sum, and the pair on the high gates
* sinks its current from the node itself: the cell moves its sum differentially like a full cell, and leaves the common
* mode alone. (With both pairs on one node, the cell's tail 32 positions inside the range, about 5 uA, lowered that sum's
* common mode by 4 mV, the even-folding cells weighed it as a smaller |P|, and the fine crossings at x = 0..8 moved 1.5 LSB.)
* Every P node carries 60 uA or 120 uA when saturated, the same two levels and common mode in all eight sums.
* The cell at 160 is an ordinary two-sided cell.
* Loads: two rppd 8 um x 26 um in series per node, 1.71 kohm: 60 uA gives VDDA - 0.10 V, 120 uA gives VDDA - 0.21 V.
* In Doppler (MODE=0, MODEB high) the bias halves every tail and a third rppd of 1.71 kohm, shorted by a
* PMOS in B-mode, doubles each load: the P levels and swings, and so everything after the P sums, stay
* as in B-mode while the preamps draw half their current.
* The lower level stays about 0.18 V above the sources of the pairs gated by the 1.144 V tap at ff_hot (weak-inversion saturation).
* R outputs (coarse references): RiP = tap 2 + 2i, RiN = tap 20 - 2i, each through its own short rppd, since RiN and R(9-i)P are the same tap.
.include ladder.sp
.include preamp.sp
.subckt core INP INN REFT REFB PD PDB MODEB VB P0P P0N P1P P1N P2P P2N P3P P3N P4P P4N P5P P5N P6P P6N P7P P7N R0P R0N R1P R1N R2P R2N R3P R3N R4P R4N R5P R5N R6P R6N R7P R7N R8P R8N R9P R9N VDDA VSS
XLAD REFT REFB T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 PD PDB VDDA VSS ladder $ the reference string: 23 taps, open at both ends in power-down
XPA0 INP INN T0 T22 P0P P0N VB PDB VSS preamp $ tap preamp k=0: crossing at x=-24, into P0 (q=-3) with sign +
XPA1 INP INN T1 T21 P1P P1N VB PDB VSS preamp $ tap preamp k=1: crossing at x=-16, into P1 (q=-2) with sign +
XPA2 INP INN T2 T20 P2P P2N VB PDB VSS preamp $ tap preamp k=2: crossing at x=-8, into P2 (q=-1) with sign +
XPA3 INP INN T3 T19 P3P P3N VB PDB VSS preamp $ tap preamp k=3: crossing at x=0, into P3 (q=0) with sign +
XPA4 INP INN T4 T18 P4P P4N VB PDB VSS preamp $ tap preamp k=4: crossing at x=8, into P4 (q=1) with sign +
XPA5 INP INN T5 T17 P5P P5N VB PDB VSS preamp $ tap preamp k=5: crossing at x=16, into P5 (q=2) with sign +
XPA6 INP INN T6 T16 P6P P6N VB PDB VSS preamp $ tap preamp k=6: crossing at x=24, into P6 (q=3) with sign +
XPA7 INP INN T7 T15 P7P P7N VB PDB VSS preamp $ tap preamp k=7: crossing at x=32, into P7 (q=4) with sign +
XPA8 INP INN T8 T14 P0N P0P VB PDB VSS preamp $ tap preamp k=8: crossing at x=40, into P0 (q=-3) with sign -
XPA9 INP INN T9 T13 P1N P1P VB PDB VSS preamp $ tap preamp k=9: crossing at x=48, into P1 (q=-2) with sign -
XPA10 INP INN T10 T12 P2N P2P VB PDB VSS preamp $ tap preamp k=10: crossing at x=56, into P2 (q=-1) with sign -
XPA11 INP INN T11 T11 P3N P3P VB PDB VSS preamp $ tap preamp k=11: crossing at x=64, into P3 (q=0) with sign -
XPA12 INP INN T12 T10 P4N P4P VB PDB VSS preamp $ tap preamp k=12: crossing at x=72, into P4 (q=1) with sign -
XPA13 INP INN T13 T9 P5N P5P VB PDB VSS preamp $ tap preamp k=13: crossing at x=80, into P5 (q=2) with sign -
XPA14 INP INN T14 T8 P6N P6P VB PDB VSS preamp $ tap preamp k=14: crossing at x=88, into P6 (q=3) with sign -
XPA15 INP INN T15 T7 P7N P7P VB PDB VSS preamp $ tap preamp k=15: crossing at x=96, into P7 (q=4) with sign -
XPA16 INP INN T16 T6 P0P P0N VB PDB VSS preamp $ tap preamp k=16: crossing at x=104, into P0 (q=-3) with sign +
XPA17 INP INN T17 T5 P1P P1N VB PDB VSS preamp $ tap preamp k=17: crossing at x=112, into P1 (q=-2) with sign +
XPA18 INP INN T18 T4 P2P P2N VB PDB VSS preamp $ tap preamp k=18: crossing at x=120, into P2 (q=-1) with sign +
XPA19 INP INN T19 T3 P3P P3N VB PDB VSS preamp $ tap preamp k=19: crossing at x=128, into P3 (q=0) with sign +
XPA20 INP INN T20 T2 P4P P4N VB PDB VSS preamp $ tap preamp k=20: crossing at x=136, into P4 (q=1) with sign +
XPA21 INP INN T21 T1 P5P P5N VB PDB VSS preamp $ tap preamp k=21: crossing at x=144, into P5 (q=2) with sign +
XPA22 INP INN T22 T0 P6P P6N VB PDB VSS preamp $ tap preamp k=22: crossing at x=152, into P6 (q=3) with sign +
* end cell at x=-40: P6 (q=3), sign -, single-ended at double current (P6 is an even sum), low pair mirrored into P6P
XEM401 VDDA INP SM401 VSS sg13_lv_nmos w=120u l=0.7u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u $ INP device, the stronger of pair 1: balance sits 16 positions below T0
XEM402 D40 T0 SM401 VSS sg13_lv_nmos w=25u l=0.7u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u $ RP device on T0, 5 of the INP device's 24 unit fingers (5 um x 0.7 um): K = 4.8 puts the crossing about 16 positions beyond the end tap (n Ut ln K plus the starved low tail, set by simulation); drain on the mirror diode, whose gates are low enough to leave it headroom
XEM403 VDDA T22 SM402 VSS sg13_lv_nmos w=120u l=0.7u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u $ RN device on T22, the stronger of pair 2, full size for headroom under the 1.144 V gate
XEM404 P6N INN SM402 VSS sg13_lv_nmos w=25u l=0.7u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u $ INN device, 5 unit fingers against 24 of the RN device, same offset as pair 1; drain on P6N directly (its source sits too high for the mirror diode)
XEM409 D40 D40 VDDA VDDA sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ mirror diode: carries only the cell's tail inside the range (under 5 uA, weak inversion, about VDDA - 0.4 V); 8 um^2 and l=1u so the copy matches to a few percent of that tail
XEM40A P6P D40 VDDA VDDA sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ mirror output, equal to XEM409: returns the low pair's current into P6P, so the cell moves P6 differentially and not its common mode; 0.1-0.2 V across it keeps a few uA in saturation
XEM405 SM401 PDB UM401 VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ PD switch, minimum length (DR-6), width scaled with the tail
XEM406 UM401 VB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=50 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tail 60 uA, 50 fingers of w=1u l=4u (the tap preamps' tail finger): double a tap preamp tail so that one output carries a full cell
XEM407 SM402 PDB UM402 VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ PD switch of the second tail, as XEM405
XEM408 UM402 VB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=50 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ second tail, equal to XEM406
* end cell at x=-32: P7 (q=4), sign -, single-ended at double current (P7 is an even sum), low pair mirrored into P7P
XEM321 VDDA INP SM321 VSS sg13_lv_nmos w=120u l=0.7u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u $ INP device, the stronger of pair 1: balance sits about 16 positions below T0 at tt
XEM322 D32 T0 SM321 VSS sg13_lv_nmos w=30u l=0.7u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u $ RP device on T0, 6 unit fingers against 24 of the INP device: K = 4 set by simulation so that P7's tail at x = 0..16 matches the middle of the range (crossing near -40 at tt); drain on the mirror diode, whose gates are low enough to leave it headroom
XEM323 VDDA T22 SM322 VSS sg13_lv_nmos w=120u l=0.7u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u $ RN device on T22, the stronger of pair 2, full size for headroom under the 1.144 V gate
XEM324 P7N INN SM322 VSS sg13_lv_nmos w=30u l=0.7u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u $ INN device, 6 unit fingers against 24 of the RN device, same offset as pair 1; drain on P7N directly (its source sits too high for the mirror diode)
XEM329 D32 D32 VDDA VDDA sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ mirror diode, as XEM409
XEM32A P7P D32 VDDA VDDA sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ mirror output, equal to XEM329: returns the low pair's current into P7P (common mode of P7 unchanged)
XEM325 SM321 PDB UM321 VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ PD switch, minimum length (DR-6), width scaled with the tail
XEM326 UM321 VB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=50 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tail 60 uA, 50 fingers of w=1u l=4u (the tap preamps' tail finger): double a tap preamp tail so that one output carries a full cell
XEM327 SM322 PDB UM322 VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ PD switch of the second tail, as XEM325
XEM328 UM322 VB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=50 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ second tail, equal to XEM326
* end cell at x=160: P7 (q=4), sign +, two-sided like a tap preamp
XEP1601 P7N INP SP1601 VSS sg13_lv_nmos w=20u l=0.7u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ INP device, 4 unit fingers against 12 of the RP device: K = 3 puts the crossing 8 positions beyond the end tap (n Ut ln K plus the starved low tail, set by simulation)
XEP1602 P7P T22 SP1601 VSS sg13_lv_nmos w=60u l=0.7u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u $ RP device on T22, the stronger of pair 1, full size for headroom under the 1.144 V gate
XEP1603 P7N T0 SP1602 VSS sg13_lv_nmos w=20u l=0.7u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ RN device on T0, 4 unit fingers against 12 of the INN device, same offset as pair 1
XEP1604 P7P INN SP1602 VSS sg13_lv_nmos w=60u l=0.7u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u $ INN device, the stronger of pair 2: balance sits 8 positions above T22
XEP1605 SP1601 PDB UP1601 VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ PD switch, minimum length (DR-6), width scaled with the tail
XEP1606 UP1601 VB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=25 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tail 30 uA, 25 fingers of w=1u l=4u, equal to a tap preamp tail
XEP1607 SP1602 PDB UP1602 VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ PD switch of the second tail, as XEP1605
XEP1608 UP1602 VB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=25 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ second tail, equal to XEP1606
* end cell at x=168: P0 (q=-3), sign -, single-ended at double current (P0 is an even sum), low pair mirrored into P0N
XEP1681 P0P INP SP1681 VSS sg13_lv_nmos w=25u l=0.7u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u $ INP device, 5 of the RP device's 24 unit fingers (5 um x 0.7 um): K = 4.8 puts the crossing about 16 positions beyond the end tap (n Ut ln K plus the starved low tail, set by simulation); drain on P0P directly (high gates)
XEP1682 VDDA T22 SP1681 VSS sg13_lv_nmos w=120u l=0.7u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u $ RP device on T22, the stronger of pair 1, full size for headroom under the 1.144 V gate
XEP1683 D168 T0 SP1682 VSS sg13_lv_nmos w=25u l=0.7u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u $ RN device on T0, 5 unit fingers against 24 of the INN device, same offset as pair 1; drain on the mirror diode (low gates, headroom)
XEP1684 VDDA INN SP1682 VSS sg13_lv_nmos w=120u l=0.7u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u $ INN device, the stronger of pair 2: balance sits 16 positions above T22
XEP1689 D168 D168 VDDA VDDA sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ mirror diode, as XEM409
XEP168A P0N D168 VDDA VDDA sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ mirror output, equal to XEP1689: returns the low pair's current into P0N (common mode of P0 unchanged)
XEP1685 SP1681 PDB UP1681 VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ PD switch, minimum length (DR-6), width scaled with the tail
XEP1686 UP1681 VB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=50 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tail 60 uA, 50 fingers of w=1u l=4u (the tap preamps' tail finger): double a tap preamp tail so that one output carries a full cell
XEP1687 SP1682 PDB UP1682 VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ PD switch of the second tail, as XEP1685
XEP1688 UP1682 VB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=50 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ second tail, equal to XEP1686
XRL0P1 H0P L0P VSS rppd w=8u l=26u $ load of P0P, upper half: 855 ohm; 8 um wide, 416 um^2 per load to match to 0.2% (DR-7)
XRL0P3 VDDA H0P VSS rppd w=8u l=52u $ Doppler part of the load of P0P: 1.71 kohm, doubles the load when MODE=0
XSL0P H0P MODEB VDDA VDDA sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ shorts XRL0P3 in B-mode: about 40 ohm, 2% of the load
XRL0P2 L0P P0P VSS rppd w=8u l=26u $ load of P0P, lower half, equal to the upper
XRL0N1 H0N L0N VSS rppd w=8u l=26u $ load of P0N, upper half: 855 ohm; 8 um wide, 416 um^2 per load to match to 0.2% (DR-7)
XRL0N3 VDDA H0N VSS rppd w=8u l=52u $ Doppler part of the load of P0N: 1.71 kohm, doubles the load when MODE=0
XSL0N H0N MODEB VDDA VDDA sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ shorts XRL0N3 in B-mode: about 40 ohm, 2% of the load
XRL0N2 L0N P0N VSS rppd w=8u l=26u $ load of P0N, lower half, equal to the upper
XRL1P1 H1P L1P VSS rppd w=8u l=26u $ load of P1P, upper half: 855 ohm; 8 um wide, 416 um^2 per load to match to 0.2% (DR-7)
XRL1P3 VDDA H1P VSS rppd w=8u l=52u $ Doppler part of the load of P1P: 1.71 kohm, doubles the load when MODE=0
XSL1P H1P MODEB VDDA VDDA sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ shorts XRL1P3 in B-mode: about 40 ohm, 2% of the load
XRL1P2 L1P P1P VSS rppd w=8u l=26u $ load of P1P, lower half, equal to the upper
XRL1N1 H1N L1N VSS rppd w=8u l=26u $ load of P1N, upper half: 855 ohm; 8 um wide, 416 um^2 per load to match to 0.2% (DR-7)
XRL1N3 VDDA H1N VSS rppd w=8u l=52u $ Doppler part of the load of P1N: 1.71 kohm, doubles the load when MODE=0
XSL1N H1N MODEB VDDA VDDA sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ shorts XRL1N3 in B-mode: about 40 ohm, 2% of the load
XRL1N2 L1N P1N VSS rppd w=8u l=26u $ load of P1N, lower half, equal to the upper
XRL2P1 H2P L2P VSS rppd w=8u l=26u $ load of P2P, upper half: 855 ohm; 8 um wide, 416 um^2 per load to match to 0.2% (DR-7)
XRL2P3 VDDA H2P VSS rppd w=8u l=52u $ Doppler part of the load of P2P: 1.71 kohm, doubles the load when MODE=0
XSL2P H2P MODEB VDDA VDDA sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ shorts XRL2P3 in B-mode: about 40 ohm, 2% of the load
XRL2P2 L2P P2P VSS rppd w=8u l=26u $ load of P2P, lower half, equal to the upper
XRL2N1 H2N L2N VSS rppd w=8u l=26u $ load of P2N, upper half: 855 ohm; 8 um wide, 416 um^2 per load to match to 0.2% (DR-7)
XRL2N3 VDDA H2N VSS rppd w=8u l=52u $ Doppler part of the load of P2N: 1.71 kohm, doubles the load when MODE=0
XSL2N H2N MODEB VDDA VDDA sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ shorts XRL2N3 in B-mode: about 40 ohm, 2% of the load
XRL2N2 L2N P2N VSS rppd w=8u l=26u $ load of P2N, lower half, equal to the upper
XRL3P1 H3P L3P VSS rppd w=8u l=26u $ load of P3P, upper half: 855 ohm; 8 um wide, 416 um^2 per load to match to 0.2% (DR-7)
XRL3P3 VDDA H3P VSS rppd w=8u l=52u $ Doppler part of the load of P3P: 1.71 kohm, doubles the load when MODE=0
XSL3P H3P MODEB VDDA VDDA sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ shorts XRL3P3 in B-mode: about 40 ohm, 2% of the load
XRL3P2 L3P P3P VSS rppd w=8u l=26u $ load of P3P, lower half, equal to the upper
XRL3N1 H3N L3N VSS rppd w=8u l=26u $ load of P3N, upper half: 855 ohm; 8 um wide, 416 um^2 per load to match to 0.2% (DR-7)
XRL3N3 VDDA H3N VSS rppd w=8u l=52u $ Doppler part of the load of P3N: 1.71 kohm, doubles the load when MODE=0
XSL3N H3N MODEB VDDA VDDA sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ shorts XRL3N3 in B-mode: about 40 ohm, 2% of the load
XRL3N2 L3N P3N VSS rppd w=8u l=26u $ load of P3N, lower half, equal to the upper
XRL4P1 H4P L4P VSS rppd w=8u l=26u $ load of P4P, upper half: 855 ohm; 8 um wide, 416 um^2 per load to match to 0.2% (DR-7)
XRL4P3 VDDA H4P VSS rppd w=8u l=52u $ Doppler part of the load of P4P: 1.71 kohm, doubles the load when MODE=0
XSL4P H4P MODEB VDDA VDDA sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ shorts XRL4P3 in B-mode: about 40 ohm, 2% of the load
XRL4P2 L4P P4P VSS rppd w=8u l=26u $ load of P4P, lower half, equal to the upper
XRL4N1 H4N L4N VSS rppd w=8u l=26u $ load of P4N, upper half: 855 ohm; 8 um wide, 416 um^2 per load to match to 0.2% (DR-7)
XRL4N3 VDDA H4N VSS rppd w=8u l=52u $ Doppler part of the load of P4N: 1.71 kohm, doubles the load when MODE=0
XSL4N H4N MODEB VDDA VDDA sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ shorts XRL4N3 in B-mode: about 40 ohm, 2% of the load
XRL4N2 L4N P4N VSS rppd w=8u l=26u $ load of P4N, lower half, equal to the upper
XRL5P1 H5P L5P VSS rppd w=8u l=26u $ load of P5P, upper half: 855 ohm; 8 um wide, 416 um^2 per load to match to 0.2% (DR-7)
XRL5P3 VDDA H5P VSS rppd w=8u l=52u $ Doppler part of the load of P5P: 1.71 kohm, doubles the load when MODE=0
XSL5P H5P MODEB VDDA VDDA sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ shorts XRL5P3 in B-mode: about 40 ohm, 2% of the load
XRL5P2 L5P P5P VSS rppd w=8u l=26u $ load of P5P, lower half, equal to the upper
XRL5N1 H5N L5N VSS rppd w=8u l=26u $ load of P5N, upper half: 855 ohm; 8 um wide, 416 um^2 per load to match to 0.2% (DR-7)
XRL5N3 VDDA H5N VSS rppd w=8u l=52u $ Doppler part of the load of P5N: 1.71 kohm, doubles the load when MODE=0
XSL5N H5N MODEB VDDA VDDA sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ shorts XRL5N3 in B-mode: about 40 ohm, 2% of the load
XRL5N2 L5N P5N VSS rppd w=8u l=26u $ load of P5N, lower half, equal to the upper
XRL6P1 H6P L6P VSS rppd w=8u l=26u $ load of P6P, upper half: 855 ohm; 8 um wide, 416 um^2 per load to match to 0.2% (DR-7)
XRL6P3 VDDA H6P VSS rppd w=8u l=52u $ Doppler part of the load of P6P: 1.71 kohm, doubles the load when MODE=0
XSL6P H6P MODEB VDDA VDDA sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ shorts XRL6P3 in B-mode: about 40 ohm, 2% of the load
XRL6P2 L6P P6P VSS rppd w=8u l=26u $ load of P6P, lower half, equal to the upper
XRL6N1 H6N L6N VSS rppd w=8u l=26u $ load of P6N, upper half: 855 ohm; 8 um wide, 416 um^2 per load to match to 0.2% (DR-7)
XRL6N3 VDDA H6N VSS rppd w=8u l=52u $ Doppler part of the load of P6N: 1.71 kohm, doubles the load when MODE=0
XSL6N H6N MODEB VDDA VDDA sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ shorts XRL6N3 in B-mode: about 40 ohm, 2% of the load
XRL6N2 L6N P6N VSS rppd w=8u l=26u $ load of P6N, lower half, equal to the upper
XRL7P1 H7P L7P VSS rppd w=8u l=26u $ load of P7P, upper half: 855 ohm; 8 um wide, 416 um^2 per load to match to 0.2% (DR-7)
XRL7P3 VDDA H7P VSS rppd w=8u l=52u $ Doppler part of the load of P7P: 1.71 kohm, doubles the load when MODE=0
XSL7P H7P MODEB VDDA VDDA sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ shorts XRL7P3 in B-mode: about 40 ohm, 2% of the load
XRL7P2 L7P P7P VSS rppd w=8u l=26u $ load of P7P, lower half, equal to the upper
XRL7N1 H7N L7N VSS rppd w=8u l=26u $ load of P7N, upper half: 855 ohm; 8 um wide, 416 um^2 per load to match to 0.2% (DR-7)
XRL7N3 VDDA H7N VSS rppd w=8u l=52u $ Doppler part of the load of P7N: 1.71 kohm, doubles the load when MODE=0
XSL7N H7N MODEB VDDA VDDA sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ shorts XRL7N3 in B-mode: about 40 ohm, 2% of the load
XRL7N2 L7N P7N VSS rppd w=8u l=26u $ load of P7N, lower half, equal to the upper
XRR0P T2 R0P VSS rppd w=2u l=1u $ coarse reference R0P = tap 2 (x=-8), about 150 ohm: a short strap, no DC current
XRR0N T20 R0N VSS rppd w=2u l=1u $ coarse reference R0N = tap 20 (x=136), as R0P
XRR1P T4 R1P VSS rppd w=2u l=1u $ coarse reference R1P = tap 4 (x=8), about 150 ohm: a short strap, no DC current
XRR1N T18 R1N VSS rppd w=2u l=1u $ coarse reference R1N = tap 18 (x=120), as R1P
XRR2P T6 R2P VSS rppd w=2u l=1u $ coarse reference R2P = tap 6 (x=24), about 150 ohm: a short strap, no DC current
XRR2N T16 R2N VSS rppd w=2u l=1u $ coarse reference R2N = tap 16 (x=104), as R2P
XRR3P T8 R3P VSS rppd w=2u l=1u $ coarse reference R3P = tap 8 (x=40), about 150 ohm: a short strap, no DC current
XRR3N T14 R3N VSS rppd w=2u l=1u $ coarse reference R3N = tap 14 (x=88), as R3P
XRR4P T10 R4P VSS rppd w=2u l=1u $ coarse reference R4P = tap 10 (x=56), about 150 ohm: a short strap, no DC current
XRR4N T12 R4N VSS rppd w=2u l=1u $ coarse reference R4N = tap 12 (x=72), as R4P
XRR5P T12 R5P VSS rppd w=2u l=1u $ coarse reference R5P = tap 12 (x=72), about 150 ohm: a short strap, no DC current
XRR5N T10 R5N VSS rppd w=2u l=1u $ coarse reference R5N = tap 10 (x=56), as R5P
XRR6P T14 R6P VSS rppd w=2u l=1u $ coarse reference R6P = tap 14 (x=88), about 150 ohm: a short strap, no DC current
XRR6N T8 R6N VSS rppd w=2u l=1u $ coarse reference R6N = tap 8 (x=40), as R6P
XRR7P T16 R7P VSS rppd w=2u l=1u $ coarse reference R7P = tap 16 (x=104), about 150 ohm: a short strap, no DC current
XRR7N T6 R7N VSS rppd w=2u l=1u $ coarse reference R7N = tap 6 (x=24), as R7P
XRR8P T18 R8P VSS rppd w=2u l=1u $ coarse reference R8P = tap 18 (x=120), about 150 ohm: a short strap, no DC current
XRR8N T4 R8N VSS rppd w=2u l=1u $ coarse reference R8N = tap 4 (x=8), as R8P
XRR9P T20 R9P VSS rppd w=2u l=1u $ coarse reference R9P = tap 20 (x=136), about 150 ohm: a short strap, no DC current
XRR9N T2 R9N VSS rppd w=2u l=1u $ coarse reference R9N = tap 2 (x=-8), as R9P
.ends core
