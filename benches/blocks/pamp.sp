* pamp block bench: the P amplifier's differential gain, output common mode and swing, -3 dB bandwidth with its real load, supply and power-down current, both modes
* Input: a P sum's differential voltage vin about the P sums' common mode, VDDA - 0.165 V (a P node carries
* 60 uA or 120 uA when saturated; benches/blocks/psum.sp gives a mean drop of 0.164 V at tt), swept over
* +-0.15 V (the P sums' peaks are +-0.09 V); each side from an ideal source behind a P load's resistance,
* 1.71 kohm (3.42 kohm in Doppler, where the core doubles its loads).
* Load (as in tusfold_fe): the outputs drive the A pair (AP, AN) of one EF1 cell plus 20 fF of wire each; the
* EF1's B pair sits at the amplifier's output common mode behind 3.5 kohm (another amplifier's load, 7 kohm in
* Doppler), so at balance all four quad devices share the tail (in the converter the B pair is then near
* its peak and the A devices carry less). Three copies of the amplifier share the input sources:
*   XA behind the 1.71 kohm sources, its own VDDA: every DC figure, the supply and power-down currents, bw_src;
*   XB from the ideal sources (no series resistance): bw, the amplifier's own output pole with its load;
*   XC from the ideal sources with two EF1 A pairs on its outputs: bw_2load, twice the top netlist's load.
* VB from one bias unit diode (w=1u l=2u) fed 2 uA at MODE=1 and 1 uA at MODE=0; MODEB = NOT MODE.
* Figures (suffix _m1 at MODE=1, _m0 at MODE=0): gain0 (d vout / d vin at balance), gain_p09 / gain_m09 (the
* same at vin = +0.09 / -0.09 V), swing_p09_v / swing_m09_v (vout at vin = +-0.09 V), out_hi_v / out_lo_v
* (highest and lowest single-ended output over vin = +-0.09 V), cm_drop_mv (VDDA minus the output common mode
* at balance), cm_move_mv (largest change of the output common mode over vin = +-0.09 V), bw_mhz, bw_src_mhz,
* bw_2load_mhz (-3 dB of vout / vin at balance), idd_ua (VDDA current, PDB high), ipd_na (VDDA current in
* power-down, 4.5-4.7 us after PDB falls, from a transient); vout = V(OUTP) - V(OUTN).
* The input offset is a mismatch figure and is not measured here.
.include $ROOT/cells/pamp.sp
.include $ROOT/cells/evenfold.sp
.param modev=1
.param rsrc={1.71k*(2-modev)} rload={3.5k*(2-modev)}
.options method=gear reltol=1e-4
* XA's supply alone on vdda; everything else on vddl
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}
vmodeb modeb 0 {(1-modev)*vdd}
* PDB high, low from 300 ns on (the transient only: dc and ac see its value at 0)
vpdb pdb 0 pwl(0 {vdd} 300n {vdd} 301n 0)
* bias: one unit diode, 2 uA at MODE=1 and 1 uA at MODE=0; the EF1 loads have their own, always on
ivb vddl vb {1u+modev*1u}
xmb vb vb 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vpdbl pdbl 0 {vdd}
ivbl vddl vbl {1u+modev*1u}
xmbl vbl vbl 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* input: vin (ac 1) split about the P common mode
vin vin 0 dc 0 ac 1
vcm cm 0 {vdd-0.165}
einp sp cm vin 0 0.5
einn sn cm vin 0 -0.5
* XA: behind the P loads' resistance, own supply
rap sp ap {rsrc}
ran sn an {rsrc}
xa ap an qap qan vb pdb modeb vdda 0 pamp
xcwap qap 0 cparasitic c=20f
xcwan qan 0 cparasitic c=20f
* XB: from the ideal sources
xb sp sn qbp qbn vb pdbl modeb vddl 0 pamp
xcwbp qbp 0 cparasitic c=20f
xcwbn qbn 0 cparasitic c=20f
* XC: from the ideal sources, twice the load
xc sp sn qcp qcn vb pdbl modeb vddl 0 pamp
xcwcp qcp 0 cparasitic c=20f
xcwcn qcn 0 cparasitic c=20f
* the EF1 loads: A pair on the amplifier's outputs, B pair at the output common mode behind rload
vqb qb 0 {vdd-0.175}
rbp qb bp {rload}
rbn qb bn {rload}
xefa qap qan bp bn gap gan vbl pdbl modeb vddl 0 evenfold
xefb qbp qbn bp bn gbp gbn vbl pdbl modeb vddl 0 evenfold
xefc1 qcp qcn bp bn gc1p gc1n vbl pdbl modeb vddl 0 evenfold
xefc2 qcp qcn bp bn gc2p gc2n vbl pdbl modeb vddl 0 evenfold
.control
foreach m 1 0
  alterparam modev=$m
  reset
  dc vin -0.15 0.15 0.5m
  let vout = v(qap) - v(qan)
  let vcmo = (v(qap) + v(qan)) / 2
  let gslope = deriv(vout)
  meas dc gain0 find gslope at=0
  meas dc gain_p09 find gslope at=0.09
  meas dc gain_m09 find gslope at=-0.09
  meas dc swing_p09_v find vout at=0.09
  meas dc swing_m09_v find vout at=-0.09
  meas dc out_hi_v max v(qap) from=-0.09 to=0.09
  meas dc out_lo_v min v(qap) from=-0.09 to=0.09
  meas dc cm0 find vcmo at=0
  meas dc cm_hi max vcmo from=-0.09 to=0.09
  meas dc cm_lo min vcmo from=-0.09 to=0.09
  let cm_drop_mv = 1000 * (v(vdda)[0] - cm0)
  if abs(cm0 - cm_lo) > cm_hi - cm0
    let cm_move_mv = 1000 * abs(cm0 - cm_lo)
  else
    let cm_move_mv = 1000 * (cm_hi - cm0)
  end
  if $m = 1
    let gain0_m1 = gain0
    let gain_p09_m1 = gain_p09
    let gain_m09_m1 = gain_m09
    let swing_p09_v_m1 = swing_p09_v
    let swing_m09_v_m1 = swing_m09_v
    let out_hi_v_m1 = out_hi_v
    let out_lo_v_m1 = out_lo_v
    let cm_drop_mv_m1 = cm_drop_mv
    let cm_move_mv_m1 = cm_move_mv
    print gain0_m1 gain_p09_m1 gain_m09_m1 swing_p09_v_m1 swing_m09_v_m1 out_hi_v_m1 out_lo_v_m1 cm_drop_mv_m1 cm_move_mv_m1
  else
    let gain0_m0 = gain0
    let gain_p09_m0 = gain_p09
    let gain_m09_m0 = gain_m09
    let swing_p09_v_m0 = swing_p09_v
    let swing_m09_v_m0 = swing_m09_v
    let out_hi_v_m0 = out_hi_v
    let out_lo_v_m0 = out_lo_v
    let cm_drop_mv_m0 = cm_drop_mv
    let cm_move_mv_m0 = cm_move_mv
    print gain0_m0 gain_p09_m0 gain_m09_m0 swing_p09_v_m0 swing_m09_v_m0 out_hi_v_m0 out_lo_v_m0 cm_drop_mv_m0 cm_move_mv_m0
  end
  ac dec 40 1e6 1e10
  let ga = db(v(qap) - v(qan))
  let gb = db(v(qbp) - v(qbn))
  let gc = db(v(qcp) - v(qcn))
  let ga0 = ga[0]
  let gb0 = gb[0]
  let gc0 = gc[0]
  let bwa = 0
  let bwb = 0
  let bwc = 0
  meas ac bwa when ga=ga0-3 fall=1
  meas ac bwb when gb=gb0-3 fall=1
  meas ac bwc when gc=gc0-3 fall=1
  let bw_mhz = bwb / 1e6
  let bw_src_mhz = bwa / 1e6
  let bw_2load_mhz = bwc / 1e6
  if $m = 1
    let bw_mhz_m1 = bw_mhz
    let bw_src_mhz_m1 = bw_src_mhz
    let bw_2load_mhz_m1 = bw_2load_mhz
    print bw_mhz_m1 bw_src_mhz_m1 bw_2load_mhz_m1
  else
    let bw_mhz_m0 = bw_mhz
    let bw_src_mhz_m0 = bw_src_mhz
    let bw_2load_mhz_m0 = bw_2load_mhz
    print bw_mhz_m0 bw_src_mhz_m0 bw_2load_mhz_m0
  end
* supply current with PDB high, then the power-down current 4.5-4.7 us after PDB falls (the pair's common
* source charges slowly through its off devices: at ff_hot the current was 28 nA 0.2 us after, 7.7 nA 4.6 us after)
  tran 2n 5u
  meas tran ion avg i(vdda) from=200n to=300n
  meas tran ioff avg i(vdda) from=4.8u to=5u
  let idd_ua = -1e6 * ion
  let ipd_na = -1e9 * ioff
  if $m = 1
    let idd_ua_m1 = idd_ua
    let ipd_na_m1 = ipd_na
    print idd_ua_m1 ipd_na_m1
  else
    let idd_ua_m0 = idd_ua
    let ipd_na_m0 = ipd_na
    print idd_ua_m0 ipd_na_m0
  end
end
.endc
.end
