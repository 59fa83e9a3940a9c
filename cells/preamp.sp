* preamp: two NMOS source-coupled pairs on separate tails (INP against RP, RN against INN), drains crossed, weak inversion, no degeneration
* The drains of the INP and RN devices go to OUTN, those of the RP and INN devices to OUTP, so that with
* loads to VDDA V(OUTP) - V(OUTN) rises with Vid - (RP - RN) and crosses zero at Vid = RP - RN whatever
* the input common mode. Each pair sees (Vid - r)/2 plus or minus the common-mode difference, so the
* crossing stays put when both tails carry the same current. Loads are in core.
* Each tail is 14.5 bias units (29 uA at MODE=1, 14.5 uA at MODE=0) cut by a minimum-length PD switch.
.subckt preamp INP INN RP RN OUTP OUTN VB PDB VSS
XM1 OUTN INP S1 VSS sg13_lv_nmos w=60u l=0.7u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u $ 42 um^2 for matching (DR-7); W/L 86 puts 14.5 uA at IC 0.2 (DR-4); l=0.7u keeps the threshold low for the 0.55 V low pair
XM2 OUTP RP S1 VSS sg13_lv_nmos w=60u l=0.7u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u $ equal to XM1, its reference partner
XM3 OUTN RN S2 VSS sg13_lv_nmos w=60u l=0.7u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u $ equal to XM1: the second pair must have the same gain so the crossing ignores the common mode (DR-3)
XM4 OUTP INN S2 VSS sg13_lv_nmos w=60u l=0.7u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u $ equal to XM3, its input partner
XM5 S1 PDB T1 VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ PD switch, minimum length for low off-leakage (DR-6); 0.7 um drops 65 mV for the 0.55 V low pair at ss_cold and caps the tail drain near VDDA - Vgs for high pairs, which evens the tail currents along the ladder
XM6 T1 VB VSS VSS sg13_lv_nmos w=14.5u l=2u ng=15 as=2.9p ad=2.9p ps=21.47u pd=21.47u $ tail 29 uA = 14.5 units of the 1u/2u bias device, in 1 um fingers so the narrow-width threshold matches the unit
XM7 S2 PDB T2 VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ PD switch of the second tail, as XM5
XM8 T2 VB VSS VSS sg13_lv_nmos w=14.5u l=2u ng=15 as=2.9p ad=2.9p ps=21.47u pd=21.47u $ second tail, equal to XM6 so both pairs have the same gain
.ends preamp
