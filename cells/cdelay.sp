* cdelay: first-order all-pass lattice on the coarse input lines (rppd in the through arms, MIM in the cross arms),
* more cross capacitance switched in by a transmission gate at MODE=0
* (V(INPD) - V(INND)) / (V(INP) - V(INN)) = (1 - s R C) / (1 + s R (C + CL)) with CL the load of the ten coarse
* preamps' gates and wires: a delay of about R (2C + CL) at unit gain, so the coarse path takes the fine path's
* delay without the loss at the sine's peaks of an RC section (line and preamps keep 0.996 / 0.990 of a 4.9 MHz
* sine at MODE=1 / 0, tt, by hand; one RC section of the same delay keeps about 0.95 at MODE=0). The common mode
* passes through the rppd arms.
* Hazards: the delay follows rppd and the MIM, the fine path rppd and gate capacitance, so the two track only in
* part over the corners (make skew CORNER=all); at MODE=1 a second gate holds each Doppler capacitor's inner node on
* its own input (the capacitor shorted): left floating behind the open gate, the node drifted towards a rail and the
* line's delay grew from 4.7 to 5.6 ns at the top of the range, with a slow tail after it (the fit's run c, tt).
.subckt cdelay INP INN INPD INND MODE VDDA VSS
XRP INP INPD VSS rppd w=1u l=12u $ through arm, 12 squares (about 3.1 kohm): with XCN and the preamps' load the line's delay
XRN INN INND VSS rppd w=1u l=12u $ through arm, equal to XRP
XCP INP INND cap_cmim w=19.6u l=19.6u $ cross arm, about 0.58 pF: B-mode delay matched to the fine path's at tt (skew bench)
XCN INN INPD cap_cmim w=19.6u l=19.6u $ cross arm, equal to XCP
XCPD INP AP cap_cmim w=17.6u l=17.6u $ Doppler cross arm, about 0.47 pF: with the preamps' doubled pole, the fine path's MODE=0 delay
XCND INN AN cap_cmim w=17.6u l=17.6u $ Doppler cross arm, equal to XCPD
XTPN AP MB INND VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gate: NMOS half, on at MODE=0; a few hundred ohm, small beside XRP
XTPP AP MODE INND VDDA sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ gate: PMOS half, for inputs near the top
XTNN AN MB INPD VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ equal to XTPN
XTNP AN MODE INPD VDDA sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ equal to XTPP
XTQN AP MODE INP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holding gate, NMOS half: shorts XCPD at MODE=1; small, its off capacitance lands on AP
XTQP AP MB INP VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holding gate, PMOS half
XTRN AN MODE INN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal to XTQN, for XCND
XTRP AN MB INN VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ equal to XTQP
XIP MB MODE VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ MODE inverter: MB high at MODE=0; MODE is static
XIN MB MODE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ MODE inverter pull-down
.ends cdelay
