* ladder: rppd resistor string of 22 segments from REFB to REFT, series power-down switches at both ends (PMOS at REFT, NMOS at REFB)
* T0 is the bottom tap (p = -24), T22 the top tap (p = 152); tap k sits at p = -24 + 8k, 8 positions (31.25 mV) apart.
* 20 x 248 ohm and two end segments of 220 and 219 ohm = 5.40 kohm at typical: 126 uA, 0.087 mW from the references.
* In power-down both switches open.
* Hazards: each tap is the reference of two preamps whose tap-side devices kick it through their gate capacitance as the
* input passes, so the tap difference a preamp compares with follows the input by a share that grows with the tap's
* impedance: a delay that differs from preamp to preamp, the fine path's level-dependent delay (doc/front_end.md).
* The ladder's current crosses the references' source impedance and the end switches, 37-39 ohm at tt with the bench's
* 25 ohm (4.7 mV, 0.6 LSB). The end segments, 28 and 29 ohm shorter, take up three quarters of it: the taps in the range
* keep a gain error of -0.4%, which the crossings' best line takes, and T0 and T22 sit 1.2 mV further inside REFB and
* REFT than that gain puts them. End segments that took up the whole drop would bend the ends of the crossings' pattern
* instead (0.34 LSB peak about the best line at ff_hot, zcnom by hand).
* Another source impedance Rs moves the span by 2 x 126 uA x (Rs - 25 ohm), 0.037% an ohm.
* Switch budget (DR-13): the switches are about 19 ohm (NMOS) and 15 ohm (PMOS) at ss_cold.
.subckt ladder REFT REFB T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 PD PDB VDDA VSS
XMT T22 PD REFT VDDA sg13_lv_pmos w=160u l=0.13u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u $ REFT switch, 15 ohm at ss_cold (gate at 0 V, source at 1.144 V); n-well on VDDA, VDDA comes up before REFT (DR-14)
XMB T0 PDB REFB VSS sg13_lv_nmos w=160u l=0.2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u $ REFB switch sized at ss_cold, where Vgs is only 0.68 V: 19 ohm; l=0.2u has a lower threshold than 0.13u and gives the least resistance per area there
XR0 T0 T1 VSS rppd w=16u l=13.3u $ end segment, 220 ohm: 28 ohm shorter than the others, three quarters of the 37 ohm below T0 at tt (REFB's 25 ohm source and the REFB switch)
XR1 T1 T2 VSS rppd w=16u l=15u $ one of 22 segments, 248 ohm: the taps' impedance sets the kick's delay (doc/front_end.md: 0.11 LSB rms left on a 4.84 MHz sine at tt, 0.34 at four times the ohms; front end by hand, extracted core); 240 um^2, 0.10% rms a segment, so that the taps' mismatch stays a small share of zc_sigma
XR2 T2 T3 VSS rppd w=16u l=15u $ one of 22 segments, 248 ohm: the taps' impedance sets the kick's delay (doc/front_end.md: 0.11 LSB rms left on a 4.84 MHz sine at tt, 0.34 at four times the ohms; front end by hand, extracted core); 240 um^2, 0.10% rms a segment, so that the taps' mismatch stays a small share of zc_sigma
XR3 T3 T4 VSS rppd w=16u l=15u $ one of 22 segments, 248 ohm: the taps' impedance sets the kick's delay (doc/front_end.md: 0.11 LSB rms left on a 4.84 MHz sine at tt, 0.34 at four times the ohms; front end by hand, extracted core); 240 um^2, 0.10% rms a segment, so that the taps' mismatch stays a small share of zc_sigma
XR4 T4 T5 VSS rppd w=16u l=15u $ one of 22 segments, 248 ohm: the taps' impedance sets the kick's delay (doc/front_end.md: 0.11 LSB rms left on a 4.84 MHz sine at tt, 0.34 at four times the ohms; front end by hand, extracted core); 240 um^2, 0.10% rms a segment, so that the taps' mismatch stays a small share of zc_sigma
XR5 T5 T6 VSS rppd w=16u l=15u $ one of 22 segments, 248 ohm: the taps' impedance sets the kick's delay (doc/front_end.md: 0.11 LSB rms left on a 4.84 MHz sine at tt, 0.34 at four times the ohms; front end by hand, extracted core); 240 um^2, 0.10% rms a segment, so that the taps' mismatch stays a small share of zc_sigma
XR6 T6 T7 VSS rppd w=16u l=15u $ one of 22 segments, 248 ohm: the taps' impedance sets the kick's delay (doc/front_end.md: 0.11 LSB rms left on a 4.84 MHz sine at tt, 0.34 at four times the ohms; front end by hand, extracted core); 240 um^2, 0.10% rms a segment, so that the taps' mismatch stays a small share of zc_sigma
XR7 T7 T8 VSS rppd w=16u l=15u $ one of 22 segments, 248 ohm: the taps' impedance sets the kick's delay (doc/front_end.md: 0.11 LSB rms left on a 4.84 MHz sine at tt, 0.34 at four times the ohms; front end by hand, extracted core); 240 um^2, 0.10% rms a segment, so that the taps' mismatch stays a small share of zc_sigma
XR8 T8 T9 VSS rppd w=16u l=15u $ one of 22 segments, 248 ohm: the taps' impedance sets the kick's delay (doc/front_end.md: 0.11 LSB rms left on a 4.84 MHz sine at tt, 0.34 at four times the ohms; front end by hand, extracted core); 240 um^2, 0.10% rms a segment, so that the taps' mismatch stays a small share of zc_sigma
XR9 T9 T10 VSS rppd w=16u l=15u $ one of 22 segments, 248 ohm: the taps' impedance sets the kick's delay (doc/front_end.md: 0.11 LSB rms left on a 4.84 MHz sine at tt, 0.34 at four times the ohms; front end by hand, extracted core); 240 um^2, 0.10% rms a segment, so that the taps' mismatch stays a small share of zc_sigma
XR10 T10 T11 VSS rppd w=16u l=15u $ one of 22 segments, 248 ohm: the taps' impedance sets the kick's delay (doc/front_end.md: 0.11 LSB rms left on a 4.84 MHz sine at tt, 0.34 at four times the ohms; front end by hand, extracted core); 240 um^2, 0.10% rms a segment, so that the taps' mismatch stays a small share of zc_sigma
XR11 T11 T12 VSS rppd w=16u l=15u $ one of 22 segments, 248 ohm: the taps' impedance sets the kick's delay (doc/front_end.md: 0.11 LSB rms left on a 4.84 MHz sine at tt, 0.34 at four times the ohms; front end by hand, extracted core); 240 um^2, 0.10% rms a segment, so that the taps' mismatch stays a small share of zc_sigma
XR12 T12 T13 VSS rppd w=16u l=15u $ one of 22 segments, 248 ohm: the taps' impedance sets the kick's delay (doc/front_end.md: 0.11 LSB rms left on a 4.84 MHz sine at tt, 0.34 at four times the ohms; front end by hand, extracted core); 240 um^2, 0.10% rms a segment, so that the taps' mismatch stays a small share of zc_sigma
XR13 T13 T14 VSS rppd w=16u l=15u $ one of 22 segments, 248 ohm: the taps' impedance sets the kick's delay (doc/front_end.md: 0.11 LSB rms left on a 4.84 MHz sine at tt, 0.34 at four times the ohms; front end by hand, extracted core); 240 um^2, 0.10% rms a segment, so that the taps' mismatch stays a small share of zc_sigma
XR14 T14 T15 VSS rppd w=16u l=15u $ one of 22 segments, 248 ohm: the taps' impedance sets the kick's delay (doc/front_end.md: 0.11 LSB rms left on a 4.84 MHz sine at tt, 0.34 at four times the ohms; front end by hand, extracted core); 240 um^2, 0.10% rms a segment, so that the taps' mismatch stays a small share of zc_sigma
XR15 T15 T16 VSS rppd w=16u l=15u $ one of 22 segments, 248 ohm: the taps' impedance sets the kick's delay (doc/front_end.md: 0.11 LSB rms left on a 4.84 MHz sine at tt, 0.34 at four times the ohms; front end by hand, extracted core); 240 um^2, 0.10% rms a segment, so that the taps' mismatch stays a small share of zc_sigma
XR16 T16 T17 VSS rppd w=16u l=15u $ one of 22 segments, 248 ohm: the taps' impedance sets the kick's delay (doc/front_end.md: 0.11 LSB rms left on a 4.84 MHz sine at tt, 0.34 at four times the ohms; front end by hand, extracted core); 240 um^2, 0.10% rms a segment, so that the taps' mismatch stays a small share of zc_sigma
XR17 T17 T18 VSS rppd w=16u l=15u $ one of 22 segments, 248 ohm: the taps' impedance sets the kick's delay (doc/front_end.md: 0.11 LSB rms left on a 4.84 MHz sine at tt, 0.34 at four times the ohms; front end by hand, extracted core); 240 um^2, 0.10% rms a segment, so that the taps' mismatch stays a small share of zc_sigma
XR18 T18 T19 VSS rppd w=16u l=15u $ one of 22 segments, 248 ohm: the taps' impedance sets the kick's delay (doc/front_end.md: 0.11 LSB rms left on a 4.84 MHz sine at tt, 0.34 at four times the ohms; front end by hand, extracted core); 240 um^2, 0.10% rms a segment, so that the taps' mismatch stays a small share of zc_sigma
XR19 T19 T20 VSS rppd w=16u l=15u $ one of 22 segments, 248 ohm: the taps' impedance sets the kick's delay (doc/front_end.md: 0.11 LSB rms left on a 4.84 MHz sine at tt, 0.34 at four times the ohms; front end by hand, extracted core); 240 um^2, 0.10% rms a segment, so that the taps' mismatch stays a small share of zc_sigma
XR20 T20 T21 VSS rppd w=16u l=15u $ one of 22 segments, 248 ohm: the taps' impedance sets the kick's delay (doc/front_end.md: 0.11 LSB rms left on a 4.84 MHz sine at tt, 0.34 at four times the ohms; front end by hand, extracted core); 240 um^2, 0.10% rms a segment, so that the taps' mismatch stays a small share of zc_sigma
XR21 T21 T22 VSS rppd w=16u l=13.2u $ end segment, 219 ohm: 29 ohm shorter than the others, three quarters of the 39 ohm above T22 at tt (REFT's 25 ohm source and the REFT switch)
.ends ladder
