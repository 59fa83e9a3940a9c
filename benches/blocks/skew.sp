* skew block bench: coarse/fine skew in positions on a steady full-scale 4.9 MHz sine, both modes
* The front end (tusfold_fe) and the coarse delay line (cdelay, loaded by ten coarse latches held in reset)
* see the same sine (63.5 LSB about x = 64, 4.9 MHz), the clock generator gives CLKC after CLKF. A DC
* sweep first finds the static crossings of interpolator outputs 1, 8 and 15 (they reach both peaks of the
* sine and its middle). In the transient, after 80 ns (more than five time constants of the coarse line at
* MODE=0), each time t at which one of those outputs crosses zero is a moment at which the fine latches
* would read the position of that static crossing; the coarse latches, firing CLKC-after-CLKF later, read
* the position that INPD - INND holds then. skew = coarse position - static crossing, in positions, so it
* holds the two paths' delays, the line's loss of amplitude and the fine path's dynamic errors alike.
* The encoder takes coarse errors of -7 to +9 positions: the worst skew of either sign, plus about three
* sigma of the coarse latches' offset (about one position each), must stay within 5 for a margin of 2.
* The deck writes the sweeps and the transients (static*.txt, tran*.txt); scripts/skew.py runs it and
* forms the figures with tusfold.measure.coarse_fine_skew: python3 scripts/skew.py --corner tt.
* the drawn core, extracted (make extract): its wires as drawn, not estimated
.include $ROOT/build/extracted/core.merged.spice
.include $ROOT/cells/pamp.sp
.include $ROOT/cells/evenfold.sp
.include $ROOT/cells/interp.sp
.include $ROOT/cells/bias.sp
.include $ROOT/cells/cdelay.sp
.include $ROOT/cells/clatch.sp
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
xfe vdda 0 inp inn reft refb ibias pd mode i0p i0n i1p i1n i2p i2n i3p i3n i4p i4n i5p i5n i6p i6n i7p i7n i8p i8n i9p i9n i10p i10n i11p i11n i12p i12n i13p i13n i14p i14n i15p i15n r0p r0n r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n r8p r8n r9p r9n tusfold_fe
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
* the coarse delay line with its ten latches (clock low: reset) and their reference straps
xcdl inp inn inpd innd mode vdda 0 cdelay
xcl0 inpd innd r0p r0n 0 q0 qb0 vdda 0 clatch
xcl1 inpd innd r1p r1n 0 q1 qb1 vdda 0 clatch
xcl2 inpd innd r2p r2n 0 q2 qb2 vdda 0 clatch
xcl3 inpd innd r3p r3n 0 q3 qb3 vdda 0 clatch
xcl4 inpd innd r4p r4n 0 q4 qb4 vdda 0 clatch
xcl5 inpd innd r5p r5n 0 q5 qb5 vdda 0 clatch
xcl6 inpd innd r6p r6n 0 q6 qb6 vdda 0 clatch
xcl7 inpd innd r7p r7n 0 q7 qb7 vdda 0 clatch
xcl8 inpd innd r8p r8n 0 q8 qb8 vdda 0 clatch
xcl9 inpd innd r9p r9n 0 q9 qb9 vdda 0 clatch
* the clock generator, CLK 0..VDDD behind 50 ohm with 100 ps edges, loaded as in the top netlist
vclk clk_s 0 pulse(0 {vdd} 2n 100p 100p {tper/2-100p} {tper})
rclk clk_s clk 50
ven en 0 {vdd}
xclk clk en pd mode clkf clkc vdda 0 clkgen
cclkf clkf 0 350f
cclkc clkc 0 250f
.options method=gear klu
.control
save v(i1p) v(i1n) v(i8p) v(i8n) v(i15p) v(i15n) v(inpd) v(innd) v(clkf) v(clkc)
  alterparam modev=1
  alterparam tper=25n
  reset
  dc vx -65.5 65.5 0.05
  let z1 = v(i1p) - v(i1n)
  let z8 = v(i8p) - v(i8n)
  let z15 = v(i15p) - v(i15n)
  wrdata static1.txt z1 z8 z15
  tran 20p 330n
  meas tran tcf trig v(clkf) val=0.6 rise=1 targ v(clkc) val=0.6 rise=1
  let z1 = v(i1p) - v(i1n)
  let z8 = v(i8p) - v(i8n)
  let z15 = v(i15p) - v(i15n)
  let zc = (v(inpd) - v(innd)) / 7.8125e-3 + 64
  wrdata tran1.txt z1 z8 z15 zc
  let clk_ns_m1 = tcf * 1e9
  print clk_ns_m1
  alterparam modev=0
  alterparam tper=100n
  reset
  dc vx -65.5 65.5 0.05
  let z1 = v(i1p) - v(i1n)
  let z8 = v(i8p) - v(i8n)
  let z15 = v(i15p) - v(i15n)
  wrdata static0.txt z1 z8 z15
  tran 20p 330n
  meas tran tcf trig v(clkf) val=0.6 rise=1 targ v(clkc) val=0.6 rise=1
  let z1 = v(i1p) - v(i1n)
  let z8 = v(i8p) - v(i8n)
  let z15 = v(i15p) - v(i15n)
  let zc = (v(inpd) - v(innd)) / 7.8125e-3 + 64
  wrdata tran0.txt z1 z8 z15 zc
  let clk_ns_m0 = tcf * 1e9
  print clk_ns_m0
.endc
.end
