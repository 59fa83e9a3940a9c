* cpre: coarse preamp, two NMOS source-coupled pairs on separate tails (INP against RP, RN against INN), drains
* crossed as in the core's preamp, rppd loads into the coarse latch's gates, a second rppd in each load for Doppler
* V(OUTP) - V(OUTN) rises with Vid - (RP - RN) and crosses zero where Vid = RP - RN, whatever the common modes.
* Hazards: the pairs' offsets add, so the input-referred offset is sqrt(2) times one pair's; the RP device of the
* top references (RP up to 1.08 V) leaves triode only near its own crossing, so the decision far from it is right
* but the output there is not linear. Loads and tails switch with MODEB as the P loads do, so the gain, the levels
* and the pole's place relative to the fine path hold in both modes.
.subckt cpre INP INN RP RN OUTP OUTN VB PDB MODEB VDDA VSS
XM1 OUTN INP S1 VSS sg13_lv_nmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 3.6 um^2: about 2 mV threshold sigma a pair by hand, sqrt(2) of it for the two pairs; W/L 10 at 4 uA, near weak inversion, for the gain
XM2 OUTP RP S1 VSS sg13_lv_nmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matched to XM1, its reference partner
XM3 OUTN RN S2 VSS sg13_lv_nmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ equal to XM1: the second pair gains alike, so the crossing ignores the common modes
XM4 OUTP INN S2 VSS sg13_lv_nmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matched to XM3, its input partner
XM5 S1 PDB T1 VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ PD switch, minimum length for low off-current, as in the core's preamp
XM6 T1 VB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tail: 4 bias units, 8 uA at MODE=1 (4 at MODE=0); ten preamps 0.19 / 0.10 mW (tt), inside the 0.3 / 0.12 mW budget
XM7 S2 PDB T2 VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ PD switch of the second tail, as XM5
XM8 T2 VB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ second tail, equal to XM6 so both pairs gain alike
XRP HP OUTP VSS rppd w=1u l=116u $ 116 squares, about 30 kohm: gain 2.2 (2.5 at MODE=0), 0.24 V drop at balance; with the latch's 19 fF and 20 fF of wire a 1.7 ns pole (3.2 ns at MODE=0)
XRN HN OUTN VSS rppd w=1u l=116u $ load of OUTN, equal to XRP
XRDP VDDA HP VSS rppd w=1u l=116u $ Doppler half of the OUTP load: doubles it at MODE=0, when the tail halves
XRDN VDDA HN VSS rppd w=1u l=116u $ Doppler half of the OUTN load, equal to XRDP
XSP HP MODEB VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ shorts XRDP in B-mode: about 1 kohm, 3% of the load
XSN HN MODEB VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ shorts XRDN in B-mode, equal to XSP
.ends cpre
