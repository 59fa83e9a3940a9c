* preamp: two NMOS source-coupled pairs on separate tails (INP against RP, RN against INN), drains crossed, weak inversion, no degeneration
* The drains of the INP and RN devices go to OUTN, those of the RP and INN devices to OUTP, so that with
* loads to VDDA V(OUTP) - V(OUTN) rises with Vid - (RP - RN) and crosses zero at Vid = RP - RN whatever
* the input common mode. Each pair sees (Vid - r)/2 plus or minus the common-mode difference, so the
* crossing stays put when both tails carry the same current. Loads are in core.
* Each tail (30 uA at MODE=1, 15 uA at MODE=0) is cut by a minimum-length PD switch. The tails' mismatch
* sets the P sums' saturated levels and common modes (the largest share of the front end's mismatch), so
* a tail is 25 fingers of w=1u l=4u: the bias unit's width (the kit's narrow-width effect is strong: a
* w=2u l=4u finger carried 1.14-1.53 units' current against the 1.0 its W/L gives) at twice its length,
* which carries 0.57-0.68 of a unit's current over corners and modes (tt 0.60 / 0.63 at MODE=1 / 0; benches/blocks/tailunit.sp,
* doc/layout.md). 25 fingers give 29.3 uA at tt against 15 units' 29.1.
.subckt preamp INP INN RP RN OUTP OUTN VB PDB VSS
XM1 OUTN INP S1 VSS sg13_lv_nmos w=120u l=0.7u ng=8 as=27.3p ad=22.8p ps=153.6u pd=123u $ 84 um^2 for matching (42 um^2 gave 0.08 LSB of fine-crossing sigma); W/L 171 puts 15 uA at IC 0.1, weak inversion (DR-4); l=0.7u keeps the threshold low for the 0.55 V low pair
XM2 OUTP RP S1 VSS sg13_lv_nmos w=120u l=0.7u ng=8 as=27.3p ad=22.8p ps=153.6u pd=123u $ equal to XM1, its reference partner
XM3 OUTN RN S2 VSS sg13_lv_nmos w=120u l=0.7u ng=8 as=27.3p ad=22.8p ps=153.6u pd=123u $ equal to XM1: the second pair must have the same gain so the crossing ignores the common mode (DR-3)
XM4 OUTP INN S2 VSS sg13_lv_nmos w=120u l=0.7u ng=8 as=27.3p ad=22.8p ps=153.6u pd=123u $ equal to XM3, its input partner
XM5 S1 PDB T1 VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ PD switch, minimum length for low off-leakage (DR-6); 0.7 um drops 65 mV for the 0.55 V low pair at ss_cold and caps the tail drain near VDDA - Vgs for high pairs, which evens the tail currents along the ladder (2 um moved the end crossings 0.6 LSB)
XM6 T1 VB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=25 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tail 30 uA = 25 fingers of w=1u l=4u: the bias unit's width at twice its length, 0.60-0.64 of a unit's current a finger (0.57-0.68 over corners and modes), 3.3 times the area of 15 units: the tails were the largest share of zc_sigma (doc/layout.md); drawn in four rows of 7, 6, 6, 6
XM7 S2 PDB T2 VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ PD switch of the second tail, as XM5
XM8 T2 VB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=25 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ second tail, equal to XM6 so both pairs have the same gain; its rows alternate with XM6's (common centroid)
.ends preamp
