* interp bench (DR-9): second even-folding stage and x8 interpolator, swept in position x, at MODE=1 and MODE=0
* G_n = gcm + (amp/2) sin(2 pi (x - 8n)/64) on the P side, minus on the N side (n = -1, 0, 1, 2): +-0.3 V differential
* about VDDA - 0.21 V, as EF1 now gives them (a sine stands in for G, which EF1 flattens at its peaks). Each from an
* ideal source behind EF1's load, 2.6 kohm at MODE=1 and 10.4 kohm at MODE=0 (where EF1 quadruples it); every output
* loaded by one fine latch (held in reset, CLK low) and 10 fF of wire. MODE=1: the VB unit at 2 uA, MODEB low;
* MODE=0: the VB unit at 1 uA (the tails halve), MODEB high (the loads double).
* Prints, at MODE=1 and again at MODE=0 (names ending in _mode0): the worst zero-crossing error of the 16 outputs
* (positions), weight error, output levels, drain headroom, bandwidth near a crossing, supply current and
* power-down current (from a transient, 1 us after PDB falls).
.include $ROOT/cells/interp.sp
.include $ROOT/cells/flatch.sp
.param modev=1
.param amp=0.3
.param gcm={vdd-0.21}
.param rg={2.6k*(4-3*modev)}
vdda vdda 0 {vdd}
* the load latches on their own supply, so i(vdda) is the interpolator's alone
vddl vddl 0 {vdd}
* PDB high, low from 200 ns on (the transient only: dc and ac see its value at 0)
vpdb pdb 0 pwl(0 {vdd} 200n {vdd} 201n 0)
vmodeb modeb 0 {(1-modev)*vdd}
* latch clock held low (reset, the tracking state); .ic sets each SR latch, which a symmetric start leaves metastable
vclk clk 0 0
* bias: the bias block's VB unit, w=1u l=2u at 2 uA (MODE=1) or 1 uA (MODE=0)
ivb 0 vb {1u+modev*1u}
xmb vb vb 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* position x in LSB (ac 1 = one position)
vx x 0 dc 0 ac 1
bsGM1p sGM1p 0 v = gcm + amp/2*sin(2*3.14159265358979*(v(x)-(-8))/64)
bsGM1n sGM1n 0 v = gcm - amp/2*sin(2*3.14159265358979*(v(x)-(-8))/64)
rsGM1p sGM1p GM1p {rg}
rsGM1n sGM1n GM1n {rg}
bsG0p sG0p 0 v = gcm + amp/2*sin(2*3.14159265358979*(v(x)-(0))/64)
bsG0n sG0n 0 v = gcm - amp/2*sin(2*3.14159265358979*(v(x)-(0))/64)
rsG0p sG0p G0p {rg}
rsG0n sG0n G0n {rg}
bsG1p sG1p 0 v = gcm + amp/2*sin(2*3.14159265358979*(v(x)-(8))/64)
bsG1n sG1n 0 v = gcm - amp/2*sin(2*3.14159265358979*(v(x)-(8))/64)
rsG1p sG1p G1p {rg}
rsG1n sG1n G1n {rg}
bsG2p sG2p 0 v = gcm + amp/2*sin(2*3.14159265358979*(v(x)-(16))/64)
bsG2n sG2n 0 v = gcm - amp/2*sin(2*3.14159265358979*(v(x)-(16))/64)
rsG2p sG2p G2p {rg}
rsG2n sG2n G2n {rg}
xi GM1P GM1N G0P G0N G1P G1N G2P G2N I0P I0N I1P I1N I2P I2N I3P I3N I4P I4N I5P I5N I6P I6N I7P I7N I8P I8N I9P I9N I10P I10N I11P I11N I12P I12N I13P I13N I14P I14N I15P I15N VB PDB MODEB VDDA 0 interp
xl0 I0P I0N clk q0 qb0 vddl 0 flatch
xcw0p I0P 0 cparasitic c=10f
xcw0n I0N 0 cparasitic c=10f
xl1 I1P I1N clk q1 qb1 vddl 0 flatch
xcw1p I1P 0 cparasitic c=10f
xcw1n I1N 0 cparasitic c=10f
xl2 I2P I2N clk q2 qb2 vddl 0 flatch
xcw2p I2P 0 cparasitic c=10f
xcw2n I2N 0 cparasitic c=10f
xl3 I3P I3N clk q3 qb3 vddl 0 flatch
xcw3p I3P 0 cparasitic c=10f
xcw3n I3N 0 cparasitic c=10f
xl4 I4P I4N clk q4 qb4 vddl 0 flatch
xcw4p I4P 0 cparasitic c=10f
xcw4n I4N 0 cparasitic c=10f
xl5 I5P I5N clk q5 qb5 vddl 0 flatch
xcw5p I5P 0 cparasitic c=10f
xcw5n I5N 0 cparasitic c=10f
xl6 I6P I6N clk q6 qb6 vddl 0 flatch
xcw6p I6P 0 cparasitic c=10f
xcw6n I6N 0 cparasitic c=10f
xl7 I7P I7N clk q7 qb7 vddl 0 flatch
xcw7p I7P 0 cparasitic c=10f
xcw7n I7N 0 cparasitic c=10f
xl8 I8P I8N clk q8 qb8 vddl 0 flatch
xcw8p I8P 0 cparasitic c=10f
xcw8n I8N 0 cparasitic c=10f
xl9 I9P I9N clk q9 qb9 vddl 0 flatch
xcw9p I9P 0 cparasitic c=10f
xcw9n I9N 0 cparasitic c=10f
xl10 I10P I10N clk q10 qb10 vddl 0 flatch
xcw10p I10P 0 cparasitic c=10f
xcw10n I10N 0 cparasitic c=10f
xl11 I11P I11N clk q11 qb11 vddl 0 flatch
xcw11p I11P 0 cparasitic c=10f
xcw11n I11N 0 cparasitic c=10f
xl12 I12P I12N clk q12 qb12 vddl 0 flatch
xcw12p I12P 0 cparasitic c=10f
xcw12n I12N 0 cparasitic c=10f
xl13 I13P I13N clk q13 qb13 vddl 0 flatch
xcw13p I13P 0 cparasitic c=10f
xcw13n I13N 0 cparasitic c=10f
xl14 I14P I14N clk q14 qb14 vddl 0 flatch
xcw14p I14P 0 cparasitic c=10f
xcw14n I14N 0 cparasitic c=10f
xl15 I15P I15N clk q15 qb15 vddl 0 flatch
xcw15p I15P 0 cparasitic c=10f
xcw15n I15N 0 cparasitic c=10f
.ic v(q0)=0 v(qb0)={vdd} v(q1)=0 v(qb1)={vdd} v(q2)=0 v(qb2)={vdd} v(q3)=0 v(qb3)={vdd} v(q4)=0 v(qb4)={vdd} v(q5)=0 v(qb5)={vdd} v(q6)=0 v(qb6)={vdd} v(q7)=0 v(qb7)={vdd} v(q8)=0 v(qb8)={vdd} v(q9)=0 v(qb9)={vdd} v(q10)=0 v(qb10)={vdd} v(q11)=0 v(qb11)={vdd} v(q12)=0 v(qb12)={vdd} v(q13)=0 v(qb13)={vdd} v(q14)=0 v(qb14)={vdd} v(q15)=0 v(qb15)={vdd}
.options method=gear reltol=1e-4
.control
set noaskquit
foreach m 1 0
  alterparam modev=$m
  reset
  dc vx -2 34 0.05
  let e = unitvec(32)
  let cm = unitvec(16)
  let d0 = v(i0p) - v(i0n)
  let r0 = 999
  let f0 = 999
  meas dc r0 when d0=0 rise=1 from=-6
  meas dc f0 when d0=0 fall=1 from=10
  meas dc c0 find v(i0p) when d0=0 rise=1 from=-6
  let e[0] = r0 - 0
  let e[1] = f0 - 16
  let cm[0] = c0
  let d1 = v(i1p) - v(i1n)
  let r1 = 999
  let f1 = 999
  meas dc r1 when d1=0 rise=1 from=-5
  meas dc f1 when d1=0 fall=1 from=11
  meas dc c1 find v(i1p) when d1=0 rise=1 from=-5
  let e[2] = r1 - 1
  let e[3] = f1 - 17
  let cm[1] = c1
  let d2 = v(i2p) - v(i2n)
  let r2 = 999
  let f2 = 999
  meas dc r2 when d2=0 rise=1 from=-4
  meas dc f2 when d2=0 fall=1 from=12
  meas dc c2 find v(i2p) when d2=0 rise=1 from=-4
  let e[4] = r2 - 2
  let e[5] = f2 - 18
  let cm[2] = c2
  let d3 = v(i3p) - v(i3n)
  let r3 = 999
  let f3 = 999
  meas dc r3 when d3=0 rise=1 from=-3
  meas dc f3 when d3=0 fall=1 from=13
  meas dc c3 find v(i3p) when d3=0 rise=1 from=-3
  let e[6] = r3 - 3
  let e[7] = f3 - 19
  let cm[3] = c3
  let d4 = v(i4p) - v(i4n)
  let r4 = 999
  let f4 = 999
  meas dc r4 when d4=0 rise=1 from=-2
  meas dc f4 when d4=0 fall=1 from=14
  meas dc c4 find v(i4p) when d4=0 rise=1 from=-2
  let e[8] = r4 - 4
  let e[9] = f4 - 20
  let cm[4] = c4
  let d5 = v(i5p) - v(i5n)
  let r5 = 999
  let f5 = 999
  meas dc r5 when d5=0 rise=1 from=-1
  meas dc f5 when d5=0 fall=1 from=15
  meas dc c5 find v(i5p) when d5=0 rise=1 from=-1
  let e[10] = r5 - 5
  let e[11] = f5 - 21
  let cm[5] = c5
  let d6 = v(i6p) - v(i6n)
  let r6 = 999
  let f6 = 999
  meas dc r6 when d6=0 rise=1 from=0
  meas dc f6 when d6=0 fall=1 from=16
  meas dc c6 find v(i6p) when d6=0 rise=1 from=0
  let e[12] = r6 - 6
  let e[13] = f6 - 22
  let cm[6] = c6
  let d7 = v(i7p) - v(i7n)
  let r7 = 999
  let f7 = 999
  meas dc r7 when d7=0 rise=1 from=1
  meas dc f7 when d7=0 fall=1 from=17
  meas dc c7 find v(i7p) when d7=0 rise=1 from=1
  let e[14] = r7 - 7
  let e[15] = f7 - 23
  let cm[7] = c7
  let d8 = v(i8p) - v(i8n)
  let r8 = 999
  let f8 = 999
  meas dc r8 when d8=0 rise=1 from=2
  meas dc f8 when d8=0 fall=1 from=18
  meas dc c8 find v(i8p) when d8=0 rise=1 from=2
  let e[16] = r8 - 8
  let e[17] = f8 - 24
  let cm[8] = c8
  let d9 = v(i9p) - v(i9n)
  let r9 = 999
  let f9 = 999
  meas dc r9 when d9=0 rise=1 from=3
  meas dc f9 when d9=0 fall=1 from=19
  meas dc c9 find v(i9p) when d9=0 rise=1 from=3
  let e[18] = r9 - 9
  let e[19] = f9 - 25
  let cm[9] = c9
  let d10 = v(i10p) - v(i10n)
  let r10 = 999
  let f10 = 999
  meas dc r10 when d10=0 rise=1 from=4
  meas dc f10 when d10=0 fall=1 from=20
  meas dc c10 find v(i10p) when d10=0 rise=1 from=4
  let e[20] = r10 - 10
  let e[21] = f10 - 26
  let cm[10] = c10
  let d11 = v(i11p) - v(i11n)
  let r11 = 999
  let f11 = 999
  meas dc r11 when d11=0 rise=1 from=5
  meas dc f11 when d11=0 fall=1 from=21
  meas dc c11 find v(i11p) when d11=0 rise=1 from=5
  let e[22] = r11 - 11
  let e[23] = f11 - 27
  let cm[11] = c11
  let d12 = v(i12p) - v(i12n)
  let r12 = 999
  let f12 = 999
  meas dc r12 when d12=0 rise=1 from=6
  meas dc f12 when d12=0 fall=1 from=22
  meas dc c12 find v(i12p) when d12=0 rise=1 from=6
  let e[24] = r12 - 12
  let e[25] = f12 - 28
  let cm[12] = c12
  let d13 = v(i13p) - v(i13n)
  let r13 = 999
  let f13 = 999
  meas dc r13 when d13=0 rise=1 from=7
  meas dc f13 when d13=0 fall=1 from=23
  meas dc c13 find v(i13p) when d13=0 rise=1 from=7
  let e[26] = r13 - 13
  let e[27] = f13 - 29
  let cm[13] = c13
  let d14 = v(i14p) - v(i14n)
  let r14 = 999
  let f14 = 999
  meas dc r14 when d14=0 rise=1 from=8
  meas dc f14 when d14=0 fall=1 from=24
  meas dc c14 find v(i14p) when d14=0 rise=1 from=8
  let e[28] = r14 - 14
  let e[29] = f14 - 30
  let cm[14] = c14
  let d15 = v(i15p) - v(i15n)
  let r15 = 999
  let f15 = 999
  meas dc r15 when d15=0 rise=1 from=9
  meas dc f15 when d15=0 fall=1 from=25
  meas dc c15 find v(i15p) when d15=0 rise=1 from=9
  let e[30] = r15 - 15
  let e[31] = f15 - 31
  let cm[15] = c15
  let zc_err = vecmax(abs(e))
  if $m = 1
    print zc_err
  else
    let zc_err_mode0 = zc_err
    print zc_err_mode0
  end
* weight error: outputs 0 and 8 carry F_0 and F_1 alone; cos(pi j/16) d0 + sin(pi j/16) d8 (or cos d8 - sin d0) is the
* ideal-weight output for this block's own F shapes, so its crossings minus the outputs' isolate the weights' unit
* counts (within 0.062 LSB of the ideal) and drain effects
  let we = unitvec(28)
  let u1 = 0.980785*d0 + 0.195090*d8
  let ur1 = 999
  let uf1 = 999
  meas dc ur1 when u1=0 rise=1 from=-5
  meas dc uf1 when u1=0 fall=1 from=11
  let we[0] = r1 - ur1
  let we[1] = f1 - uf1
  let u2 = 0.923880*d0 + 0.382683*d8
  let ur2 = 999
  let uf2 = 999
  meas dc ur2 when u2=0 rise=1 from=-4
  meas dc uf2 when u2=0 fall=1 from=12
  let we[2] = r2 - ur2
  let we[3] = f2 - uf2
  let u3 = 0.831470*d0 + 0.555570*d8
  let ur3 = 999
  let uf3 = 999
  meas dc ur3 when u3=0 rise=1 from=-3
  meas dc uf3 when u3=0 fall=1 from=13
  let we[4] = r3 - ur3
  let we[5] = f3 - uf3
  let u4 = 0.707107*d0 + 0.707107*d8
  let ur4 = 999
  let uf4 = 999
  meas dc ur4 when u4=0 rise=1 from=-2
  meas dc uf4 when u4=0 fall=1 from=14
  let we[6] = r4 - ur4
  let we[7] = f4 - uf4
  let u5 = 0.555570*d0 + 0.831470*d8
  let ur5 = 999
  let uf5 = 999
  meas dc ur5 when u5=0 rise=1 from=-1
  meas dc uf5 when u5=0 fall=1 from=15
  let we[8] = r5 - ur5
  let we[9] = f5 - uf5
  let u6 = 0.382683*d0 + 0.923880*d8
  let ur6 = 999
  let uf6 = 999
  meas dc ur6 when u6=0 rise=1 from=0
  meas dc uf6 when u6=0 fall=1 from=16
  let we[10] = r6 - ur6
  let we[11] = f6 - uf6
  let u7 = 0.195090*d0 + 0.980785*d8
  let ur7 = 999
  let uf7 = 999
  meas dc ur7 when u7=0 rise=1 from=1
  meas dc uf7 when u7=0 fall=1 from=17
  let we[12] = r7 - ur7
  let we[13] = f7 - uf7
  let u9 = 0.980785*d8 - 0.195090*d0
  let ur9 = 999
  let uf9 = 999
  meas dc ur9 when u9=0 rise=1 from=3
  meas dc uf9 when u9=0 fall=1 from=19
  let we[14] = r9 - ur9
  let we[15] = f9 - uf9
  let u10 = 0.923880*d8 - 0.382683*d0
  let ur10 = 999
  let uf10 = 999
  meas dc ur10 when u10=0 rise=1 from=4
  meas dc uf10 when u10=0 fall=1 from=20
  let we[16] = r10 - ur10
  let we[17] = f10 - uf10
  let u11 = 0.831470*d8 - 0.555570*d0
  let ur11 = 999
  let uf11 = 999
  meas dc ur11 when u11=0 rise=1 from=5
  meas dc uf11 when u11=0 fall=1 from=21
  let we[18] = r11 - ur11
  let we[19] = f11 - uf11
  let u12 = 0.707107*d8 - 0.707107*d0
  let ur12 = 999
  let uf12 = 999
  meas dc ur12 when u12=0 rise=1 from=6
  meas dc uf12 when u12=0 fall=1 from=22
  let we[20] = r12 - ur12
  let we[21] = f12 - uf12
  let u13 = 0.555570*d8 - 0.831470*d0
  let ur13 = 999
  let uf13 = 999
  meas dc ur13 when u13=0 rise=1 from=7
  meas dc uf13 when u13=0 fall=1 from=23
  let we[22] = r13 - ur13
  let we[23] = f13 - uf13
  let u14 = 0.382683*d8 - 0.923880*d0
  let ur14 = 999
  let uf14 = 999
  meas dc ur14 when u14=0 rise=1 from=8
  meas dc uf14 when u14=0 fall=1 from=24
  let we[24] = r14 - ur14
  let we[25] = f14 - uf14
  let u15 = 0.195090*d8 - 0.980785*d0
  let ur15 = 999
  let uf15 = 999
  meas dc ur15 when u15=0 rise=1 from=9
  meas dc uf15 when u15=0 fall=1 from=25
  let we[26] = r15 - ur15
  let we[27] = f15 - uf15
  let weight_err = vecmax(abs(we))
  if $m = 1
    print weight_err
  else
    let weight_err_mode0 = weight_err
    print weight_err_mode0
  end
  let zc_err_mean = mean(e)
  if $m = 1
    print zc_err_mean
  else
    let zc_err_mean_mode0 = zc_err_mean
    print zc_err_mean_mode0
  end
  let hi = unitvec(32)
  let lo = unitvec(32)
  let hi[0] = vecmax(v(i0p))
  let lo[0] = vecmin(v(i0p))
  let hi[1] = vecmax(v(i0n))
  let lo[1] = vecmin(v(i0n))
  let hi[2] = vecmax(v(i1p))
  let lo[2] = vecmin(v(i1p))
  let hi[3] = vecmax(v(i1n))
  let lo[3] = vecmin(v(i1n))
  let hi[4] = vecmax(v(i2p))
  let lo[4] = vecmin(v(i2p))
  let hi[5] = vecmax(v(i2n))
  let lo[5] = vecmin(v(i2n))
  let hi[6] = vecmax(v(i3p))
  let lo[6] = vecmin(v(i3p))
  let hi[7] = vecmax(v(i3n))
  let lo[7] = vecmin(v(i3n))
  let hi[8] = vecmax(v(i4p))
  let lo[8] = vecmin(v(i4p))
  let hi[9] = vecmax(v(i4n))
  let lo[9] = vecmin(v(i4n))
  let hi[10] = vecmax(v(i5p))
  let lo[10] = vecmin(v(i5p))
  let hi[11] = vecmax(v(i5n))
  let lo[11] = vecmin(v(i5n))
  let hi[12] = vecmax(v(i6p))
  let lo[12] = vecmin(v(i6p))
  let hi[13] = vecmax(v(i6n))
  let lo[13] = vecmin(v(i6n))
  let hi[14] = vecmax(v(i7p))
  let lo[14] = vecmin(v(i7p))
  let hi[15] = vecmax(v(i7n))
  let lo[15] = vecmin(v(i7n))
  let hi[16] = vecmax(v(i8p))
  let lo[16] = vecmin(v(i8p))
  let hi[17] = vecmax(v(i8n))
  let lo[17] = vecmin(v(i8n))
  let hi[18] = vecmax(v(i9p))
  let lo[18] = vecmin(v(i9p))
  let hi[19] = vecmax(v(i9n))
  let lo[19] = vecmin(v(i9n))
  let hi[20] = vecmax(v(i10p))
  let lo[20] = vecmin(v(i10p))
  let hi[21] = vecmax(v(i10n))
  let lo[21] = vecmin(v(i10n))
  let hi[22] = vecmax(v(i11p))
  let lo[22] = vecmin(v(i11p))
  let hi[23] = vecmax(v(i11n))
  let lo[23] = vecmin(v(i11n))
  let hi[24] = vecmax(v(i12p))
  let lo[24] = vecmin(v(i12p))
  let hi[25] = vecmax(v(i12n))
  let lo[25] = vecmin(v(i12n))
  let hi[26] = vecmax(v(i13p))
  let lo[26] = vecmin(v(i13p))
  let hi[27] = vecmax(v(i13n))
  let lo[27] = vecmin(v(i13n))
  let hi[28] = vecmax(v(i14p))
  let lo[28] = vecmin(v(i14p))
  let hi[29] = vecmax(v(i14n))
  let lo[29] = vecmin(v(i14n))
  let hi[30] = vecmax(v(i15p))
  let lo[30] = vecmin(v(i15p))
  let hi[31] = vecmax(v(i15n))
  let lo[31] = vecmin(v(i15n))
  let out_max = vecmax(hi)
  let out_min = vecmin(lo)
  let cs = unitvec(2)
  let cs[0] = vecmax(v(xi.s0))
  let cs[1] = vecmax(v(xi.s1))
  let cs_max = vecmax(cs)
  let ds_margin = out_min - cs_max
  let cm_cross_min = vecmin(cm)
  let cm_cross_max = vecmax(cm)
  let slope = deriv(d4)
  meas dc slope4 find slope at=4
  let slope_mv_per_pos = 1000*slope4
  if $m = 1
    print out_max out_min cs_max ds_margin cm_cross_min cm_cross_max slope_mv_per_pos
  else
    let out_max_mode0 = out_max
    let out_min_mode0 = out_min
    let cs_max_mode0 = cs_max
    let ds_margin_mode0 = ds_margin
    let cm_cross_min_mode0 = cm_cross_min
    let cm_cross_max_mode0 = cm_cross_max
    let slope_mv_per_pos_mode0 = slope_mv_per_pos
    print out_max_mode0 out_min_mode0 cs_max_mode0 ds_margin_mode0 cm_cross_min_mode0 cm_cross_max_mode0 slope_mv_per_pos_mode0
  end
* small-signal bandwidth per position near the crossings of outputs 0 and 4, with and without the EF1 load's resistance in the sources
  alter vx dc=0.0
  ac dec 40 1e6 1e10
  let g = db(v(i0p) - v(i0n))
  let g0 = g[0]
  let bwx = 0
  meas ac bwx when g=g0-3 fall=1
  set bw0 = "$&bwx"
  alter vx dc=4.0
  ac dec 40 1e6 1e10
  let g = db(v(i4p) - v(i4n))
  let g0 = g[0]
  let bwx = 0
  meas ac bwx when g=g0-3 fall=1
  set bw1 = "$&bwx"
  let bws = unitvec(2)
  let bws[0] = $bw0
  let bws[1] = $bw1
  let bw_src_mhz = vecmin(bws)/1e6
  if $m = 1
    print bw_src_mhz
  else
    let bw_src_mhz_mode0 = bw_src_mhz
    print bw_src_mhz_mode0
  end
  alter rsGM1p = 1m
  alter rsGM1n = 1m
  alter rsG0p = 1m
  alter rsG0n = 1m
  alter rsG1p = 1m
  alter rsG1n = 1m
  alter rsG2p = 1m
  alter rsG2n = 1m
  alter vx dc=0.0
  ac dec 40 1e6 1e10
  let g = db(v(i0p) - v(i0n))
  let g0 = g[0]
  let bwx = 0
  meas ac bwx when g=g0-3 fall=1
  set bw0 = "$&bwx"
  alter vx dc=4.0
  ac dec 40 1e6 1e10
  let g = db(v(i4p) - v(i4n))
  let g0 = g[0]
  let bwx = 0
  meas ac bwx when g=g0-3 fall=1
  set bw1 = "$&bwx"
  let bws = unitvec(2)
  let bws[0] = $bw0
  let bws[1] = $bw1
  let bw_out_mhz = vecmin(bws)/1e6
  if $m = 1
    print bw_out_mhz
  else
    let bw_out_mhz_mode0 = bw_out_mhz
    print bw_out_mhz_mode0
  end
  alter vx dc=4
* supply current, then the power-down current 0.9-1.0 us after PDB falls, from one transient
  tran 2n 1.2u
  meas tran i1 avg i(vdda) from=150n to=200n
  meas tran ipd1 avg i(vdda) from=1.1u to=1.2u
  let idd_ua = -1e6*i1
  let ipd_ua = -1e6*ipd1
  let p_mw = idd_ua*vecmax(v(vdda))/1000
  if $m = 1
    let idd_mode1_ua = idd_ua
    let p_mode1_mw = p_mw
    print idd_mode1_ua ipd_ua p_mode1_mw
  else
    let idd_mode0_ua = idd_ua
    let ipd_ua_mode0 = ipd_ua
    let p_mode0_mw = p_mw
    print idd_mode0_ua ipd_ua_mode0 p_mode0_mw
  end
end
.endc
.end
