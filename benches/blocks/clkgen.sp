* clkgen bench: CLKF delay from CLK, CLKC - CLKF delay, edges, gating by PD and EN, VDDA current, both modes
* Two runs, MODE=1 at 40 MHz then MODE=0 at 10 MHz (tper = clock period). Sequence in periods:
* 0-2 power-down with the pin clock running, 2-10 running, 10-14 standby (EN=0), 14-16 running.
.include $ROOT/cells/clkgen.sp

.param mode_v=1 tper=25n
VDDA vdda 0 {vdd}
* pins: 0..VDDD behind 50 ohm, 100 ps edges; CLK high in the first half of each period after 5 ns
VCLK clk_s 0 PULSE(0 {vddd} 5n 100p 100p {tper/2-100p} {tper})
RCLK clk_s clk 50
VPD pd_s 0 PWL(0 {vddd} {2*tper} {vddd} {2*tper+100p} 0)
RPD pd_s pd 50
VEN en_s 0 PWL(0 {vddd} {10*tper} {vddd} {10*tper+100p} 0 {14*tper} 0 {14*tper+100p} {vddd})
REN en_s en 50
VMODE mode_s 0 {mode_v*vddd}
RMODE mode_s mode 50

XG clk en pd mode clkf clkc vdda 0 clkgen

* loads: 10 coarse latch clock inputs (12 fF each) and 16 fine ones, 100 fF of wire on each net
CLC clkc 0 120f
XCWC clkc 0 cparasitic c=100f
CLF clkf 0 192f
XCWF clkf 0 cparasitic c=100f

.options method=gear reltol=1e-4
.tran 5p 400n

.control
set ctl_modes = ( 1 0 )
let k = 0
foreach m $ctl_modes
  if $m = 0
    alterparam mode_v=0
    alterparam tper=100n
    reset
    tran 10p 1600n
    let t = 100e-9
  else
    run
    let t = 25e-9
  end
  let vh = v(vdda)[0]/2
  let v10 = 0.1*v(vdda)[0]
  let v90 = 0.9*v(vdda)[0]
  let ivdd = -i(VDDA)
  let t5 = 5*t
  let t6 = 6*t
  let t10 = 10*t
  let t11 = 11*t
  let t14 = 14*t
  let t1 = 1*t
  let t2 = 2*t
  meas tran d_clkf trig v(clk) val=$&vh rise=1 td=$&t5 targ v(clkf) val=$&vh rise=1 td=$&t5
  meas tran d_fc_r trig v(clkf) val=$&vh rise=1 td=$&t5 targ v(clkc) val=$&vh rise=1 td=$&t5
  meas tran d_fc_f trig v(clkf) val=$&vh fall=1 td=$&t5 targ v(clkc) val=$&vh fall=1 td=$&t5
  meas tran tr_c trig v(clkc) val=$&v10 rise=1 td=$&t5 targ v(clkc) val=$&v90 rise=1 td=$&t5
  meas tran tf_c trig v(clkc) val=$&v90 fall=1 td=$&t5 targ v(clkc) val=$&v10 fall=1 td=$&t5
  meas tran tr_f trig v(clkf) val=$&v10 rise=1 td=$&t5 targ v(clkf) val=$&v90 rise=1 td=$&t5
  meas tran tf_f trig v(clkf) val=$&v90 fall=1 td=$&t5 targ v(clkf) val=$&v10 fall=1 td=$&t5
  meas tran i_run avg ivdd from=$&t6 to=$&t10
  meas tran i_stby avg ivdd from=$&t11 to=$&t14
  meas tran i_pd avg ivdd from=$&t1 to=$&t2
  meas tran c_pd max v(clkc) from=0 to=$&t2
  meas tran f_pd max v(clkf) from=0 to=$&t2
  meas tran c_stby max v(clkc) from=$&t11 to=$&t14
  meas tran f_stby max v(clkf) from=$&t11 to=$&t14
  meas tran c_run max v(clkc) from=$&t6 to=$&t10
  meas tran f_run max v(clkf) from=$&t6 to=$&t10
  let stopped = (c_pd lt v10) & (f_pd lt v10) & (c_stby lt v10) & (f_stby lt v10) & (c_run gt v90) & (f_run gt v90)
  if $m = 1
    let clkf_delay_ns_m1 = d_clkf*1e9
    let c_after_f_rise_ns_m1 = d_fc_r*1e9
    let c_after_f_fall_ns_m1 = d_fc_f*1e9
    let clkc_rise_ps_m1 = tr_c*1e12
    let clkc_fall_ps_m1 = tf_c*1e12
    let clkf_rise_ps_m1 = tr_f*1e12
    let clkf_fall_ps_m1 = tf_f*1e12
    let idd_40mhz_ua = i_run*1e6
    let idd_stby_m1_na = i_stby*1e9
    let idd_pd_m1_na = i_pd*1e9
    let gating_ok_m1 = stopped
    print clkf_delay_ns_m1 c_after_f_rise_ns_m1 c_after_f_fall_ns_m1 clkc_rise_ps_m1 clkc_fall_ps_m1
    print clkf_rise_ps_m1 clkf_fall_ps_m1 idd_40mhz_ua idd_stby_m1_na idd_pd_m1_na gating_ok_m1
  else
    let clkf_delay_ns_m0 = d_clkf*1e9
    let c_after_f_rise_ns_m0 = d_fc_r*1e9
    let c_after_f_fall_ns_m0 = d_fc_f*1e9
    let clkc_rise_ps_m0 = tr_c*1e12
    let clkc_fall_ps_m0 = tf_c*1e12
    let clkf_rise_ps_m0 = tr_f*1e12
    let clkf_fall_ps_m0 = tf_f*1e12
    let idd_10mhz_ua = i_run*1e6
    let idd_stby_m0_na = i_stby*1e9
    let idd_pd_m0_na = i_pd*1e9
    let gating_ok_m0 = stopped
    print clkf_delay_ns_m0 c_after_f_rise_ns_m0 c_after_f_fall_ns_m0 clkc_rise_ps_m0 clkc_fall_ps_m0
    print clkf_rise_ps_m0 clkf_fall_ps_m0 idd_10mhz_ua idd_stby_m0_na idd_pd_m0_na gating_ok_m0
  end
end
.endc
.end
