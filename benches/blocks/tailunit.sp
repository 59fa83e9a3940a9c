* tailunit bench: current of a preamp tail finger (w=1u l=4u, as drawn) against the bias unit (w=1u l=2u) that sets VB
* VB comes from one bias unit diode on 2 uA (MODE=1) and one on 1 uA (MODE=0), as the bias cell's convention gives
* each unit. A preamp tail is 25 fingers of w=1u l=4u (one instance w=25u ng=25, as the merged extraction simulates
* it), its drain at 0.3 V; the intended tail is 15 bias units (m=15 of w=1u l=2u). Also the w=2u l=4u finger, whose
* narrow-width difference made 15 of them carry 1.26 units' current a finger at tt (doc/failures.md). And the EF1
* tail's MODE=0 part (cells/evenfold.sp XMT): 85 fingers of w=1u l=6u.
* Prints, per mode (m1, m0): i_tail_*_ua and i_ref_*_ua (uA), ratio_* = i_tail / i_ref (1 = the intended 30 / 15 uA),
* finger_*: one w=1u l=4u finger in units of the bias unit's current, finger2x4_*: one w=2u l=4u finger likewise,
* efinger_*: one w=1u l=6u finger likewise, i_ef1_*_ua: the 85 of them (uA).
.options method=gear reltol=1e-4
vdda vdda 0 {vdd}
ib1 vdda vb1 2u
xd1 vb1 vb1 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
ib0 vdda vb0 1u
xd0 vb0 vb0 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vt1 t1 0 0.3
xt1 t1 vb1 0 0 sg13_lv_nmos w=25u l=4u ng=25
vr1 r1 0 0.3
xr1 r1 vb1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=15 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vw1 w1 0 0.3
xw1 w1 vb1 0 0 sg13_lv_nmos w=30u l=4u ng=15
ve1 e1 0 0.3
xe1 e1 vb1 0 0 sg13_lv_nmos w=1u l=6u ng=1 m=85 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vt0 t0 0 0.3
xt0 t0 vb0 0 0 sg13_lv_nmos w=25u l=4u ng=25
vr0 r0 0 0.3
xr0 r0 vb0 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=15 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vw0 w0 0 0.3
xw0 w0 vb0 0 0 sg13_lv_nmos w=30u l=4u ng=15
ve0 e0 0 0.3
xe0 e0 vb0 0 0 sg13_lv_nmos w=1u l=6u ng=1 m=85 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.control
set num_threads=1
op
let it1 = -i(vt1) * 1e6
let ir1 = -i(vr1) * 1e6
let iw1 = -i(vw1) * 1e6
let it0 = -i(vt0) * 1e6
let ir0 = -i(vr0) * 1e6
let iw0 = -i(vw0) * 1e6
let ratio1 = it1 / ir1
let ratio0 = it0 / ir0
let f1 = it1 / 25 / (ir1 / 15)
let f0 = it0 / 25 / (ir0 / 15)
let g1 = iw1 / 15 / (ir1 / 15)
let g0 = iw0 / 15 / (ir0 / 15)
let ie1 = -i(ve1) * 1e6
let ie0 = -i(ve0) * 1e6
let e1 = ie1 / 85 / (ir1 / 15)
let e0 = ie0 / 85 / (ir0 / 15)
echo "i_tail_m1_ua = $&it1"
echo "i_ref_m1_ua = $&ir1"
echo "ratio_m1 = $&ratio1"
echo "finger_m1 = $&f1"
echo "finger2x4_m1 = $&g1"
echo "i_ef1_m1_ua = $&ie1"
echo "efinger_m1 = $&e1"
echo "i_tail_m0_ua = $&it0"
echo "i_ref_m0_ua = $&ir0"
echo "ratio_m0 = $&ratio0"
echo "finger_m0 = $&f0"
echo "finger2x4_m0 = $&g0"
echo "i_ef1_m0_ua = $&ie0"
echo "efinger_m0 = $&e0"
.endc
.end
