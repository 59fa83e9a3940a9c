* cdelay: first-order RC delay (rppd into a MIM capacitor) on each input line of the coarse latches, so
* that the coarse latches see the input as late as the fine path delivers it to the fine latches
*
* The fine path (core, P amplifiers, EF1, interpolator) delays a full-scale 4.9 MHz input by about 6.5 ns
* at MODE=1 at tt, and the coarse latches fire about 0.6 ns after the fine ones (clkgen). The line is sized
* from a steady-sine measurement (benches/blocks/skew.sp with scripts/skew.py, tt, schematic): with 22.9
* squares the coarse latches read the input 0.67 ns ahead of the fine ones at MODE=1 (0.09 at ss_cold,
* 1.07 at ff_hot), so 25 squares centre it. At MODE=0 the fine path is about 4.4 ns slower; clkgen then
* fires the coarse latches ahead of the fine ones by that much instead of a longer line here, whose loss of
* amplitude at the sine's peaks (about 1.1 positions at this delay, 4.4 at the Doppler one) would eat the
* encoder's window.
* Hazard: the capacitor must sit at the latches' inputs. A three-section line of the same delay with
* 0.25 pF there let the coarse latches' kickback move the coarse count at the top of the range (dc40 and
* dc10 at tt and ff_hot: code 95 for x = 127.5); 1 pF there gave no error. The delay follows rppd and the
* MIM, the fine path follows the rppd loads and the device capacitances, so the two track only in part
* over the corners.
.subckt cdelay INP INN INPD INND VSS
XRP INP INPD VSS rppd w=1u l=25u $ 25 squares, about 6.5 kohm: with XCP and the latch gates about 6.7 ns at tt
XCP INPD VSS cap_cmim w=26u l=26u $ about 1.0 pF at the latch inputs, where the kickback lands
XRN INN INND VSS rppd w=1u l=25u $ equal to XRP
XCN INND VSS cap_cmim w=26u l=26u $ equal to XCP
.ends cdelay
