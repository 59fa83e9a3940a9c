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
* Levels (tt, 1.2 V): the inputs are P sums of +-0.09 V differential about VDDA-0.15 V, so the common
* source sits near 0.78 V and the outputs must stay above about 0.88 V; the next stage's sources follow
* the highest output. Inputs that small steer only part of the tail (weak inversion, about 0.25 of
* it at the peak), so plain rppd loads of 5.2 kohm with 80 uA keep the outputs within about
* 0.94..1.01 V (0.86..0.95 at ss_cold, 1.02..1.07 at ff_hot) with +-0.07 V differential at the peaks.
* Tail: 40 bias units (80 uA at MODE=1, 40 uA at MODE=0).
.subckt evenfold AP AN BP BN OUTP OUTN VB PDB VDDA VSS
XMA1 OUTN AP S VSS sg13_lv_nmos w=60u l=0.5u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u $ quad device; W/L=120 keeps 80 uA near weak inversion (0.7 uA a square) for the most steering from small inputs; L=0.5u for a low threshold, L=0.5u for a low threshold
XMA2 OUTN AN S VSS sg13_lv_nmos w=60u l=0.5u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u $ quad device, same as XMA1 so the cell is even in A
XMB1 OUTP BP S VSS sg13_lv_nmos w=60u l=0.5u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u $ quad device, same as XMA1 so |A| and |B| are weighed alike
XMB2 OUTP BN S VSS sg13_lv_nmos w=60u l=0.5u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u $ quad device, same as XMA1
XMSW S PDB T VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ power-down series switch, minimum length for low off-current; W makes its drop about 20 mV at 80 uA
XMT T VB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tail, 40 bias units of the unit geometry (w=1u l=2u, so no width effect): 80 uA at MODE=1
XRP VDDA OUTP VSS rppd w=2u l=40u $ load, about 5.2 kohm: 40 uA at balance puts the output near 0.99 V, above the quad's sources and below the next stage's limit
XRN VDDA OUTN VSS rppd w=2u l=40u $ as XRP, matched pair; 2 um wide for matching
.ends evenfold
