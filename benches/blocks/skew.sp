* skew block bench: coarse/fine skew in positions on a steady full-scale 4.9 MHz sine, both modes
* The front end (tusfold_fe: the fine path, and the coarse path of delay line and ten coarse preamps) sees a sine of
* 63.5 LSB about x = 64 at 4.9 MHz; the fine and the coarse latches (held in reset) load the interpolator's and the
* coarse preamps' outputs, and the clock generator, loaded as in the top netlist, gives CLKF and CLKC. DC sweeps first
* find the static crossings of interpolator outputs 1, 8 and 15 (they reach both peaks of the sine and its middle) and
* each coarse preamp's static curve. In the transient, after 80 ns, each time t at which one of those outputs crosses
* zero is a moment at which the fine latches would read the position of that static crossing; the coarse latches,
* firing clk_ns after them, read the position that the coarse preamps' outputs show then (the preamp nearest balance,
* read back through its static curve: tusfold.measure.coarse_position). skew = coarse position - static crossing,
* in positions, so it holds the two paths' delays, the coarse path's loss of amplitude and the fine path's dynamic
* errors alike. The encoder takes coarse errors of -7 to +9 positions: the worst skew of either sign, plus three
* sigma of the coarse path's offset (make clatch-offset), must stay within the window with a margin.
* The deck writes the sweeps and the transients (static*.txt, cstatic*.txt, tran*.txt, ctran*.txt); scripts/skew.py
* runs it and forms the figures: python3 scripts/skew.py --corner tt.
* the drawn core, extracted (make extract): its wires as drawn, not estimated
.include $ROOT/build/extracted/core.merged.spice
.include $ROOT/cells/pamp.sp
.include $ROOT/cells/evenfold.sp
.include $ROOT/cells/interp.sp
.include $ROOT/cells/bias.sp
.include $ROOT/cells/cdelay.sp
.include $ROOT/cells/cpre.sp
.include $ROOT/cells/flatch.sp
.include $ROOT/cells/clkgen.sp
.include $ROOT/cells/tusfold.sp
.param modev=1 tper=25n
vvdda vdda 0 {vdd}
vmode mode 0 {modev*vdd}
vpd pd 0 0
vcm cm 0 0.8
vx xv 0 dc 0 sin(0 63.5 4.9e6)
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
xfe vdda 0 inp inn reft refb ibias pd mode i0p i0n i1p i1n i2p i2n i3p i3n i4p i4n i5p i5n i6p i6n i7p i7n i8p i8n i9p i9n i10p i10n i11p i11n i12p i12n i13p i13n i14p i14n i15p i15n co0p co0n co1p co1n co2p co2n co3p co3n co4p co4n co5p co5n co6p co6n co7p co7n co8p co8n co9p co9n tusfold_fe
* each output loaded by a fine latch's input as it samples: 19 fF with CLK low (104 fF while it evaluates, which
* the node leaves within the low half period; cells/flatch.sp), beside the top netlist's wire load
c0p i0p 0 19f
c0n i0n 0 19f
c1p i1p 0 19f
c1n i1n 0 19f
c2p i2p 0 19f
c2n i2n 0 19f
c3p i3p 0 19f
c3n i3n 0 19f
c4p i4p 0 19f
c4n i4n 0 19f
c5p i5p 0 19f
c5n i5n 0 19f
c6p i6p 0 19f
c6n i6n 0 19f
c7p i7p 0 19f
c7n i7n 0 19f
c8p i8p 0 19f
c8n i8n 0 19f
c9p i9p 0 19f
c9n i9n 0 19f
c10p i10p 0 19f
c10n i10n 0 19f
c11p i11p 0 19f
c11n i11n 0 19f
c12p i12p 0 19f
c12n i12n 0 19f
c13p i13p 0 19f
c13n i13n 0 19f
c14p i14p 0 19f
c14n i14n 0 19f
c15p i15p 0 19f
c15n i15n 0 19f
* the ten coarse latches on the coarse preamps' outputs (clock low: reset)
xcl0 co0p co0n 0 q0 qb0 vdda 0 flatch
xcl1 co1p co1n 0 q1 qb1 vdda 0 flatch
xcl2 co2p co2n 0 q2 qb2 vdda 0 flatch
xcl3 co3p co3n 0 q3 qb3 vdda 0 flatch
xcl4 co4p co4n 0 q4 qb4 vdda 0 flatch
xcl5 co5p co5n 0 q5 qb5 vdda 0 flatch
xcl6 co6p co6n 0 q6 qb6 vdda 0 flatch
xcl7 co7p co7n 0 q7 qb7 vdda 0 flatch
xcl8 co8p co8n 0 q8 qb8 vdda 0 flatch
xcl9 co9p co9n 0 q9 qb9 vdda 0 flatch
* the clock generator, CLK 0..VDDD behind 50 ohm with 100 ps edges; CLKF and CLKC loaded by 16 and 10 latches (11 fF
* each, cells/flatch.sp) and the top netlist's wires
vclk clk_s 0 pulse(0 {vdd} 2n 100p 100p {tper/2-100p} {tper})
rclk clk_s clk 50
ven en 0 {vdd}
xclk clk en pd mode clkf clkc vdda 0 clkgen
cclkf clkf 0 276f
cclkc clkc 0 190f
.options method=gear klu
.control
save v(i1p) v(i1n) v(i8p) v(i8n) v(i15p) v(i15n) v(clkf) v(clkc) v(co0p) v(co0n) v(co1p) v(co1n) v(co2p) v(co2n) v(co3p) v(co3n) v(co4p) v(co4n) v(co5p) v(co5n) v(co6p) v(co6n) v(co7p) v(co7n) v(co8p) v(co8n) v(co9p) v(co9n)
  alterparam modev=1
  alterparam tper=25n
  reset
  dc vx -80 80 0.05
  let z1 = v(i1p) - v(i1n)
  let z8 = v(i8p) - v(i8n)
  let z15 = v(i15p) - v(i15n)
  wrdata static1.txt z1 z8 z15
  let c0 = v(co0p) - v(co0n)
  let c1 = v(co1p) - v(co1n)
  let c2 = v(co2p) - v(co2n)
  let c3 = v(co3p) - v(co3n)
  let c4 = v(co4p) - v(co4n)
  let c5 = v(co5p) - v(co5n)
  let c6 = v(co6p) - v(co6n)
  let c7 = v(co7p) - v(co7n)
  let c8 = v(co8p) - v(co8n)
  let c9 = v(co9p) - v(co9n)
  wrdata cstatic1.txt c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
  tran 20p 330n
  meas tran tcf trig v(clkf) val=0.6 rise=1 targ v(clkc) val=0.6 rise=1
  let z1 = v(i1p) - v(i1n)
  let z8 = v(i8p) - v(i8n)
  let z15 = v(i15p) - v(i15n)
  wrdata tran1.txt z1 z8 z15
  let c0 = v(co0p) - v(co0n)
  let c1 = v(co1p) - v(co1n)
  let c2 = v(co2p) - v(co2n)
  let c3 = v(co3p) - v(co3n)
  let c4 = v(co4p) - v(co4n)
  let c5 = v(co5p) - v(co5n)
  let c6 = v(co6p) - v(co6n)
  let c7 = v(co7p) - v(co7n)
  let c8 = v(co8p) - v(co8n)
  let c9 = v(co9p) - v(co9n)
  wrdata ctran1.txt c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
  let clk_ns_m1 = tcf * 1e9
  print clk_ns_m1
  alterparam modev=0
  alterparam tper=100n
  reset
  dc vx -80 80 0.05
  let z1 = v(i1p) - v(i1n)
  let z8 = v(i8p) - v(i8n)
  let z15 = v(i15p) - v(i15n)
  wrdata static0.txt z1 z8 z15
  let c0 = v(co0p) - v(co0n)
  let c1 = v(co1p) - v(co1n)
  let c2 = v(co2p) - v(co2n)
  let c3 = v(co3p) - v(co3n)
  let c4 = v(co4p) - v(co4n)
  let c5 = v(co5p) - v(co5n)
  let c6 = v(co6p) - v(co6n)
  let c7 = v(co7p) - v(co7n)
  let c8 = v(co8p) - v(co8n)
  let c9 = v(co9p) - v(co9n)
  wrdata cstatic0.txt c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
  tran 20p 330n
  meas tran tcf trig v(clkf) val=0.6 rise=1 targ v(clkc) val=0.6 rise=1
  let z1 = v(i1p) - v(i1n)
  let z8 = v(i8p) - v(i8n)
  let z15 = v(i15p) - v(i15n)
  wrdata tran0.txt z1 z8 z15
  let c0 = v(co0p) - v(co0n)
  let c1 = v(co1p) - v(co1n)
  let c2 = v(co2p) - v(co2n)
  let c3 = v(co3p) - v(co3n)
  let c4 = v(co4p) - v(co4n)
  let c5 = v(co5p) - v(co5n)
  let c6 = v(co6p) - v(co6n)
  let c7 = v(co7p) - v(co7n)
  let c8 = v(co8p) - v(co8n)
  let c9 = v(co9p) - v(co9n)
  wrdata ctran0.txt c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
  let clk_ns_m0 = tcf * 1e9
  print clk_ns_m0
.endc
.end
