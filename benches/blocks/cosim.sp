* cosim smoke deck: the encoder library (make cosim) in d_cosim, latch outputs from ideal sources
* Three positions, 40 MHz clock (rising at 5 ns + k 25 ns), f and c sampled on the falling edge,
* d on the next rising edge; rst falls and EN rises at 30 ns. The encoder holds d at 0 for its first
* samples after the release (wake hold at MODE = 1, the mode this deck runs in: a code first shows at the
* 6th rising edge with EN = 1, at 155-180 ns), so the first position lasts until 205 ns:
*   x = 37.5  (0-205 ns)    -> 0 at 150 ns (held), 37 at 200 ns   f0..f5 = 1, c0..c2 = 1
*   x = 85.5  (205-255 ns)  -> 85     f6..f15 = 1, c0..c5 = 1
*   x = 140.5 (255-285 ns)  -> 127    f0..f12 = 1, c0..c9 = 1 (over-range)
*   x = 37.5 with EN = 0 from 285 ns: d holds 127; rst rises at 335 ns (clock high): d = 0 at once.
* d_cosim takes its vector nodes most significant bit first: din[29] (mode) first, dout[6] first.

VCLK clk 0 PULSE(0 {vddd} 5n 100p 100p 12.4n 25n)
VRST rst 0 PWL(0 {vddd} 30n {vddd} 30.1n 0 335n 0 335.1n {vddd})
VMODE mode 0 {vddd}
VEN en 0 PWL(0 0 30n 0 30.1n {vddd} 285n {vddd} 285.1n 0)
* latch outputs, grouped by equal waveforms
VFA fa 0 PWL(0 {vddd} 205n {vddd} 205.1n 0 255n 0 255.1n {vddd})
VFB fb 0 PWL(0 0 205n 0 205.1n {vddd} 285n {vddd} 285.1n 0)
VFC fc 0 PWL(0 0 205n 0 205.1n {vddd} 255n {vddd} 255.1n 0)
VCA ca 0 {vddd}
VCB cb 0 PWL(0 0 205n 0 205.1n {vddd} 285n {vddd} 285.1n 0)
VCC cc 0 PWL(0 0 255n 0 255.1n {vddd} 285n {vddd} 285.1n 0)

AIN [mode rst en clk fa fb fc ca cb cc] [dmode drst den dclk dfa dfb dfc dca dcb dcc] bridge_in
* din = {mode, rst, en, clk, c9..c0, f15..f0}: f0-f5 = fa, f6-f12 = fb, f13-f15 = fc; c0-c2 = ca, c3-c5 = cb, c6-c9 = cc
AENC [dmode drst den dclk dcc dcc dcc dcc dcb dcb dcb dca dca dca dfc dfc dfc dfb dfb dfb dfb dfb dfb dfb dfa dfa dfa dfa dfa dfa] [dd6 dd5 dd4 dd3 dd2 dd1 dd0] encoder
AOUT [dd0 dd1 dd2 dd3 dd4 dd5 dd6] [d0 d1 d2 d3 d4 d5 d6] bridge_out
RL0 d0 0 1meg
RL1 d1 0 1meg
RL2 d2 0 1meg
RL3 d3 0 1meg
RL4 d4 0 1meg
RL5 d5 0 1meg
RL6 d6 0 1meg
* the code as a voltage: 1 V per code
BCODE code 0 V=(v(d0)+2*v(d1)+4*v(d2)+8*v(d3)+16*v(d4)+32*v(d5)+64*v(d6))/{vddd}
RCODE code 0 1meg

* bridge delays set explicitly (XSPICE defaults to 1 ns)
.model bridge_in adc_bridge (in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1e-12 fall_delay=1e-12)
.model bridge_out dac_bridge (out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=50e-12 t_fall=50e-12)
.model encoder d_cosim (simulation="$ROOT/build/cosim/tusfold_encoder_cosim.so")

.tran 0.1n 355n

.control
run
meas tran c_reset find v(code) at=25n
meas tran c_wake find v(code) at=150n
meas tran c_first find v(code) at=200n
meas tran c_second find v(code) at=250n
meas tran c_over find v(code) at=283n
meas tran c_hold find v(code) at=330n
meas tran c_clear find v(code) at=340n
let code_reset = floor(c_reset + 0.5)
let code_wake_hold = floor(c_wake + 0.5)
let code_x37 = floor(c_first + 0.5)
let code_x85 = floor(c_second + 0.5)
let code_x140 = floor(c_over + 0.5)
let code_en_hold = floor(c_hold + 0.5)
let code_after_rst = floor(c_clear + 0.5)
let smoke_failures = (code_reset ne 0) + (code_wake_hold ne 0) + (code_x37 ne 37) + (code_x85 ne 85) + (code_x140 ne 127)
let smoke_failures = smoke_failures + (code_en_hold ne 127) + (code_after_rst ne 0)
print code_reset code_wake_hold code_x37 code_x85 code_x140 code_en_hold code_after_rst smoke_failures
.endc
.end
