* bias bench: VB and unit current in both modes, PDB delay and settling, VDDA current in power-down
* Sequence: PD=1 MODE=1 (power-down current), PD falls at 0.5 us (PDB rise), MODE falls at 1.0 us
* (standby mode change), PD rises at 1.7 us (PDB fall), power-down current again with MODE=0.
.include $ROOT/cells/bias.sp

VDDA vdda 0 {vdd}
* IBIAS pin: ideal 10 uA into the pin, 1 Mohm and 2 pF across it
IB 0 ibias 10u
RIB ibias 0 1meg
CIB ibias 0 2p
* MODE and PD pins: 0..VDDD behind 50 ohm, 100 ps edges
VMODE mode_s 0 PWL(0 {vddd} 1.0u {vddd} 1.0001u 0)
RMODE mode_s mode 50
VPD pd_s 0 PWL(0 {vddd} 0.5u {vddd} 0.5001u 0 1.7u 0 1.7001u {vddd})
RPD pd_s pd 50

XB ibias mode pd pdb modeb vb vdda 0 bias

* loads: VB drives about 60 tail gates (300 fF) and 200 fF of wire; PDB drives about 70 switch gates
CVB vb 0 300f
XCW1 vb 0 cparasitic c=200f
CPDB pdb 0 4p
XCW2 pdb 0 cparasitic c=200f
* one unit of the VB convention, drain held at 0.4 V
VU ud 0 0.4
XMU ud vb 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.options method=gear reltol=1e-4
.tran 0.1n 2.3u

.control
run
let ivdd = -i(VDDA)
let iunit = -i(VU)
meas tran i_pd_m1 avg ivdd from=0.3u to=0.45u
meas tran vb_m1 avg v(vb) from=0.85u to=0.95u
meas tran iu_m1 avg iunit from=0.85u to=0.95u
meas tran i_on_m1 avg ivdd from=0.85u to=0.95u
meas tran vb_m0 avg v(vb) from=1.55u to=1.65u
meas tran iu_m0 avg iunit from=1.55u to=1.65u
meas tran i_on_m0 avg ivdd from=1.55u to=1.65u
meas tran i_pd_m0 avg ivdd from=2.1u to=2.25u
let vh = v(vdda)[0]/2
let vdh = v(pd)[0]/2
let v95 = 0.95*v(vdda)[0]
let v05 = 0.05*v(vdda)[0]
meas tran t_pdb_rise trig v(pd) val=$&vdh fall=1 targ v(pdb) val=$&vh rise=1
meas tran t_pdb_fall trig v(pd) val=$&vdh rise=1 targ v(pdb) val=$&vh fall=1
meas tran t_pdb_rise95 trig v(pd) val=$&vdh fall=1 targ v(pdb) val=$&v95 rise=1
meas tran t_pdb_fall95 trig v(pd) val=$&vdh rise=1 targ v(pdb) val=$&v05 fall=1
let vb_m1_mv = vb_m1*1e3
let vb_m0_mv = vb_m0*1e3
let iunit_m1_ua = iu_m1*1e6
let iunit_m0_ua = iu_m0*1e6
let unit_ratio = iu_m1/iu_m0
let idd_on_m1_ua = i_on_m1*1e6
let idd_on_m0_ua = i_on_m0*1e6
let idd_pd_m1_na = i_pd_m1*1e9
let idd_pd_m0_na = i_pd_m0*1e9
let pdb_rise_ns = t_pdb_rise*1e9
let pdb_fall_ns = t_pdb_fall*1e9
let pdb_rise95_ns = t_pdb_rise95*1e9
let pdb_fall95_ns = t_pdb_fall95*1e9
print vb_m1_mv vb_m0_mv iunit_m1_ua iunit_m0_ua unit_ratio
print idd_on_m1_ua idd_on_m0_ua idd_pd_m1_na idd_pd_m0_na
print pdb_rise_ns pdb_fall_ns pdb_rise95_ns pdb_fall95_ns
.endc
.end
