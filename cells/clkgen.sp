* clkgen: NAND3 clock receiver gated by EN and PD, three-inverter CLKF driver, RC delay line (rppd into MIM) and restoring driver for CLKC
*
* Y1 = NAND(CLK, EN, NOT PD): with EN=0 or PD=1, Y1 sits high and CLKF = CLKC = 0 (latches held in
* reset, no clock edges inside the block). CLKF = three inversions of Y1: the fine latches fire first.
* CLKC = CK (CLK after the first taper stage) through XFR, the RC node RD, a restoring inverter and a
* two-stage driver, about 0.6 ns after CLKF (0.45-0.8 ns over the corners): the coarse latches fire once the fine latches have
* decided (0.4-0.7 ns at tt..ss_cold), so the coarse latches' kickback on the ladder taps and the
* inputs, which reaches the fine latches' inputs through the fine path, cannot move a fine decision.
* The coarse latches then sample the input later than the fine path does, by the fine path's delay
* plus this 0.6 ns (about 2 ns at tt, 4 positions at a full-scale 4.9 MHz input): the encoder's
* bit-sync takes coarse errors of -7 to +9 positions.
* MODE needs no delay switch in this order (the fine latches' decision time does not depend on the
* bias), so the MODE pin is not used inside.
* To retune the delay, change the side of XC1: at tt about 0.55 ns + 16 ps per fF on RD.
.subckt clkgen CLK EN PD MODE CLKF CLKC VDDA VSS
* power-down inverter
XPIP PDN PD VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ PD inverter: one gate load, minimum size for leakage
XPIN PDN PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ PD inverter pull-down, minimum size
* receiver: NAND3, CLK nearest the output so the clock edge sees the least internal charge
XGP1 Y1 CLK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull-up on CLK: Y1 rise in about 40 ps into the first taper stage
XGP2 Y1 EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ EN pull-up: static, minimum size
XGP3 Y1 PDN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ PD pull-up: static, minimum size
XGN1 Y1 CLK G1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three in series: 1.5u each matches the 1u pull-up
XGN2 G1 EN G2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ EN stack device, same width as the stack
XGN3 G2 PDN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ PD stack device, same width as the stack
* CLKF: tapered three-inverter driver (fan-out 3 to 6 a stage)
XC1P CK Y1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ first taper stage
XC1N CK Y1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ first taper stage
XC2P CKB CK VDDA VDDA sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ second stage: drives the 27 um driver gate
XC2N CKB CK VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ second stage
XC3P CLKF CKB VDDA VDDA sg13_lv_pmos w=18u l=0.13u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u $ CLKF driver: 350 fF (16 latches + wire), rise 100-200 ps
XC3N CLKF CKB VSS VSS sg13_lv_nmos w=8.5u l=0.13u ng=1 as=2.89p ad=2.89p ps=17.68u pd=17.68u $ CLKF driver pull-down, fall 100-200 ps
* CLKC: RC delay line and restoring driver
XFRP RI CK VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the RC line: about 1 kohm, small beside XRD so the delay follows R C
XFRN RI CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the RC line, same strength as XFRP
XRD RI RD VSS rppd w=0.5u l=38u $ 76 squares, about 20 kohm: with XC1 the delay of CLKC after CLKF
XC1 RD VSS cap_cmim w=3.5u l=3.5u $ about 18 fF: with the inverters about 0.6 ns after CLKF at tt, beyond the fine latches' decision (retune here)
XFAP FA RD VDDA VDDA sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ restoring inverter on the slow RC node: small to limit crowbar current
XFAN FA RD VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ restoring inverter, threshold near VDDA/2
XFBP FB FA VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ taper stage into the CLKC driver
XFBN FB FA VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ taper stage
XFCP CLKC FB VDDA VDDA sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ CLKC driver: 200 fF (10 latches + wire), rise 100-200 ps
XFCN CLKC FB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ CLKC driver pull-down, fall 100-200 ps
.ends clkgen
