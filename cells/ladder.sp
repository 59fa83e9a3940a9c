* ladder: rppd resistor string of 22 equal segments from REFB to REFT, series power-down switches at both ends (PMOS at REFT, NMOS at REFB)
* T0 is the bottom tap (p = -24), T22 the top tap (p = 152); tap k sits at p = -24 + 8k, 8 positions (31.25 mV) apart.
* 22 x 990 ohm = 21.8 kohm at typical: 31.5 uA, 0.022 mW from the references. In power-down both switches open.
* Switch budget (DR-13): tap error <= 0.4 LSB = 1.5625 mV at the ends with 25 ohm source and 28.8 uA at ss_cold
* leaves about 29 ohm per end; the switches are about 19 ohm (NMOS) and 15 ohm (PMOS) at ss_cold.
.subckt ladder REFT REFB T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 PD PDB VDDA VSS
XMT T22 PD REFT VDDA sg13_lv_pmos w=160u l=0.13u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u $ REFT switch, 15 ohm at ss_cold (gate at 0 V, source at 1.144 V); n-well on VDDA, VDDA comes up before REFT (DR-14)
XMB T0 PDB REFB VSS sg13_lv_nmos w=160u l=0.2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u $ REFB switch sized at ss_cold, where Vgs is only 0.68 V: 19 ohm; l=0.2u has a lower threshold than 0.13u and gives the least resistance per area there
XR0 T0 T1 VSS rppd w=4u l=15u $ one of 22 equal segments, 990 ohm; 4 um wide for matching (DR-7)
XR1 T1 T2 VSS rppd w=4u l=15u $ one of 22 equal segments, 990 ohm; 4 um wide for matching (DR-7)
XR2 T2 T3 VSS rppd w=4u l=15u $ one of 22 equal segments, 990 ohm; 4 um wide for matching (DR-7)
XR3 T3 T4 VSS rppd w=4u l=15u $ one of 22 equal segments, 990 ohm; 4 um wide for matching (DR-7)
XR4 T4 T5 VSS rppd w=4u l=15u $ one of 22 equal segments, 990 ohm; 4 um wide for matching (DR-7)
XR5 T5 T6 VSS rppd w=4u l=15u $ one of 22 equal segments, 990 ohm; 4 um wide for matching (DR-7)
XR6 T6 T7 VSS rppd w=4u l=15u $ one of 22 equal segments, 990 ohm; 4 um wide for matching (DR-7)
XR7 T7 T8 VSS rppd w=4u l=15u $ one of 22 equal segments, 990 ohm; 4 um wide for matching (DR-7)
XR8 T8 T9 VSS rppd w=4u l=15u $ one of 22 equal segments, 990 ohm; 4 um wide for matching (DR-7)
XR9 T9 T10 VSS rppd w=4u l=15u $ one of 22 equal segments, 990 ohm; 4 um wide for matching (DR-7)
XR10 T10 T11 VSS rppd w=4u l=15u $ one of 22 equal segments, 990 ohm; 4 um wide for matching (DR-7)
XR11 T11 T12 VSS rppd w=4u l=15u $ one of 22 equal segments, 990 ohm; 4 um wide for matching (DR-7)
XR12 T12 T13 VSS rppd w=4u l=15u $ one of 22 equal segments, 990 ohm; 4 um wide for matching (DR-7)
XR13 T13 T14 VSS rppd w=4u l=15u $ one of 22 equal segments, 990 ohm; 4 um wide for matching (DR-7)
XR14 T14 T15 VSS rppd w=4u l=15u $ one of 22 equal segments, 990 ohm; 4 um wide for matching (DR-7)
XR15 T15 T16 VSS rppd w=4u l=15u $ one of 22 equal segments, 990 ohm; 4 um wide for matching (DR-7)
XR16 T16 T17 VSS rppd w=4u l=15u $ one of 22 equal segments, 990 ohm; 4 um wide for matching (DR-7)
XR17 T17 T18 VSS rppd w=4u l=15u $ one of 22 equal segments, 990 ohm; 4 um wide for matching (DR-7)
XR18 T18 T19 VSS rppd w=4u l=15u $ one of 22 equal segments, 990 ohm; 4 um wide for matching (DR-7)
XR19 T19 T20 VSS rppd w=4u l=15u $ one of 22 equal segments, 990 ohm; 4 um wide for matching (DR-7)
XR20 T20 T21 VSS rppd w=4u l=15u $ one of 22 equal segments, 990 ohm; 4 um wide for matching (DR-7)
XR21 T21 T22 VSS rppd w=4u l=15u $ one of 22 equal segments, 990 ohm; 4 um wide for matching (DR-7)
.ends ladder
