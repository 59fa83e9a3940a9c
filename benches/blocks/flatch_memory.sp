* flatch_memory block bench: a fine latch's decision must not depend on its last decision
* The inputs are driven as the interpolator drives them (15.6 kohm loads to a common mode of 1.0 V,
* 45 fF on each node), the clock comes through two inverters at 40 MHz, and the latch starts holding
* Q = 0. For each differential input (+-2, +-1, +-0.5, +-0.2 mV) it decides six times; a latch
* without memory gives six ones for a positive input and six zeros for a negative one. A decision
* that follows the last one (the NAND SR latch on the raw StrongARM outputs did: 1, 0, 1, 0 for
* +-1 mV) shows as wrong_decisions > 0.
.include $ROOT/cells/flatch.sp
.param vdiff=2m
vdda vdda 0 {vdd}
vsp sp 0 {1.0+vdiff/2}
vsn sn 0 {1.0-vdiff/2}
rp sp inp 15.6k
rn sn inn 15.6k
cp inp 0 45f
cn inn 0 45f
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
rclk clk_s clk0 50
xi1p c1 clk0 vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xi1n c1 clk0 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi2p clk c1 vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xi2n clk c1 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdut inp inn clk q qb vdda 0 flatch
.ic v(q)=0 v(qb)={vdd}
.options method=gear
.control
let wrong = 0
foreach v 2m 1m 0.5m 0.2m -0.2m -0.5m -1m -2m
  alterparam vdiff=$v
  reset
  tran 25p 160n
  let vq = v(q)
  foreach k 0 1 2 3 4 5
    let tk = 5e-9 + $k * 25e-9 + 10e-9
    meas tran qk find vq at=$&tk
    if $v > 0
      if qk lt 0.6
        let wrong = wrong + 1
      end
    else
      if qk gt 0.6
        let wrong = wrong + 1
      end
    end
  end
end
let wrong_decisions = wrong
print wrong_decisions
.endc
.end
