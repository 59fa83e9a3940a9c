* cdelay: three-section RC delay line (rppd into MIM capacitors) on each input line of the coarse latches,
* with a capacitor switched in at every node by MODE for Doppler: the coarse latches see the input as late
* as the fine path delivers it to the fine latches, so coarse and fine read one sample
*
* The fine path (core, P amplifiers, EF1, interpolator) delays a full-scale 4.9 MHz input by about 6-7 ns
* at MODE=1 and 10-12 ns at MODE=0 (more at ss_cold), and the coarse latches fire about 0.6 ns after the
* fine ones (clkgen); this line's delay matches the sum in each mode (benches/blocks/skew.sp measures what
* is left, in positions, on a steady sine at every corner). Three sections in place of one give the same
* delay with about a third of the loss of amplitude at 4.9 MHz, which the coarse latches would read as an
* error at the sine's peaks. Hazard: the delay follows rppd and the MIM, the fine path follows the rppd
* loads and the device capacitances, so the two track only in part over the corners.
* The capacitors also take the coarse latches' kickback, which reaches the INP and INN pins only through
* the line's resistance (not measured on its own; the dc and sine benches run with it).
.subckt cdelay INP INN INPD INND MODE VDDA VSS
XR1P INP AP VSS rppd w=1u l=9u $ first section: 9 squares, about 2.4 kohm
XC1P AP VSS cap_cmim w=18u l=18u $ about 0.48 pF
XR2P AP BP VSS rppd w=1u l=9u $ second section, equal to XR1P
XC2P BP VSS cap_cmim w=18u l=18u $ equal to XC1P
XR3P BP INPD VSS rppd w=1u l=9u $ third section, equal to XR1P
XC3P INPD VSS cap_cmim w=13u l=13u $ about 0.25 pF: with the ten latch gates about as much as XC1P
XD1P AP D1P cap_cmim w=13u l=13u $ Doppler addition at each node, about 0.25 pF, connected at MODE=0
XD2P BP D2P cap_cmim w=13u l=13u $ Doppler addition, equal to XD1P
XD3P INPD D3P cap_cmim w=13u l=13u $ Doppler addition, equal to XD1P
XS1P D1P MB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ connects XD1P at MODE=0; about 1 kohm, small beside the line
XS2P D2P MB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ equal to XS1P
XS3P D3P MB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ equal to XS1P
XR1N INN AN VSS rppd w=1u l=9u $ equal to XR1P
XC1N AN VSS cap_cmim w=18u l=18u $ equal to XC1P
XR2N AN BN VSS rppd w=1u l=9u $ equal to XR2P
XC2N BN VSS cap_cmim w=18u l=18u $ equal to XC2P
XR3N BN INND VSS rppd w=1u l=9u $ equal to XR3P
XC3N INND VSS cap_cmim w=13u l=13u $ equal to XC3P
XD1N AN D1N cap_cmim w=13u l=13u $ equal to XD1P
XD2N BN D2N cap_cmim w=13u l=13u $ equal to XD2P
XD3N INND D3N cap_cmim w=13u l=13u $ equal to XD3P
XS1N D1N MB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ equal to XS1P
XS2N D2N MB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ equal to XS1P
XS3N D3N MB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ equal to XS1P
XIP MB MODE VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ MODE inverter: MB high at MODE=0; six small gates, MODE is static
XIN MB MODE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ MODE inverter pull-down
.ends cdelay
