* evenfold block bench: fold rate 2 from two quadrature inputs
* Two P-sum-like inputs of period 128 positions in quadrature (A crosses at -16 + 64m, B at 16 + 64m,
* as P_-2 and P_2 feeding G_0) are swept over x = -48..48. The cell's output must cross zero where
* |A| = |B|: midway between a crossing of A and the next crossing of B, at x = 0 + 32m. Inputs are
* ideal behavioural sources standing in for the core (+-0.09 V differential, common mode VDDA-0.15 V,
* tanh edges of 17 positions as weak-inversion preamps give); the load is a second quad's gates
* (about 60 fF a node) plus 30 fF of wire. VB comes from a bias unit diode fed by 2 uA.
.include $ROOT/cells/evenfold.sp
.param amp=0.09 s=17
.func fold(u) {tanh((u+128)/s) - tanh((u+64)/s) + tanh(u/s) - tanh((u-64)/s) + tanh((u-128)/s)}
vdda vdda 0 {vdd}
vpdb pdb 0 {vdd}
vx x 0 0
ib vdda vb 2u
xmb vb vb 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
bap ap 0 v={vdd-0.15+amp/2*fold(v(x)+16)}
ban an 0 v={vdd-0.15-amp/2*fold(v(x)+16)}
bbp bp 0 v={vdd-0.15+amp/2*fold(v(x)-16)}
bbn bn 0 v={vdd-0.15-amp/2*fold(v(x)-16)}
xdut ap an bp bn outp outn vb pdb vdda 0 evenfold
xcp outp 0 cparasitic c=90f
xcn outn 0 cparasitic c=90f
.control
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
print fold_rate midway err_mid period g_cross1 g_cross2 g_cross3 g_max g_min out_hi out_lo
op
let i_cell = -i(vdda)
print i_cell
.endc
.end
