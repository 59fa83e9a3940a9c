* finepath block bench: delay of the fine path (core -> EF1 -> interp) for a full-scale 4.9 MHz input
* The front end (tusfold_fe) sees an input that moves at 1.97 LSB/ns (the steepest slope of a
* full-scale 4.9 MHz sine) through x = 40, the crossing of interpolator output 8. A DC sweep first
* finds where output 8 crosses statically; the transient then gives the time at which output 8 crosses
* and the delay is that time less the time at which the input passed the static crossing. Run in
* both modes (MODE=1 full bias, MODE=0 half bias). The coarse latches sample the input directly, so
* this delay plus the clock generator's CLKC-after-CLKF delay is the coarse/fine skew.
.include $ROOT/cells/core.sp
.include $ROOT/cells/evenfold.sp
.include $ROOT/cells/interp.sp
.include $ROOT/cells/bias.sp
.include $ROOT/cells/tusfold.sp
.param modev=1 rate=1.97e9 x0=30
vvdda vdda 0 {vdd}
vmode mode 0 {modev*vdd}
vpd pd 0 0
vcm cm 0 0.8
vx xv 0 pwl(0 {x0-64} 1n {x0-64} 21n {x0-64+rate*20n})
einp inp_s cm xv 0 3.90625m
einn inn_s cm xv 0 -3.90625m
rinp inp_s inp 50
rinn inn_s inn 50
vreft reft_s 0 1.14375
rreft reft_s reft 25
creft reft 0 10n
vrefb refb_s 0 0.45625
rrefb refb_s refb 25
crefb refb 0 10n
iibias 0 ibias 10u
ribias ibias 0 1meg
cibias ibias 0 2p
xfe vdda 0 inp inn reft refb ibias pd mode i0p i0n i1p i1n i2p i2n i3p i3n i4p i4n i5p i5n i6p i6n i7p i7n i8p i8n i9p i9n i10p i10n i11p i11n i12p i12n i13p i13n i14p i14n i15p i15n r0p r0n r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n r8p r8n r9p r9n tusfold_fe
* each output loaded by a fine latch input (about 10 fF) beside the top netlist's wire load
c8p i8p 0 10f
c8n i8n 0 10f
.options method=gear klu
.control
foreach m 1 0
  alterparam modev=$m
  reset
  dc vx -26 -22 0.01
  let z8 = v(i8p) - v(i8n)
  meas dc xs when z8=0 cross=1
  set xsv = "$&xs"
  tran 20p 21n
  let z8 = v(i8p) - v(i8n)
  meas tran tz when z8=0 cross=1
  let x_static = $xsv + 64
  let t_in = 1e-9 + (x_static - 30) / 1.97e9
  let delay_ns = (tz - t_in) * 1e9
  if $m = 1
    let delay_ns_m1 = delay_ns
    let x_static_m1 = x_static
    print delay_ns_m1 x_static_m1
  else
    let delay_ns_m0 = delay_ns
    let x_static_m0 = x_static
    print delay_ns_m0 x_static_m0
  end
end
.endc
.end
