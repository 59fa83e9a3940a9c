* cdelay: first-order RC delay (rppd into a MIM capacitor) on each input line of the coarse latches, a
* second capacitor switched in by MODE for Doppler: the coarse latches see the input as late as the fine
* path delivers it to the fine latches, so coarse and fine read one sample
*
* The fine path (core, P amplifiers, EF1, interpolator) delays a full-scale 4.9 MHz input by about 6 ns at
* MODE=1 and 10 ns at MODE=0 at tt (more at ss_cold, less at ff_hot), and the coarse latches fire about
* 0.6 ns after the fine ones (clkgen). The line is sized from a fit of the skew on a steady sine
* (benches/blocks/skew.sp with scripts/skew.py, tt, ss_cold, ff_hot, schematic) against the sine's slope and
* position: with 22.9 squares the coarse latches read 0.09-1.07 ns ahead at MODE=1 and 1.5-2.0 ns ahead at
* MODE=0, so 25 squares centre MODE=1. At MODE=0 the delay stays short of the fine path's (about 10.5 ns
* against about 11.2 at tt): a line long enough loses about 3.7 positions of a full-scale 4.9 MHz sine at
* its peaks (first order), and the switched capacitor is set where that loss and the delay's shortfall
* weigh about alike; the skew margin is missed there (signoff/pending, skew-margin).
* Hazard: the capacitor must sit at the latches' inputs. A three-section line of the same delay with
* 0.25 pF there let the coarse latches' kickback move the coarse count at the top of the range (dc40 and
* dc10 at tt and ff_hot: code 95 for x = 127.5); 1 pF there gave no error. The delay follows rppd and the
* MIM, the fine path follows the rppd loads and the device capacitances, so the two track only in part
* over the corners.
.subckt cdelay INP INN INPD INND MODE VDDA VSS
XRP INP INPD VSS rppd w=1u l=25u $ 25 squares, about 6.5 kohm: with XCP and the latch gates about 6.9 ns at tt
XCP INPD VSS cap_cmim w=26u l=26u $ about 1.0 pF at the latch inputs, where the kickback lands
XCPD INPD DP cap_cmim w=19.5u l=19.5u $ Doppler addition, about 0.57 pF: about 10.5 ns at MODE=0
XSP DP MB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ connects XCPD at MODE=0; about 1 kohm, small beside XRP
XRN INN INND VSS rppd w=1u l=25u $ equal to XRP
XCN INND VSS cap_cmim w=26u l=26u $ equal to XCP
XCND INND DN cap_cmim w=19.5u l=19.5u $ equal to XCPD
XSN DN MB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ equal to XSP
XIP MB MODE VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ MODE inverter: MB high at MODE=0; two small gates, MODE is static
XIN MB MODE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ MODE inverter pull-down
.ends cdelay
