* clkgen: NAND3 clock receiver gated by EN and PD, three-inverter CLKC driver, RC delay line (rppd into MIM, second MIM switched in by MODE) for CLKF
*
* Y1 = NAND(CLK, EN, NOT PD): with EN=0 or PD=1, Y1 sits high and CLKC = CLKF = 0 (latches held in
* reset, no clock edges inside the block). CLKC = three inversions of Y1. CLKF = CK (CLK after the
* first taper stage) through XFR, the RC node RD, a restoring inverter and a two-stage driver.
* Delay CLKF - CLKC:
*   MODE=1: set by XRD (length) and XC1 (area)   -> 1.5 ns at tt
*   MODE=0: XC2 joins RD through XSC at its ground plate (the switch sits at 0 V, so both edges see
*           the same capacitance)                 -> 3.0 ns at tt
* To retune, change the side of XC1 (MODE=1 delay) and of XC2 (extra MODE=0 delay): at tt the delay
* is about 0.55 ns + 16 ps per fF on RD (MIM 1.5 fF/um2), so 1 um more on the 6.2 um side of XC1
* adds about 0.3 ns. R and C follow the rppd and MIM corners, as do the fine path's resistor loads
* and wire capacitance.
.subckt clkgen CLK EN PD MODE CLKF CLKC VDDA VSS
* power-down and mode inverters
XPIP PDN PD VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ PD inverter: one gate load, minimum size for leakage
XPIN PDN PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ PD inverter pull-down, minimum size
XMIP MODEB MODE VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ MODE inverter: drives XSC only, minimum size
XMIN MODEB MODE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ MODE inverter pull-down, minimum size
* receiver: NAND3, CLK nearest the output so the clock edge sees the least internal charge
XGP1 Y1 CLK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull-up on CLK: Y1 rise in about 40 ps into the first taper stage
XGP2 Y1 EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ EN pull-up: static, minimum size
XGP3 Y1 PDN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ PD pull-up: static, minimum size
XGN1 Y1 CLK G1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three in series: 1.5u each matches the 1u pull-up
XGN2 G1 EN G2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ EN stack device, same width as the stack
XGN3 G2 PDN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ PD stack device, same width as the stack
* CLKC: tapered three-inverter driver (fan-out 3 to 6 a stage)
XC1P CK Y1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ first taper stage
XC1N CK Y1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ first taper stage
XC2P CKB CK VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ second stage: drives the 18 um driver gate
XC2N CKB CK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ second stage
XC3P CLKC CKB VDDA VDDA sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ CLKC driver: 220 fF (10 latches + wire), rise 100-200 ps
XC3N CLKC CKB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ CLKC driver pull-down, fall 100-200 ps
* CLKF: RC delay line and restoring driver
XFRP RI CK VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the RC line: about 1 kohm, small beside XRD so the delay follows R C
XFRN RI CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the RC line, same strength as XFRP
XRD RI RD VSS rppd w=0.5u l=38u $ 76 squares, about 20 kohm: with XC1 the MODE=1 delay
XC1 RD VSS cap_cmim w=6.2u l=6.2u $ 59 fF: 0.69 x 20 kohm x C1 plus the inverters gives 1.5 ns at MODE=1 (retune here)
XC2 RD CS cap_cmim w=7.8u l=7.8u $ 92 fF: added at MODE=0 for 3.0 ns (retune here)
XSC CS MODEB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ ground-plate switch: 0.3 kohm, small beside 20 kohm; open at MODE=1
XFAP FA RD VDDA VDDA sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ restoring inverter on the slow RC node: small to limit crowbar current
XFAN FA RD VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ restoring inverter, threshold near VDDA/2
XFBP FB FA VDDA VDDA sg13_lv_pmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u $ taper stage into the CLKF driver
XFBN FB FA VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ taper stage
XFCP CLKF FB VDDA VDDA sg13_lv_pmos w=18u l=0.13u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u $ CLKF driver: 290 fF (16 latches + wire), rise 100-200 ps
XFCN CLKF FB VSS VSS sg13_lv_nmos w=8.5u l=0.13u ng=1 as=2.89p ad=2.89p ps=17.68u pd=17.68u $ CLKF driver pull-down, fall 100-200 ps
.ends clkgen
