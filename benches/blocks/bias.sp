* bias bench: wake settling of VB and the tail currents with the real tail array (1400 and 2500 units), both modes; unit currents, power, PDB timing, power-down current
* Two copies of the bias cell, each with its own IBIAS source and VDDA source (the loads run from VDDL):
* copy 1 drives 1400 tail units (about 20 pF, 6700 um^2 of tail gate), copy 2 drives 2500 (about 35 pF, 12000 um^2).
* The front end's tails have 9700 um^2 of gate on VB (summed over the cells/ netlists, core schematic), 1700 of it
* the EF1 tails' MODE=0 part of long fingers (cells/evenfold.sp XMT, 85 of w=1u l=6u for 40 units' current):
* between the two copies.
* Each load is the tail array as the cells build it, lumped by kind (equal cells in parallel share their nodes):
*   kind A, preamp tails (60%): 14.5 units' current, drawn as fingers of w=1u l=4u (5/3 finger a unit, the drawn
*   core's tails), behind a 0.7 um minimum-length PD switch, whose drain is the common
*   source of a pair of w=60u l=0.7u devices gated at the 0.8 V input common mode;
*   kind B, even-folding and interpolator tails (40%): 40 units behind an 8 um switch, whose drain is the
*   common source of four w=60u l=0.5u quad devices gated at the P levels, VDDA - 0.2 V.
* Every unit kicks VB at the release (in B-mode the real array has 200 Doppler units whose drains stay at
* 0 V): a little more disturbance than the converter's.
* Sequence: PD=1 MODE=1 (power-down current); PD falls at 1.0 us (wake at MODE=1); PD rises at 3.6 us;
* MODE falls at 4.0 us (power-down current at MODE=0); PD falls at 5.0 us (wake at MODE=0); MODE rises
* at 7.5 us in standby (mode change, DR-11); end at 9.5 us.
* A settling time is the last moment, after the event, at which the signal is more than 2% from its final
* value (its mean over the last 0.25 us before the next event), so it includes the switch-on from zero;
* resolution 0.5 ns (the largest time step).
.include $ROOT/cells/bias.sp

.subckt tails VB PDB CM PL VDDL VSS ma=840 ga=58 mb=560 gb=14
* kind A: ma units in ga cells of 14.5 units
VMA TSA VSS 0
XTA DA VB TSA VSS sg13_lv_nmos w=1u l=4u ng=1 m={ma*5/3} as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA SA PDB DA VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m={ga} as=0.238p ad=0.238p ps=2.08u pd=2.08u
XFA VDDL CM SA VSS sg13_lv_nmos w=60u l=0.7u ng=4 m={2*ga} as=15.9p ad=11.4p ps=92.12u pd=61.52u
* kind B: mb units in gb cells of 40 units
VMB TSB VSS 0
XTB DB VB TSB VSS sg13_lv_nmos w=1u l=2u ng=1 m={mb} as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB SB PDB DB VSS sg13_lv_nmos w=8u l=0.13u ng=1 m={gb} as=2.72p ad=2.72p ps=16.68u pd=16.68u
XFB VDDL PL SB VSS sg13_lv_nmos w=60u l=0.5u ng=1 m={4*gb} as=20.4p ad=20.4p ps=120.68u pd=120.68u
.ends tails

VDDL vddl 0 {vdd}
* MODE and PD pins: 0..VDDD behind 50 ohm, 100 ps edges
VMODE mode_s 0 PWL(0 {vddd} 4.0u {vddd} 4.0001u 0 7.5u 0 7.5001u {vddd})
RMODE mode_s mode 50
VPD pd_s 0 PWL(0 {vddd} 1.0u {vddd} 1.0001u 0 3.6u 0 3.6001u {vddd} 5.0u {vddd} 5.0001u 0)
RPD pd_s pd 50
* gates of the pairs above the tails: the input common mode behind 50 ohm; the P levels behind 1 kohm
VCM cm_s 0 0.8
RCM cm_s cm 50
VPL pl_s 0 {vdd-0.2}
RPL pl_s pl 1k

* copy 1: 1400 units (840 in 58 preamp tails, 560 in 14 quad tails)
VDDA1 vdda1 0 {vdd}
IB1 0 ib1 10u
RIB1 ib1 0 1meg
CIB1 ib1 0 2p
XB1 ib1 mode pd pdb1 modeb1 vb1 vdda1 0 bias
XL1 vb1 pdb1 cm pl vddl 0 tails ma=840 ga=58 mb=560 gb=14
* the other loads on PDB and MODEB (about 70 switch gates; 18 MODE switches) and the wire of VB
CPDB1 pdb1 0 4p
CMB1 modeb1 0 0.6p
XCW1 vb1 0 cparasitic c=200f
* one unit of the VB convention, drain held at 0.4 V
VU ud 0 0.4
XMU ud vb1 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* copy 2: 2500 units (1500 in 103 preamp tails, 1000 in 25 quad tails)
VDDA2 vdda2 0 {vdd}
IB2 0 ib2 10u
RIB2 ib2 0 1meg
CIB2 ib2 0 2p
XB2 ib2 mode pd pdb2 modeb2 vb2 vdda2 0 bias
XL2 vb2 pdb2 cm pl vddl 0 tails ma=1500 ga=103 mb=1000 gb=25
CPDB2 pdb2 0 4p
CMB2 modeb2 0 0.6p
XCW2 vb2 0 cparasitic c=200f

.options method=gear reltol=1e-4
.tran 0.2n 9.5u 0 0.5n

.control
run
* each settling time: the last moment after its event at which the signal is more than 2% from its mean over the last 0.25 us of the window
let ev1 = 1.00005u
let ev2 = 5.00005u
let ev3 = 7.50005u
let end1 = 3.55u
let end2 = 7.45u
let end3 = 9.45u

* power-down current of each copy's VDDA, both modes
meas tran ipd1_m1 avg i(vdda1) from=0.7u to=0.95u
meas tran ipd1_m0 avg i(vdda1) from=4.7u to=4.95u
meas tran ipd2_m1 avg i(vdda2) from=0.7u to=0.95u
let i_pd_m1_na = -1e9*ipd1_m1
let i_pd_m0_na = -1e9*ipd1_m0
let i_pd_m1_n2500_na = -1e9*ipd2_m1
* bias power (copy 1), unit currents and VB, from the ends of the wake windows
meas tran ion_m1 avg i(vdda1) from=3.3u to=3.55u
meas tran ion_m0 avg i(vdda1) from=7.2u to=7.45u
meas tran iu_m1 avg i(vu) from=3.3u to=3.55u
meas tran iu_m0 avg i(vu) from=7.2u to=7.45u
meas tran vbf_m1 avg v(vb1) from=3.3u to=3.55u
meas tran vbf_m0 avg v(vb1) from=7.2u to=7.45u
meas tran vbp_m1 avg v(vb1) from=0.7u to=0.95u
meas tran pin_m1 avg v(ib1) from=3.3u to=3.55u
let p_bias_m1_uw = -1e6*ion_m1*v(vdda1)[0]
let p_bias_m0_uw = -1e6*ion_m0*v(vdda1)[0]
let iunit_m1_ua = -1e6*iu_m1
let iunit_m0_ua = -1e6*iu_m0
let vb_m1_mv = 1e3*vbf_m1
let vb_m0_mv = 1e3*vbf_m0
let vb_pd_m1_mv = 1e3*vbp_m1
let ibias_pin_m1_mv = 1e3*pin_m1
print p_bias_m1_uw p_bias_m0_uw iunit_m1_ua iunit_m0_ua vb_m1_mv vb_m0_mv vb_pd_m1_mv ibias_pin_m1_mv
print i_pd_m1_na i_pd_m0_na i_pd_m1_n2500_na

* wake settling: VB, the preamp tails (A) and the quad tails (B), for 1400 and 2500 units, MODE=1 then MODE=0
meas tran vf1400_m1 avg v(vb1) from=3.3u to=3.55u
let w = (time ge ev1) * (time le end1)
let vb_settle_ns_n1400_m1 = 1e9*vecmax(w * (abs(v(vb1) - vf1400_m1) gt 0.02*vf1400_m1) * (time - ev1))
meas tran af1400_m1 avg i(v.xl1.vma) from=3.3u to=3.55u
let tail_a_settle_ns_n1400_m1 = 1e9*vecmax(w * (abs(i(v.xl1.vma) - af1400_m1) gt 0.02*af1400_m1) * (time - ev1))
meas tran bf1400_m1 avg i(v.xl1.vmb) from=3.3u to=3.55u
let tail_b_settle_ns_n1400_m1 = 1e9*vecmax(w * (abs(i(v.xl1.vmb) - bf1400_m1) gt 0.02*bf1400_m1) * (time - ev1))
let kick_n1400_m1_mv = 1e3*vecmax(w * (v(vb1) - vf1400_m1))
meas tran vf2500_m1 avg v(vb2) from=3.3u to=3.55u
let vb_settle_ns_n2500_m1 = 1e9*vecmax(w * (abs(v(vb2) - vf2500_m1) gt 0.02*vf2500_m1) * (time - ev1))
meas tran af2500_m1 avg i(v.xl2.vma) from=3.3u to=3.55u
let tail_a_settle_ns_n2500_m1 = 1e9*vecmax(w * (abs(i(v.xl2.vma) - af2500_m1) gt 0.02*af2500_m1) * (time - ev1))
meas tran bf2500_m1 avg i(v.xl2.vmb) from=3.3u to=3.55u
let tail_b_settle_ns_n2500_m1 = 1e9*vecmax(w * (abs(i(v.xl2.vmb) - bf2500_m1) gt 0.02*bf2500_m1) * (time - ev1))
let kick_n2500_m1_mv = 1e3*vecmax(w * (v(vb2) - vf2500_m1))

meas tran vf1400_m0 avg v(vb1) from=7.2u to=7.45u
let w = (time ge ev2) * (time le end2)
let vb_settle_ns_n1400_m0 = 1e9*vecmax(w * (abs(v(vb1) - vf1400_m0) gt 0.02*vf1400_m0) * (time - ev2))
meas tran af1400_m0 avg i(v.xl1.vma) from=7.2u to=7.45u
let tail_a_settle_ns_n1400_m0 = 1e9*vecmax(w * (abs(i(v.xl1.vma) - af1400_m0) gt 0.02*af1400_m0) * (time - ev2))
meas tran bf1400_m0 avg i(v.xl1.vmb) from=7.2u to=7.45u
let tail_b_settle_ns_n1400_m0 = 1e9*vecmax(w * (abs(i(v.xl1.vmb) - bf1400_m0) gt 0.02*bf1400_m0) * (time - ev2))
let kick_n1400_m0_mv = 1e3*vecmax(w * (v(vb1) - vf1400_m0))
meas tran vf2500_m0 avg v(vb2) from=7.2u to=7.45u
let vb_settle_ns_n2500_m0 = 1e9*vecmax(w * (abs(v(vb2) - vf2500_m0) gt 0.02*vf2500_m0) * (time - ev2))
meas tran af2500_m0 avg i(v.xl2.vma) from=7.2u to=7.45u
let tail_a_settle_ns_n2500_m0 = 1e9*vecmax(w * (abs(i(v.xl2.vma) - af2500_m0) gt 0.02*af2500_m0) * (time - ev2))
meas tran bf2500_m0 avg i(v.xl2.vmb) from=7.2u to=7.45u
let tail_b_settle_ns_n2500_m0 = 1e9*vecmax(w * (abs(i(v.xl2.vmb) - bf2500_m0) gt 0.02*bf2500_m0) * (time - ev2))
let kick_n2500_m0_mv = 1e3*vecmax(w * (v(vb2) - vf2500_m0))

* MODE 0 -> 1 in standby, 2500 units: the preamp tails
meas tran af2500_up avg i(v.xl2.vma) from=9.2u to=9.45u
let w = (time ge ev3) * (time le end3)
let tail_a_settle_ns_n2500_mode_up = 1e9*vecmax(w * (abs(i(v.xl2.vma) - af2500_up) gt 0.02*af2500_up) * (time - ev3))

print vb_settle_ns_n1400_m1 tail_a_settle_ns_n1400_m1 tail_b_settle_ns_n1400_m1 kick_n1400_m1_mv
print vb_settle_ns_n2500_m1 tail_a_settle_ns_n2500_m1 tail_b_settle_ns_n2500_m1 kick_n2500_m1_mv
print vb_settle_ns_n1400_m0 tail_a_settle_ns_n1400_m0 tail_b_settle_ns_n1400_m0 kick_n1400_m0_mv
print vb_settle_ns_n2500_m0 tail_a_settle_ns_n2500_m0 tail_b_settle_ns_n2500_m0 kick_n2500_m0_mv
print tail_a_settle_ns_n2500_mode_up

* PDB timing (copy 1): from PD crossing half VDDD to PDB at half VDDA and at 95% / 5%
let vh = v(vdda1)[0]/2
let vdh = v(pd)[0]/2
let v95 = 0.95*v(vdda1)[0]
let v05 = 0.05*v(vdda1)[0]
meas tran t_pdb_rise trig v(pd) val=$&vdh fall=1 targ v(pdb1) val=$&vh rise=1
meas tran t_pdb_fall trig v(pd) val=$&vdh rise=1 targ v(pdb1) val=$&vh fall=1
meas tran t_pdb_rise95 trig v(pd) val=$&vdh fall=1 targ v(pdb1) val=$&v95 rise=1
let pdb_rise_ns = t_pdb_rise*1e9
let pdb_fall_ns = t_pdb_fall*1e9
let pdb_rise95_ns = t_pdb_rise95*1e9
print pdb_rise_ns pdb_fall_ns pdb_rise95_ns
.endc
.end
