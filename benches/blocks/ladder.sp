* ladder bench: tap accuracy with both switches, ladder current, power-down leakage (DR-13)
.include $ROOT/cells/ladder.sp
.options method=gear reltol=1e-4
* supplies and references: REFT and REFB each an ideal source behind 25 ohm with 10 nF at the pin
vdda vdda 0 {vdd}
vreft reft_s 0 1.14375
rreft reft_s reft 25
creft reft 0 10n
vrefb refb_s 0 0.45625
rrefb refb_s refb 25
crefb refb 0 10n
* operation until 2 us, power-down after 2 us (PD rises, PDB falls, 1 ns edges)
vpd pd 0 pwl(0 0 2u 0 2.001u {vdd})
vpdb pdb 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
X1 reft refb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 pd pdb vdda 0 ladder
.control
set num_threads=1
tran 2n 6u
meas tran i_op find i(vreft) at=1.9u
meas tran i_pd find i(vreft) at=5.9u
meas tran idd_pd find i(vdda) at=5.9u
meas tran vtop find v(reft) at=1.9u
meas tran vbot find v(refb) at=1.9u
meas tran v0 find v(t0) at=1.9u
meas tran v1 find v(t1) at=1.9u
meas tran v2 find v(t2) at=1.9u
meas tran v3 find v(t3) at=1.9u
meas tran v4 find v(t4) at=1.9u
meas tran v5 find v(t5) at=1.9u
meas tran v6 find v(t6) at=1.9u
meas tran v7 find v(t7) at=1.9u
meas tran v8 find v(t8) at=1.9u
meas tran v9 find v(t9) at=1.9u
meas tran v10 find v(t10) at=1.9u
meas tran v11 find v(t11) at=1.9u
meas tran v12 find v(t12) at=1.9u
meas tran v13 find v(t13) at=1.9u
meas tran v14 find v(t14) at=1.9u
meas tran v15 find v(t15) at=1.9u
meas tran v16 find v(t16) at=1.9u
meas tran v17 find v(t17) at=1.9u
meas tran v18 find v(t18) at=1.9u
meas tran v19 find v(t19) at=1.9u
meas tran v20 find v(t20) at=1.9u
meas tran v21 find v(t21) at=1.9u
meas tran v22 find v(t22) at=1.9u
let i_ladder_ua = -i_op * 1e6
let r_ladder_kohm = (v22 - v0) / (-i_op) / 1000
let r_sw_reft = (vtop - v22) / (-i_op)
let r_sw_refb = (v0 - vbot) / (-i_op)
let e0 = abs(v0 - (0.8 + (-24 - 64) * 3.90625m)) / 3.90625m
let e1 = abs(v1 - (0.8 + (-16 - 64) * 3.90625m)) / 3.90625m
let e2 = abs(v2 - (0.8 + (-8 - 64) * 3.90625m)) / 3.90625m
let e3 = abs(v3 - (0.8 + (0 - 64) * 3.90625m)) / 3.90625m
let e4 = abs(v4 - (0.8 + (8 - 64) * 3.90625m)) / 3.90625m
let e5 = abs(v5 - (0.8 + (16 - 64) * 3.90625m)) / 3.90625m
let e6 = abs(v6 - (0.8 + (24 - 64) * 3.90625m)) / 3.90625m
let e7 = abs(v7 - (0.8 + (32 - 64) * 3.90625m)) / 3.90625m
let e8 = abs(v8 - (0.8 + (40 - 64) * 3.90625m)) / 3.90625m
let e9 = abs(v9 - (0.8 + (48 - 64) * 3.90625m)) / 3.90625m
let e10 = abs(v10 - (0.8 + (56 - 64) * 3.90625m)) / 3.90625m
let e11 = abs(v11 - (0.8 + (64 - 64) * 3.90625m)) / 3.90625m
let e12 = abs(v12 - (0.8 + (72 - 64) * 3.90625m)) / 3.90625m
let e13 = abs(v13 - (0.8 + (80 - 64) * 3.90625m)) / 3.90625m
let e14 = abs(v14 - (0.8 + (88 - 64) * 3.90625m)) / 3.90625m
let e15 = abs(v15 - (0.8 + (96 - 64) * 3.90625m)) / 3.90625m
let e16 = abs(v16 - (0.8 + (104 - 64) * 3.90625m)) / 3.90625m
let e17 = abs(v17 - (0.8 + (112 - 64) * 3.90625m)) / 3.90625m
let e18 = abs(v18 - (0.8 + (120 - 64) * 3.90625m)) / 3.90625m
let e19 = abs(v19 - (0.8 + (128 - 64) * 3.90625m)) / 3.90625m
let e20 = abs(v20 - (0.8 + (136 - 64) * 3.90625m)) / 3.90625m
let e21 = abs(v21 - (0.8 + (144 - 64) * 3.90625m)) / 3.90625m
let e22 = abs(v22 - (0.8 + (152 - 64) * 3.90625m)) / 3.90625m
let tap_err_lsb = e0
if e1 > tap_err_lsb
  let tap_err_lsb = e1
end
if e2 > tap_err_lsb
  let tap_err_lsb = e2
end
if e3 > tap_err_lsb
  let tap_err_lsb = e3
end
if e4 > tap_err_lsb
  let tap_err_lsb = e4
end
if e5 > tap_err_lsb
  let tap_err_lsb = e5
end
if e6 > tap_err_lsb
  let tap_err_lsb = e6
end
if e7 > tap_err_lsb
  let tap_err_lsb = e7
end
if e8 > tap_err_lsb
  let tap_err_lsb = e8
end
if e9 > tap_err_lsb
  let tap_err_lsb = e9
end
if e10 > tap_err_lsb
  let tap_err_lsb = e10
end
if e11 > tap_err_lsb
  let tap_err_lsb = e11
end
if e12 > tap_err_lsb
  let tap_err_lsb = e12
end
if e13 > tap_err_lsb
  let tap_err_lsb = e13
end
if e14 > tap_err_lsb
  let tap_err_lsb = e14
end
if e15 > tap_err_lsb
  let tap_err_lsb = e15
end
if e16 > tap_err_lsb
  let tap_err_lsb = e16
end
if e17 > tap_err_lsb
  let tap_err_lsb = e17
end
if e18 > tap_err_lsb
  let tap_err_lsb = e18
end
if e19 > tap_err_lsb
  let tap_err_lsb = e19
end
if e20 > tap_err_lsb
  let tap_err_lsb = e20
end
if e21 > tap_err_lsb
  let tap_err_lsb = e21
end
if e22 > tap_err_lsb
  let tap_err_lsb = e22
end
let c0 = abs(64 + (v0 - v22) / 7.8125m - (-24))
let c1 = abs(64 + (v1 - v21) / 7.8125m - (-16))
let c2 = abs(64 + (v2 - v20) / 7.8125m - (-8))
let c3 = abs(64 + (v3 - v19) / 7.8125m - (0))
let c4 = abs(64 + (v4 - v18) / 7.8125m - (8))
let c5 = abs(64 + (v5 - v17) / 7.8125m - (16))
let c6 = abs(64 + (v6 - v16) / 7.8125m - (24))
let c7 = abs(64 + (v7 - v15) / 7.8125m - (32))
let c8 = abs(64 + (v8 - v14) / 7.8125m - (40))
let c9 = abs(64 + (v9 - v13) / 7.8125m - (48))
let c10 = abs(64 + (v10 - v12) / 7.8125m - (56))
let gain_err_lsb = c0
if c1 > gain_err_lsb
  let gain_err_lsb = c1
end
if c2 > gain_err_lsb
  let gain_err_lsb = c2
end
if c3 > gain_err_lsb
  let gain_err_lsb = c3
end
if c4 > gain_err_lsb
  let gain_err_lsb = c4
end
if c5 > gain_err_lsb
  let gain_err_lsb = c5
end
if c6 > gain_err_lsb
  let gain_err_lsb = c6
end
if c7 > gain_err_lsb
  let gain_err_lsb = c7
end
if c8 > gain_err_lsb
  let gain_err_lsb = c8
end
if c9 > gain_err_lsb
  let gain_err_lsb = c9
end
if c10 > gain_err_lsb
  let gain_err_lsb = c10
end
let i_pd_leak_na = abs(i_pd) * 1e9
let i_vdda_pd_na = abs(idd_pd) * 1e9
let p_ladder_mw = -i_op * 0.6875 * 1000
print i_ladder_ua r_ladder_kohm r_sw_reft r_sw_refb tap_err_lsb gain_err_lsb i_pd_leak_na i_vdda_pd_na p_ladder_mw
.endc
.end
