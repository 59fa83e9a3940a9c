* clkgen: NAND3 clock receiver gated by EN and PD; CLKF through a MODE-switched RC delay and a four-inverter
* driver; CLKC through an RC delay line (rppd into MIM) and a restoring driver
*
* Y1 = NAND(CLK, EN, NOT PD): with EN=0 or PD=1, Y1 sits high and CLKF = CLKC = 0 (latches held in
* reset, no clock edges inside the block).
* MODE=1 (40 MS/s): CLKF follows CLK by about 0.4 ns and CLKC about 0.6 ns after CLKF (0.45-0.8 ns over
* the corners): the coarse latches fire once the fine latches have decided, so the coarse latches'
* kickback on the ladder taps cannot move a fine decision. The coarse latches read the input through
* cdelay, whose delay matches the fine path's at MODE=1.
* MODE=0 (10 MS/s): a MIM capacitor switched onto CKD delays CLKF by about 4.3 ns more, so the coarse
* latches fire about 3.7 ns before the fine ones: with cdelay's delay this equals the fine path's longer
* delay in Doppler, so coarse and fine read one instant of the input without a longer RC on the coarse
* input and the loss of amplitude at the sine's peaks that it would bring (at 12 ns, 4.4 positions).
* The delay follows rppd and the MIM, res and cap corners together (3.5 ns at ff_hot, 5.6 ns at ss_cold),
* the fine path's the rppd loads and its devices' capacitance (it needs about 3.6 to 5.1 ns): at ss_cold
* the coarse latches read about 0.75 ns early (benches/blocks/skew.sp). MOS capacitors, which followed the
* fine path within 0.2 ns, stopped ngspice (timestep too small) on CKD's edges in the converter at
* MODE=0 (doc/failures.md).
* Hazard: at MODE=0 the coarse latches' kickback on the ladder taps lands about 3.7 ns before the fine
* latches decide. cdelay's 1 pF keeps the input side off the fine path; the tap side is what dc10 and the
* 10 MS/s sine see (a review run with the coarse latches clocked and held in reset: the fine outputs moved
* by at most 0.044 positions, tt; doc/design_review.rst R4-4).
* To retune: the CLKC delay at the side of XC1 (about 16 ps per fF at tt), the Doppler CLKF delay at the
* side of XCX (about 14 ps per fF at tt).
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
XRX CK CKD VSS rppd w=0.5u l=38u $ 76 squares, about 20 kohm, as XRD: the Doppler delay follows R C
XCX CKD CX cap_cmim w=12.8u l=12.8u $ about 240 fF: 0.69 R C about 4.3 ns more CLKF delay at MODE=0, set between ss_cold and ff_hot
XSX CX MB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ connects XCX at MODE=0: about 1 kohm, small beside XRX; off at MODE=1, where CKD sees only gates and junctions (about 0.1 ns)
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
