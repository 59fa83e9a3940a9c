* evenfold: even-folding cell, a 4-input NMOS max quad on one tail with resistor-divider loads (EF1)
*
* The four gates AP, AN, BP, BN share one source node, which follows the highest gate, so the tail
* current goes to the pair whose differential input is larger in magnitude: in weak inversion the
* A side carries I*cosh(a/2nUT)/(cosh(a/2nUT)+cosh(b/2nUT)) for inputs a = AP-AN, b = BP-BN.
* The A drains go to OUTN and the B drains to OUTP, so V(OUTP)-V(OUTN) > 0 where |A| > |B| and the
* output crosses zero where |A| = |B|, whatever the sign of either input. Two inputs in quadrature
* (crossings a quarter period apart) give one output of half their period, crossing midway between
* a crossing of A and the next crossing of B: fold rate 2 from fold rate 1. The even-folding cell
* follows "Design of a 1.8 V 12-bit 10 MSPS Folding/Interpolation CMOS Analog-to-Digital Converter",
* section II.3 (even folding circuit), as a weak-inversion max quad.
*
* Levels (front end DC sweep, schematic, MODE=1): the inputs are the P amplifiers' outputs, +-0.30 V at the peaks
* between 0.86 and 1.17 V at tt (0.79..1.12 at ss_cold, 0.95..1.21 at ff_hot), so the quad steers its tail
* wholly to the side whose larger gate wins; the common source follows at 0.78-0.81 V (0.67-0.72 ss_cold,
* 0.89-0.91 ff_hot). The outputs span 0.83-1.14 V (+-0.31 V differential) at tt, 0.71-1.10 V at ss_cold and
* 0.96-1.16 V at ff_hot; at MODE=0 0.83-1.13, 0.71-1.08 and 0.96-1.18 V, the common source 0.81-0.87 V at tt.
* Hazard: at the peaks of G the winning device's drain comes within a few mV of the common source (triode); the
* crossings, where the sides share the tail, keep about 0.18 V.
* Tail: 156 uA at MODE=1; at MODE=0 its MODE=1 part (XMT2) is switched out and the bias halves the rest,
* 39 uA, while a second rppd of three times the load in series quadruples each load (Doppler power).
* Hazard: the tail's current sets G's levels, to which the interpolator's crossings are sensitive, so the part
* that is the whole tail at MODE=0 is drawn of long fingers for area (zc at MODE=0, doc/mismatch_budget.md).
.subckt evenfold AP AN BP BN OUTP OUTN VB PDB MODEB VDDA VSS
XMA1 OUTN AP S VSS sg13_lv_nmos w=60u l=0.5u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u $ quad device; W/L=120 keeps 80 uA near weak inversion (0.7 uA a square) for the most steering from small inputs; L=0.5u for a low threshold
XMA2 OUTN AN S VSS sg13_lv_nmos w=60u l=0.5u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u $ quad device, same as XMA1 so the cell is even in A
XMB1 OUTP BP S VSS sg13_lv_nmos w=60u l=0.5u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u $ quad device, same as XMA1 so |A| and |B| are weighed alike
XMB2 OUTP BN S VSS sg13_lv_nmos w=60u l=0.5u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u $ quad device, same as XMA1
XMSW S PDB T VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ power-down series switch, minimum length for low off-current; W makes its drop about 20 mV at 80 uA
XMT T VB VSS VSS sg13_lv_nmos w=1u l=6u ng=1 m=85 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tail, the part on in both modes: 85 fingers of w=1u l=6u, each 0.47 of a bias unit's current at MODE=0 (0.40-0.53 over corners and modes, benches/blocks/tailunit.sp): 39.3 uA at MODE=0, 72.4 uA at MODE=1 (tt); long fingers for 510 um^2, since at MODE=0 it is the whole tail and G's level follows its current (1% moves the fine crossings 0.09 LSB rms)
XMT2 T2 VB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=43 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tail, the part on at MODE=1 only: 43 bias units, 83.5 uA; XMT's fingers carry 0.44 of a unit each at MODE=1 (37 units' current), so the tail is 80 units, 156 uA at MODE=1 (tt)
XMM T MB T2 VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ connects XMT2 at MODE=1 only: at MODE=0 the tail is XMT alone at the halved bias, a quarter of B-mode
XIP MB MODEB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ MODE again from MODEB for XMM, one small gate
XIN MB MODEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ inverter pull-down
XRP HP OUTP VSS rppd w=2u l=20u $ load, about 2.6 kohm: 80 uA at balance puts the output near VDDA - 0.21 V, above the quad's sources and below the next stage's limit; half the former 5.2 kohm at twice the current, since the interpolator's 105-unit devices load G (1.4 ns of the fine path)
XRN HN OUTN VSS rppd w=2u l=20u $ as XRP, matched pair; 2 um wide for matching
XRDP VDDA HP VSS rppd w=2u l=60u $ Doppler part of the OUTP load, three times XRP: quadruples the load at MODE=0, when the tail is a quarter, so G keeps its levels and swing
XRDN VDDA HN VSS rppd w=2u l=60u $ Doppler part of the OUTN load, equal to XRDP
XSP HP MODEB VDDA VDDA sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ shorts XRDP in B-mode: about 50 ohm, 2% of the load
XSN HN MODEB VDDA VDDA sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ shorts XRDN in B-mode, equal to XSP
.ends evenfold
