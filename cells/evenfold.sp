* evenfold: even-folding cell, a 4-input NMOS max quad on one tail with resistor-divider loads (EF1)
*
* The four gates AP, AN, BP, BN share one source node, which follows the highest gate, so the tail
* current goes to the pair whose differential input is larger in magnitude: in weak inversion the
* A side carries I*cosh(a/2nUT)/(cosh(a/2nUT)+cosh(b/2nUT)) for inputs a = AP-AN, b = BP-BN.
* The A drains go to OUTN and the B drains to OUTP, so V(OUTP)-V(OUTN) > 0 where |A| > |B| and the
* output crosses zero where |A| = |B|, whatever the sign of either input. Two inputs in quadrature
* (crossings a quarter period apart) give one output of half their period, crossing midway between
* a crossing of A and the next crossing of B: fold rate 2 from fold rate 1.
*
* Levels (tt, 1.2 V): inputs are P sums (+-0.2 V differential) with a common mode near VDDA-0.2 V and a higher node up to
* about VDDA-0.10 V. The common source then sits near 0.8 V, so the outputs must stay above about
* 0.9 V; the next stage's sources follow the highest output, so the outputs must stay low enough
* for its drains. Divider loads (R1 to VDDA, R2 to VSS) set a Thevenin level of 0.86*VDDA
* (1.03 V) behind about 3.2 kohm, so the outputs move within about 0.90..1.03 V.
* Tail: 20 bias units (40 uA at MODE=1, 20 uA at MODE=0).
.subckt evenfold AP AN BP BN OUTP OUTN VB PDB VDDA VSS
XMA1 OUTN AP S VSS sg13_lv_nmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ quad device; W/L=80 keeps 40 uA near weak inversion (0.5 uA a square) so the larger |input| takes most of the tail, L=0.5u for a low threshold
XMA2 OUTN AN S VSS sg13_lv_nmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ quad device, same as XMA1 so the cell is even in A
XMB1 OUTP BP S VSS sg13_lv_nmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ quad device, same as XMA1 so |A| and |B| are weighed alike
XMB2 OUTP BN S VSS sg13_lv_nmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ quad device, same as XMA1
XMSW S PDB T VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ power-down series switch, minimum length for low off-current; W makes its drop about 10 mV at 40 uA
XMT T VB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tail, 20 bias units of the unit geometry (w=1u l=2u, so no width effect): 40 uA at MODE=1
XR1P VDDA OUTP VSS rppd w=2u l=28u $ divider top, about 3.7 kohm: with R2 sets 1.03 V behind 3.2 kohm
XR2P OUTP VSS VSS rppd w=1u l=86u $ divider bottom, about 23 kohm: pulls the output level down to suit the next stage
XR1N VDDA OUTN VSS rppd w=2u l=28u $ as XR1P, matched pair
XR2N OUTN VSS VSS rppd w=1u l=86u $ as XR2P, matched pair
.ends evenfold
