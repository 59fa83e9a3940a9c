* preamp bench: shape along the ladder and crossing shift with input common mode (DR-3, DR-4)
* Five preamps at ladder positions p = -24, 0, 64, 128, 152, each loaded as in core: the P load (two rppd 8u x 26u
* in series to VDDA) on each output, 60 uA more per output for the two saturated cells that share a P node, wire load.
* slope_ratio: smallest differential-output slope at +-16 positions from the crossing over the slope at the crossing.
* sat48: fraction of the cell's tail current steered to one output at +-48 positions (1 = saturated); sat48_low is the
* side below the crossing. cm_shift: crossing shift in LSB of x when the input common mode moves +-20 mV.
* *_min / *_max: worst over the in-range preamps p = 0, 64, 128.
.include $ROOT/cells/preamp.sp
.options method=gear reltol=1e-4
vdda vdda 0 {vdd}
vpdb pdb 0 {vdd}
* bias: NMOS unit diode w=1u l=2u fed by an ideal 2 uA source (MODE=1)
ib vdda vb 2u
XMB vb vb 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* input: ideal sources at cm +- Vid/2 behind 50 ohm each
vid vid 0 0
vcm cm 0 0.8
einp inps cm vid 0 0.5
einn inns cm vid 0 -0.5
rinp inps inp 50
rinn inns inn 50
* preamp at p = -24: references straight from ideal sources at the ladder taps T(-24) and T(152)
vrpm24 rpm24 0 0.45625
vrnm24 rnm24 0 1.14375
Xm24 inp inn rpm24 rnm24 opm24x onm24x vb pdb 0 preamp
vopm24 opm24 opm24x 0
vonm24 onm24 onm24x 0
XRPm241 vdda lpm24 0 rppd w=8u l=26u
XRPm242 lpm24 opm24 0 rppd w=8u l=26u
XRNm241 vdda lnm24 0 rppd w=8u l=26u
XRNm242 lnm24 onm24 0 rppd w=8u l=26u
iopm24 opm24 0 60u
ionm24 onm24 0 60u
XCPm24 opm24 0 cparasitic c=80f
XCNm24 onm24 0 cparasitic c=80f
* preamp at p = 0: references straight from ideal sources at the ladder taps T(0) and T(128)
vrp0 rp0 0 0.55
vrn0 rn0 0 1.05
X0 inp inn rp0 rn0 op0x on0x vb pdb 0 preamp
vop0 op0 op0x 0
von0 on0 on0x 0
XRP01 vdda lp0 0 rppd w=8u l=26u
XRP02 lp0 op0 0 rppd w=8u l=26u
XRN01 vdda ln0 0 rppd w=8u l=26u
XRN02 ln0 on0 0 rppd w=8u l=26u
iop0 op0 0 60u
ion0 on0 0 60u
XCP0 op0 0 cparasitic c=80f
XCN0 on0 0 cparasitic c=80f
* preamp at p = 64: references straight from ideal sources at the ladder taps T(64) and T(64)
vrp64 rp64 0 0.8
vrn64 rn64 0 0.8
X64 inp inn rp64 rn64 op64x on64x vb pdb 0 preamp
vop64 op64 op64x 0
von64 on64 on64x 0
XRP641 vdda lp64 0 rppd w=8u l=26u
XRP642 lp64 op64 0 rppd w=8u l=26u
XRN641 vdda ln64 0 rppd w=8u l=26u
XRN642 ln64 on64 0 rppd w=8u l=26u
iop64 op64 0 60u
ion64 on64 0 60u
XCP64 op64 0 cparasitic c=80f
XCN64 on64 0 cparasitic c=80f
* preamp at p = 128: references straight from ideal sources at the ladder taps T(128) and T(0)
vrp128 rp128 0 1.05
vrn128 rn128 0 0.55
X128 inp inn rp128 rn128 op128x on128x vb pdb 0 preamp
vop128 op128 op128x 0
von128 on128 on128x 0
XRP1281 vdda lp128 0 rppd w=8u l=26u
XRP1282 lp128 op128 0 rppd w=8u l=26u
XRN1281 vdda ln128 0 rppd w=8u l=26u
XRN1282 ln128 on128 0 rppd w=8u l=26u
iop128 op128 0 60u
ion128 on128 0 60u
XCP128 op128 0 cparasitic c=80f
XCN128 on128 0 cparasitic c=80f
* preamp at p = 152: references straight from ideal sources at the ladder taps T(152) and T(-24)
vrp152 rp152 0 1.14375
vrn152 rn152 0 0.45625
X152 inp inn rp152 rn152 op152x on152x vb pdb 0 preamp
vop152 op152 op152x 0
von152 on152 on152x 0
XRP1521 vdda lp152 0 rppd w=8u l=26u
XRP1522 lp152 op152 0 rppd w=8u l=26u
XRN1521 vdda ln152 0 rppd w=8u l=26u
XRN1522 ln152 on152 0 rppd w=8u l=26u
iop152 op152 0 60u
ion152 on152 0 60u
XCP152 op152 0 cparasitic c=80f
XCN152 on152 0 cparasitic c=80f
.control
set num_threads=1
* x = 64 + Vid / 7.8125 mV from -80 to 208 in 0.25-position steps
dc vid -1.125 1.125 1.953125m
let dm24 = v(opm24) - v(onm24)
let slm24 = deriv(dm24)
let frm24 = abs(i(vonm24) - i(vopm24)) / (i(vonm24) + i(vopm24))
meas dc vcm24 when dm24=0 cross=1
let vam24 = vcm24 - 16 * 7.8125m
let vbm24 = vcm24 + 16 * 7.8125m
let wam24 = vcm24 - 48 * 7.8125m
let wbm24 = vcm24 + 48 * 7.8125m
meas dc s0m24 find slm24 at=vcm24
meas dc sam24 find slm24 at=vam24
meas dc sbm24 find slm24 at=vbm24
meas dc fam24 find frm24 at=wam24
meas dc fbm24 find frm24 at=wbm24
let slope_ratio_pm24 = sam24 / s0m24
if sbm24 / s0m24 < slope_ratio_pm24
  let slope_ratio_pm24 = sbm24 / s0m24
end
let sat48_pm24 = fam24
if fbm24 < sat48_pm24
  let sat48_pm24 = fbm24
end
let sat48_low_pm24 = fam24
let xc_err_pm24 = 64 + vcm24 / 7.8125m - (-24)
meas dc dsatm24 find dm24 at=wbm24
let gain_mv_per_lsb_pm24 = s0m24 * 7.8125m * 1000
print slope_ratio_pm24 sat48_pm24 sat48_low_pm24 xc_err_pm24 gain_mv_per_lsb_pm24
let d0 = v(op0) - v(on0)
let sl0 = deriv(d0)
let fr0 = abs(i(von0) - i(vop0)) / (i(von0) + i(vop0))
meas dc vc0 when d0=0 cross=1
let va0 = vc0 - 16 * 7.8125m
let vb0 = vc0 + 16 * 7.8125m
let wa0 = vc0 - 48 * 7.8125m
let wb0 = vc0 + 48 * 7.8125m
meas dc s00 find sl0 at=vc0
meas dc sa0 find sl0 at=va0
meas dc sb0 find sl0 at=vb0
meas dc fa0 find fr0 at=wa0
meas dc fb0 find fr0 at=wb0
let slope_ratio_p0 = sa0 / s00
if sb0 / s00 < slope_ratio_p0
  let slope_ratio_p0 = sb0 / s00
end
let sat48_p0 = fa0
if fb0 < sat48_p0
  let sat48_p0 = fb0
end
let sat48_low_p0 = fa0
let xc_err_p0 = 64 + vc0 / 7.8125m - (0)
meas dc dsat0 find d0 at=wb0
let gain_mv_per_lsb_p0 = s00 * 7.8125m * 1000
print slope_ratio_p0 sat48_p0 sat48_low_p0 xc_err_p0 gain_mv_per_lsb_p0
let d64 = v(op64) - v(on64)
let sl64 = deriv(d64)
let fr64 = abs(i(von64) - i(vop64)) / (i(von64) + i(vop64))
meas dc vc64 when d64=0 cross=1
let va64 = vc64 - 16 * 7.8125m
let vb64 = vc64 + 16 * 7.8125m
let wa64 = vc64 - 48 * 7.8125m
let wb64 = vc64 + 48 * 7.8125m
meas dc s064 find sl64 at=vc64
meas dc sa64 find sl64 at=va64
meas dc sb64 find sl64 at=vb64
meas dc fa64 find fr64 at=wa64
meas dc fb64 find fr64 at=wb64
let slope_ratio_p64 = sa64 / s064
if sb64 / s064 < slope_ratio_p64
  let slope_ratio_p64 = sb64 / s064
end
let sat48_p64 = fa64
if fb64 < sat48_p64
  let sat48_p64 = fb64
end
let sat48_low_p64 = fa64
let xc_err_p64 = 64 + vc64 / 7.8125m - (64)
meas dc dsat64 find d64 at=wb64
let gain_mv_per_lsb_p64 = s064 * 7.8125m * 1000
print slope_ratio_p64 sat48_p64 sat48_low_p64 xc_err_p64 gain_mv_per_lsb_p64
let d128 = v(op128) - v(on128)
let sl128 = deriv(d128)
let fr128 = abs(i(von128) - i(vop128)) / (i(von128) + i(vop128))
meas dc vc128 when d128=0 cross=1
let va128 = vc128 - 16 * 7.8125m
let vb128 = vc128 + 16 * 7.8125m
let wa128 = vc128 - 48 * 7.8125m
let wb128 = vc128 + 48 * 7.8125m
meas dc s0128 find sl128 at=vc128
meas dc sa128 find sl128 at=va128
meas dc sb128 find sl128 at=vb128
meas dc fa128 find fr128 at=wa128
meas dc fb128 find fr128 at=wb128
let slope_ratio_p128 = sa128 / s0128
if sb128 / s0128 < slope_ratio_p128
  let slope_ratio_p128 = sb128 / s0128
end
let sat48_p128 = fa128
if fb128 < sat48_p128
  let sat48_p128 = fb128
end
let sat48_low_p128 = fa128
let xc_err_p128 = 64 + vc128 / 7.8125m - (128)
meas dc dsat128 find d128 at=wb128
let gain_mv_per_lsb_p128 = s0128 * 7.8125m * 1000
print slope_ratio_p128 sat48_p128 sat48_low_p128 xc_err_p128 gain_mv_per_lsb_p128
let d152 = v(op152) - v(on152)
let sl152 = deriv(d152)
let fr152 = abs(i(von152) - i(vop152)) / (i(von152) + i(vop152))
meas dc vc152 when d152=0 cross=1
let va152 = vc152 - 16 * 7.8125m
let vb152 = vc152 + 16 * 7.8125m
let wa152 = vc152 - 48 * 7.8125m
let wb152 = vc152 + 48 * 7.8125m
meas dc s0152 find sl152 at=vc152
meas dc sa152 find sl152 at=va152
meas dc sb152 find sl152 at=vb152
meas dc fa152 find fr152 at=wa152
meas dc fb152 find fr152 at=wb152
let slope_ratio_p152 = sa152 / s0152
if sb152 / s0152 < slope_ratio_p152
  let slope_ratio_p152 = sb152 / s0152
end
let sat48_p152 = fa152
if fb152 < sat48_p152
  let sat48_p152 = fb152
end
let sat48_low_p152 = fa152
let xc_err_p152 = 64 + vc152 / 7.8125m - (152)
meas dc dsat152 find d152 at=wb152
let gain_mv_per_lsb_p152 = s0152 * 7.8125m * 1000
print slope_ratio_p152 sat48_p152 sat48_low_p152 xc_err_p152 gain_mv_per_lsb_p152
let slope_ratio_min = slope_ratio_p0
let sat48_min = sat48_p0
if slope_ratio_p64 < slope_ratio_min
  let slope_ratio_min = slope_ratio_p64
end
if sat48_p64 < sat48_min
  let sat48_min = sat48_p64
end
if slope_ratio_p128 < slope_ratio_min
  let slope_ratio_min = slope_ratio_p128
end
if sat48_p128 < sat48_min
  let sat48_min = sat48_p128
end
print slope_ratio_min sat48_min
let gain_spread = (s0m24 - s064) / s064
print gain_spread
alter vcm dc=0.78
dc vid -1.125 1.125 1.953125m
let em24 = v(opm24) - v(onm24)
meas dc vkm24 when em24=0 cross=1
let cms2_pm24 = abs(vkm24 - dc1.vcm24) / 7.8125m
let e0 = v(op0) - v(on0)
meas dc vk0 when e0=0 cross=1
let cms2_p0 = abs(vk0 - dc1.vc0) / 7.8125m
let e64 = v(op64) - v(on64)
meas dc vk64 when e64=0 cross=1
let cms2_p64 = abs(vk64 - dc1.vc64) / 7.8125m
let e128 = v(op128) - v(on128)
meas dc vk128 when e128=0 cross=1
let cms2_p128 = abs(vk128 - dc1.vc128) / 7.8125m
let e152 = v(op152) - v(on152)
meas dc vk152 when e152=0 cross=1
let cms2_p152 = abs(vk152 - dc1.vc152) / 7.8125m
alter vcm dc=0.82
dc vid -1.125 1.125 1.953125m
let em24 = v(opm24) - v(onm24)
meas dc vkm24 when em24=0 cross=1
let cms3_pm24 = abs(vkm24 - dc1.vcm24) / 7.8125m
let e0 = v(op0) - v(on0)
meas dc vk0 when e0=0 cross=1
let cms3_p0 = abs(vk0 - dc1.vc0) / 7.8125m
let e64 = v(op64) - v(on64)
meas dc vk64 when e64=0 cross=1
let cms3_p64 = abs(vk64 - dc1.vc64) / 7.8125m
let e128 = v(op128) - v(on128)
meas dc vk128 when e128=0 cross=1
let cms3_p128 = abs(vk128 - dc1.vc128) / 7.8125m
let e152 = v(op152) - v(on152)
meas dc vk152 when e152=0 cross=1
let cms3_p152 = abs(vk152 - dc1.vc152) / 7.8125m
let cm_shift_max = 0
let cm_shift_pm24 = dc2.cms2_pm24
if cms3_pm24 > cm_shift_pm24
  let cm_shift_pm24 = cms3_pm24
end
let cm_shift_p0 = dc2.cms2_p0
if cms3_p0 > cm_shift_p0
  let cm_shift_p0 = cms3_p0
end
if cm_shift_p0 > cm_shift_max
  let cm_shift_max = cm_shift_p0
end
let cm_shift_p64 = dc2.cms2_p64
if cms3_p64 > cm_shift_p64
  let cm_shift_p64 = cms3_p64
end
if cm_shift_p64 > cm_shift_max
  let cm_shift_max = cm_shift_p64
end
let cm_shift_p128 = dc2.cms2_p128
if cms3_p128 > cm_shift_p128
  let cm_shift_p128 = cms3_p128
end
if cm_shift_p128 > cm_shift_max
  let cm_shift_max = cm_shift_p128
end
let cm_shift_p152 = dc2.cms2_p152
if cms3_p152 > cm_shift_p152
  let cm_shift_p152 = cms3_p152
end
print cm_shift_pm24 cm_shift_p0 cm_shift_p64 cm_shift_p128 cm_shift_p152 cm_shift_max
.endc
.end
