* clkgen: NAND3 clock receiver gated by EN and PD; CLKF through a MODE-switched RC delay and a four-inverter
* driver; CLKC through an RC delay line (rppd into MIM) and a restoring driver
*
* Y1 = NAND(CLK, EN, NOT PD): with EN=0 or PD=1, Y1 sits high and CLKF = CLKC = 0 (latches held in
* reset, no clock edges inside the block).
* MODE=1 (40 MS/s): CLKF follows CLK by about 0.4 ns and CLKC about 0.6 ns after CLKF (0.45-0.8 ns over
* the corners): the coarse latches fire once the fine latches have decided, so the coarse latches'
* kickback on the ladder taps cannot move a fine decision. The coarse latches read the input through
* cdelay, whose delay matches the fine path's at MODE=1.
* MODE=0 (10 MS/s): capacitance switched onto CKD delays CLKF by about 4.4 ns more, so the coarse
* latches fire about 3.8 ns before the fine ones: with cdelay's delay this equals the fine path's longer
* delay in Doppler, so coarse and fine read one instant of the input without a longer RC on the coarse
* input and the loss of amplitude at the sine's peaks that it would bring (at 12 ns, 4.4 positions).
* The capacitance is part MIM and part the channel of a PMOS (gate on CX, channel and well on CKD), so that
* the delay follows the corners as the fine path's does: with MIM alone (res and cap corners together) it
* ran from 3.5 ns at ff_hot to 5.8 ns at ss_cold, with the PMOS alone (its threshold) from 9.7 to 8.9 ns,
* against a fine path needing about 3.6 to 5.1 ns (benches/blocks/skew.sp). A PMOS in accumulation with its
* gate on CKD tracked as well but stopped ngspice (timestep too small) at every falling CKD in the
* converter at MODE=0.
* Hazards: at MODE=0 the coarse latches' kickback on the ladder taps lands about 3.8 ns before the fine
* latches decide; cdelay's 1 pF keeps the input side off the fine path, and dc10 and the 10 MS/s sine show
* the tap side. At MODE=1 CX floats (XSX off) and follows CKD through XCX and XCY; CKD then sees only
* junctions in series, and XCY's well junction to the substrate (not in the device model: extraction).
* To retune: the CLKC delay at the side of XC1 (about 16 ps per fF at tt), the Doppler CLKF delay at the
* width of XCY (about 0.14 ns per 0.1 um at tt) with XCX for the corners' spread.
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
* CLKF: first taper stage, MODE-switched RC (CK to CKD), two restoring inverters, tapered driver
XC1P CK Y1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ first taper stage
XC1N CK Y1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ first taper stage
XRX CK CKD VSS rppd w=0.5u l=38u $ 76 squares, about 20 kohm, as XRD: the Doppler delay follows R and the oxide, as the fine path's does
XCX CKD CX cap_cmim w=8.4u l=8.4u $ about 104 fF of MIM: about 1.9 ns of the Doppler delay, following rppd and the MIM's corner
XCY CKD CX CKD CKD sg13_lv_pmos w=1.7u l=3u ng=1 m=4 as=0.578p ad=0.578p ps=4.08u pd=4.08u $ PMOS whose gate is CX, channel and well on CKD, 20 um^2: inverts once CKD passes |Vth|, about 2.4 ns of the Doppler delay, following the oxide and the threshold
XSX CX MB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ grounds CX (XCX's bottom plate, XCY's gate) at MODE=0: about 1 kohm, small beside XRX; off at MODE=1, where CKD sees only gates and junctions (about 0.1 ns)
XMP MB MODE VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ MODE inverter: MB high at MODE=0; MODE is static
XMN MB MODE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ MODE inverter pull-down
XDAP DA CKD VDDA VDDA sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ restoring inverter on the slow RC node: small to limit crowbar current
XDAN DA CKD VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ restoring inverter, threshold near VDDA/2
XDBP CKE DA VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ restores the polarity, drives the second stage
XDBN CKE DA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ restores the polarity
XC2P CKB CKE VDDA VDDA sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ second stage: drives the 27 um driver gate
XC2N CKB CKE VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ second stage
XC3P CLKF CKB VDDA VDDA sg13_lv_pmos w=18u l=0.13u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u $ CLKF driver: 350 fF (16 latches + wire), rise 100-200 ps
XC3N CLKF CKB VSS VSS sg13_lv_nmos w=8.5u l=0.13u ng=1 as=2.89p ad=2.89p ps=17.68u pd=17.68u $ CLKF driver pull-down, fall 100-200 ps
* CLKC: RC delay line and restoring driver
XFRP RI CK VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the RC line: about 1 kohm, small beside XRD so the delay follows R C
XFRN RI CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the RC line, same strength as XFRP
XRD RI RD VSS rppd w=0.5u l=38u $ 76 squares, about 20 kohm: with XC1 the delay of CLKC after CLKF
XC1 RD VSS cap_cmim w=4.6u l=4.6u $ about 31 fF: with the inverters about 0.6 ns after CLKF at tt, beyond the fine latches' decision (retune here)
XFAP FA RD VDDA VDDA sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ restoring inverter on the slow RC node: small to limit crowbar current
XFAN FA RD VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ restoring inverter, threshold near VDDA/2
XFBP FB FA VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ taper stage into the CLKC driver
XFBN FB FA VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ taper stage
XFCP CLKC FB VDDA VDDA sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ CLKC driver: 200 fF (10 latches + wire), rise 100-200 ps
XFCN CLKC FB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ CLKC driver pull-down, fall 100-200 ps
.ends clkgen
