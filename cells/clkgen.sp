* clkgen: NAND3 clock receiver gated by EN and PD, a two-inverter taper, and two equal output drivers, CLKF for the
* sixteen fine latches and CLKC for the ten coarse latches
* Y1 = NAND(CLK, EN, NOT PD): with EN=0 or PD=1, Y1 sits high and CLKF = CLKC = 0 (latches held in reset, no clock
* edges inside the block). CLKF and CLKC are three inversions of Y1 from one taper stage CKB, so both latch groups
* fire together: the coarse preamps (cells/cpre.sp) keep the coarse latches' kickback off the taps and the input,
* and the coarse delay line (cells/cdelay.sp) matches the fine path's delay alone. MODE is not used inside.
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
* taper and drivers
XC1P CK Y1 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ first taper stage: drives both second-stage gates (fan-out about 8)
XC1N CK Y1 VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ first taper stage
XC2P CKB CK VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ second stage: drives the two drivers' 44 um of gate
XC2N CKB CK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ second stage
XC3P CLKF CKB VDDA VDDA sg13_lv_pmos w=18u l=0.13u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u $ CLKF driver: 16 latches (11 fF each) and 100 fF of wire, rise 100-200 ps
XC3N CLKF CKB VSS VSS sg13_lv_nmos w=8.5u l=0.13u ng=1 as=2.89p ad=2.89p ps=17.68u pd=17.68u $ CLKF driver pull-down, fall 100-200 ps
XC4P CLKC CKB VDDA VDDA sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ CLKC driver: 10 latches and 80 fF of wire, two thirds of CLKF's load, so two thirds of its width: the edges coincide
XC4N CLKC CKB VSS VSS sg13_lv_nmos w=5.5u l=0.13u ng=1 as=1.87p ad=1.87p ps=12.68u pd=12.68u $ CLKC driver pull-down
.ends clkgen
