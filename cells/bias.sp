* bias: NMOS diode of w=1u l=2u units on IBIAS (5 units at MODE=1, 10 at MODE=0), VB through an rppd; PD inverter makes PDB
*
* IBIAS carries 10 uA into the pin. XD1 (five units) is always in the diode: 2.0 uA a unit at MODE=1.
* XD6 (five more units) joins through XSM (drain-side switch, closed at MODE=0): 1.0 uA a unit. A tail of
* N uA elsewhere is N/2 units gated by VB, so every tail halves at MODE=0. The diode stays biased
* in power-down (the pin is fed from outside): VB needs no settling at wake. PDB = NOT PD drives the
* minimum-length series switches of all analog blocks (about 70 gates, several pF). MODEB = NOT MODE
* switches the core's Doppler loads and the interpolator's Doppler tails.
* The units are m copies: a mismatch of the diode scales every tail alike, which the rows tolerate.
.subckt bias IBIAS MODE PD PDB MODEB VB VDDA VSS
XD1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ five units of the VB convention: 10 uA gives 2.0 uA a unit at MODE=1 (one draw of mismatch scales every tail alike)
XD6 DX IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ five switched units: ten share 10 uA at MODE=0 (1.0 uA each)
XSM IBIAS MODEB DX VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drain-side MODE switch: 5 uA drops about 5 mV, units stay saturated
XIMP MODEB MODE VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ MODE inverter: MODEB drives this switch, the core's 16 load switches and the interpolator's 2 (about 0.6 pF; MODE is static)
XIMN MODEB MODE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ MODE inverter pull-down
XRB IBIAS VB VSS rppd w=1u l=10u $ 10 squares, about 2.6 kohm: separates the pin from the VB net, 1.3 ns with 0.5 pF of gates
XIPP PDB PD VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ PDB pull-up: 4 pF of switch gates charged within 20 ns at ss_cold; leaks about 10 nA at ff_hot
XIPN PDB PD VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ PDB pull-down: cuts the tails within 20 ns at ss_cold
.ends bias
