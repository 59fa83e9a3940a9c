* evenfold block bench: fold rate 2 from two quadrature inputs, at MODE=1 and MODE=0
* Two inputs of period 128 positions in quadrature (A crosses at -16 + 64m, B at 16 + 64m, as Q_-2 and Q_2
* feeding G_0) are swept over x = -48..48. The cell's output must cross zero where |A| = |B|: midway between
* a crossing of A and the next crossing of B, at x = 0 + 32m. Inputs are ideal behavioural sources standing
* in for the P amplifiers: +-0.30 V differential at the peaks (amp x 0.909, the peak of fold()) about
* VDDA - 0.175 V, tanh edges of 17 positions, each behind the P amplifier's load, 3.5 kohm (7 kohm at MODE=0,
* where the amplifier doubles it). The load is the interpolator's: the gates of one EF2 quad pair (two
* devices of 105 unit fingers, w=0.5u l=2u as in cells/interp.sp, on a common source with a 100-unit tail;
* the other pair held at the G common mode, VDDA - 0.21 V) plus 30 fF of wire a node. VB from a bias unit diode fed by 2 uA at MODE=1
* and 1 uA at MODE=0; MODEB = NOT MODE.
* Figures at MODE=1, and the same with _m0 at MODE=0: fold_rate, midway, err_mid (output crossing less the
* midway point, positions), period, g_cross1..3, g_max / g_min (differential output extremes), out_hi /
* out_lo (OUTP extremes), i_cell (VDDA current of the cell at x = 0), bw_src_mhz / bw_out_mhz (-3 dB of the
* output per position at its crossing x = 0, with and without the 3.5 kohm in the sources).
.include $ROOT/cells/evenfold.sp
.param modev=1 amp=0.33 s=17
.param rq={3.5k*(2-modev)}
.func fold(u) {tanh((u+128)/s) - tanh((u+64)/s) + tanh(u/s) - tanh((u-64)/s) + tanh((u-128)/s)}
* the cell's supply alone on vdda; the load quad on vddl
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}
vpdb pdb 0 {vdd}
vmodeb modeb 0 {(1-modev)*vdd}
* position x in LSB (ac 1 = one position)
vx x 0 dc 0 ac 1
ib vddl vb {1u+modev*1u}
xmb vb vb 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
bap sap 0 v={vdd-0.175+amp/2*fold(v(x)+16)}
ban san 0 v={vdd-0.175-amp/2*fold(v(x)+16)}
bbp sbp 0 v={vdd-0.175+amp/2*fold(v(x)-16)}
bbn sbn 0 v={vdd-0.175-amp/2*fold(v(x)-16)}
rap sap ap {rq}
ran san an {rq}
rbp sbp bp {rq}
rbn sbn bn {rq}
xdut ap an bp bn outp outn vb pdb modeb vdda 0 evenfold
xcp outp 0 cparasitic c=30f
xcn outn 0 cparasitic c=30f
* load: one EF2 quad of the interpolator, its A pair on the outputs (drains on VDDL: the drain split and the
* interpolator's loads are left out), its B pair at the G common mode
vgq gq 0 {vdd-0.21}
xla vddl outp ls 0 sg13_lv_nmos w=0.5u l=2u ng=1 m=107 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlb vddl outn ls 0 sg13_lv_nmos w=0.5u l=2u ng=1 m=107 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlc vddl gq ls 0 sg13_lv_nmos w=0.5u l=2u ng=1 m=107 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xld vddl gq ls 0 sg13_lv_nmos w=0.5u l=2u ng=1 m=107 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xls ls pdb lt 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlt lt vb 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=100 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.control
foreach m 1 0
  alterparam modev=$m
  reset
  dc vx -48 48 0.05
  let g = v(outp) - v(outn)
  let a = v(ap) - v(an)
  let b = v(bp) - v(bn)
  meas dc a_cross when a=0 rise=1
  meas dc b_cross when b=0 rise=1
  meas dc g_cross1 when g=0 cross=1
  meas dc g_cross2 when g=0 cross=2
  meas dc g_cross3 when g=0 cross=3
  meas dc g_max max g
  meas dc g_min min g
  meas dc out_hi max v(outp)
  meas dc out_lo min v(outp)
  let midway = (a_cross + b_cross) / 2
  let err_mid = g_cross2 - midway
  let period = g_cross3 - g_cross1
  let fold_rate = 128 / period
  if $m = 1
    print fold_rate midway err_mid period g_cross1 g_cross2 g_cross3 g_max g_min out_hi out_lo
  else
    let fold_rate_m0 = fold_rate
    let midway_m0 = midway
    let err_mid_m0 = err_mid
    let period_m0 = period
    let g_cross1_m0 = g_cross1
    let g_cross2_m0 = g_cross2
    let g_cross3_m0 = g_cross3
    let g_max_m0 = g_max
    let g_min_m0 = g_min
    let out_hi_m0 = out_hi
    let out_lo_m0 = out_lo
    print fold_rate_m0 midway_m0 err_mid_m0 period_m0 g_cross1_m0 g_cross2_m0 g_cross3_m0 g_max_m0 g_min_m0 out_hi_m0 out_lo_m0
  end
  alter vx dc=0
  op
  let i_cell = -i(vdda)
  if $m = 1
    print i_cell
  else
    let i_cell_m0 = i_cell
    print i_cell_m0
  end
  ac dec 40 1e6 1e10
  let gac = db(v(outp) - v(outn))
  let gac0 = gac[0]
  let bwx = 0
  meas ac bwx when gac=gac0-3 fall=1
  let bw_src_mhz = bwx / 1e6
  if $m = 1
    print bw_src_mhz
  else
    let bw_src_mhz_m0 = bw_src_mhz
    print bw_src_mhz_m0
  end
  alter rap = 1m
  alter ran = 1m
  alter rbp = 1m
  alter rbn = 1m
  ac dec 40 1e6 1e10
  let gac = db(v(outp) - v(outn))
  let gac0 = gac[0]
  let bwx = 0
  meas ac bwx when gac=gac0-3 fall=1
  let bw_out_mhz = bwx / 1e6
  if $m = 1
    print bw_out_mhz
  else
    let bw_out_mhz_m0 = bw_out_mhz
    print bw_out_mhz_m0
  end
end
.endc
.end
