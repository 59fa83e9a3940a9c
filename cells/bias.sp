* bias: IBIAS diode of w=1u l=2u units under a cascode device, mirrored (NMOS leg, PMOS mirror x12) into a large VB diode of the same units; PD cuts the mirror, keeps the IBIAS diode and holds VB on it
*
* IBIAS carries 10 uA into the pin. The reference diode XD1 (five units, ten with XD6 at MODE=0) sets X
* at 2.0 uA a unit at MODE=1 and 1.0 uA at MODE=0. VB is not X: it is the gate of a VB diode of 47 units
* (71 at MODE=0) fed 96 uA (72 uA) by a PMOS mirror of a leg that copies X, so the tails see the same
* density through a 10x lower impedance (7x at MODE=0). A tail of N uA elsewhere is N/2 units gated by VB.
* Wake (PD falls): VB is disturbed at every wake. In power-down every tail's series switch is open and its
* drain falls to 0 V; at the release the drains jump up and the tails' gates (about 20 pF for 1400 units,
* 35 pF for 2500) push 51-72 mV onto VB within the PDB edge, which the VB diode takes back. The tail currents
* are within 2% of their final values 180-214 ns after the release with 1400 units and 293-351 ns with 2500
* units, VB within 106-242 ns (tt, ss_cold, ff_hot, both modes; benches/blocks/bias.sp, schematic). The former
* bias (the 5-unit diode alone, VB behind 2.6 kohm of rppd) took 0.70-1.65 us in the same bench.
* Wake with the IBIAS source off in power-down: VB starts at 0 V and the pin's 2 pF must charge first (about
* 150 ns); the mirror then charges VB's gates. The MODE=0 feed of 72 uA is sized for that: at ss_cold the
* sample taken 300 ns after the release reads within 1 LSB (wake10off, extracted core).
* Power-down: XH holds VB on X, so VB starts within 4 mV of its final value; the mirror is cut at both ends
* (XNS, XPS) and the VB diode at its drain (XDS). VDDA draws only leakage then (21 nA at ff_hot).
* Power from VDDA: 116 uW at MODE=1, 89 uW at MODE=0 (tt); the pin adds 10 uA at its own voltage.
* Hazards: the pin sits at X plus the cascode's Vgs, 0.62 V at tt (0.47 V ff_hot, 0.75 V ss_cold), so a
* source's own shunt takes a larger share of IBIAS (the bench's 1 Mohm: 0.6 uA); the VB diode has 47 units
* where the mirror ratio gives 48 (71 where it gives 72), to make that up: a unit carries 1.84-2.02 uA at
* MODE=1 and 0.95-1.06 uA at MODE=0 over the corners. A MODE change in standby moves VB by about 50 mV; from
* MODE=0 to 1 the preamp tails of the 2500-unit load settle within 2% in 319-374 ns, as after a wake.
* PDB = NOT PD drives the minimum-length series switches of all analog blocks (about 70 gates, several
* pF). MODEB = NOT MODE switches the core's Doppler loads and the interpolator's Doppler tails.
* The units are m copies: a mismatch of the VB diode or the mirror scales every tail alike, which the rows tolerate.
.subckt bias IBIAS MODE PD PDB MODEB VB VDDA VSS
XT IBIAS IBIAS X VSS sg13_lv_nmos w=20u l=0.25u ng=1 m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ cascode reference, wide for a low Vgs (weak inversion): the pin sits one Vgs above X, which biases XNC
XD1 X X VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reference diode, five units of the VB convention: 10 uA gives 2.0 uA a unit at MODE=1; stays biased in power-down (the pin is fed from outside)
XD6 DX X VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ five switched units: ten share 10 uA at MODE=0 (1.0 uA each)
XSM X MODEB DX VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drain-side MODE switch: 5 uA drops about 5 mV, units stay saturated
XNR NR X VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror leg, four units: 8 uA at MODE=1, 4 uA at MODE=0
XNR2 NR2 X VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two more leg units at MODE=0: 6 uA, so the Doppler VB diode gets 72 uA, which recharges VB's gates from 0 V within the wake with the source off (wake10off)
XNM2 NR MODEB NR2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ MODE switch of the two units, on the cascode's side of the leg
XNC NC IBIAS NR VSS sg13_lv_nmos w=20u l=0.25u ng=1 m=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ leg cascode, 4/5 of XT: holds the leg's drains within 15 mV of X; without it they sat at 0.45-0.75 V and the leg copied 5-18% high (DIBL)
XNS PG PDB NC VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PD switch of the leg, minimum length; 8 uA drops a few mV
XPD PG PG VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PMOS mirror diode; l=1u for a mirror ratio that holds with 0.1-0.25 V between the output's and its own Vsd
XPO PO PG VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 m=12 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror output, 12 copies of XPD: 96 uA at MODE=1, 72 uA at MODE=0 into the VB diode; sized by the power budget, since its current sets gm of VB
XPU PG PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the PMOS gates at VDDA in power-down: the mirror off, its output leaking only the off-current
XPS VB PD PO VDDA sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ PD switch of the mirror output, minimum length; its 0.26 V drop at 96 uA leaves XPO saturated at ss_cold
XDB DB VB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=47 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ VB diode, 47 units of the VB convention at 96 uA: about 10x the reference's gm; 47 (not 48) makes up the pin's shunt loss
XDB2 DB2 VB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=24 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Doppler units of the VB diode: 71 units share 72 uA at MODE=0
XDM2 DB MODEB DB2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drain-side MODE switch of XDB2
XDS VB PDB DB VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ PD switch of the VB diode: in power-down it must not share the reference's 10 uA
XH X PD VB VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ power-down hold: VB rests on X (the same density), so it wakes from its final value; opens as PD falls
XIMP MODEB MODE VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ MODE inverter: MODEB drives the bias's three MODE switches, the core's 16 load switches and the interpolator's 2 (about 0.6 pF; MODE is static)
XIMN MODEB MODE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ MODE inverter pull-down
XIPP PDB PD VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ PDB pull-up: 4 pF of switch gates charged to 95% in 6.2 ns at ss_cold; leaks about 10 nA at ff_hot
XIPN PDB PD VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ PDB pull-down: cuts the tails within a few ns (PDB at half VDDA 2.0 ns after PD at ss_cold)
.ends bias
