# The real-number model

A real-number SystemVerilog model of the converter (`model/`, one module a block) whose parameters are
fitted at the bench's corner and mode from block runs of the transistor circuit (`tusfold/fit.py`), with
the project's encoder RTL (`rtl/tusfold_encoder.sv`) unchanged behind it. The model runs in Verilator
(the model bench and the recorded sweeps) and in Icarus (the encoder's self-checking bench, enc_tb).

## Equations

Input position x (LSB) and differential input Vid = INP - INN = (x - 64) * 7.8125 mV. All levels below are
differential voltages in volts; every stage ends in a first-order lag (its bandwidth), and each preamp cell reads Vid
through a delay of its own.

| block (module) | equation | parameters |
|---|---|---|
| ladder (`tusfold_m_ladder`) | tap difference D_k = T_k - T_(22-k), k = 0..22; coarse reference R_i = T(2+2i) - T(20-2i), i = 0..9 | `lad_d_k` (23), `cref_i` (10) |
| preamp cell j (`tusfold_m_preamp`), 23 tap cells j = k and 4 end cells j = 23..26 | y_j = A_j tanh((Vid(t - d_j) - D_ref(j) - o_j) / w_j), Vid delayed by d_j (`tusfold_m_delay`) | `pre_a_j`, `pre_w_j`, `pre_o_j`, `pre_d_j` (d_j, ns) |
| P sum q (`tusfold_m_psum`), i = q + 3 = 0..7 | P_i = b_i + sum over the cells of fold i of s_j y_j, then lag tau_p | `psum_b_i`, `tau_p_ns` |
| P amplifier (`tusfold_m_pamp`) | Q_i = a_i tanh((P_i - o_i) / v_i) + b_i, then lag tau_q | `pamp_a_i`, `pamp_o_i`, `pamp_v_i`, `pamp_b_i`, `tau_q_ns` |
| EF1 e = 0..3 (G[e] is G_-1, G_0, G_1, G_2) (`tusfold_m_evenfold`) | G[e] = a_e E(Q_e - oa_e, Q_(e+4) - ob_e; v_e) + b_e, then lag tau_g | `ef1_a_e`, `ef1_oa_e`, `ef1_ob_e`, `ef1_v_e`, `ef1_b_e`, `tau_g_ns` |
| EF2 and interpolation (`tusfold_m_interp`) | F_0 = E(G[0] - oa_0, G[2] - ob_0; v_0), that is EF(G_-1, G_1); F_1 = E(G[1] - oa_1, G[3] - ob_1; v_1), that is EF(G_0, G_2); I_k = c_k F_0 + s_k F_1 + b_k, k = 0..15, then lag tau_i | `ef2_oa_f`, `ef2_ob_f`, `ef2_v_f` (f = 0, 1), `int_c_k`, `int_s_k`, `int_b_k`, `tau_i_ns` |
| fine latch k (`tusfold_m_latch`) | at the rising edge of CLKF: Q_k = 1 when I_k > th, th = `fl_up_k` if Q_k was 0, `fl_dn_k` if it was 1 | `fl_up_k`, `fl_dn_k` |
| coarse delay line (`tusfold_m_cdelay`) | Vd = (1 + k) L(Vid) - k Vid, L a lag tau_cd: (1 - s k tau_cd) / (1 + s tau_cd), the lattice's (1 - s R C) / (1 + s R (C + CL)) with tau_cd = R (C + CL), k = C / (C + CL) | `tau_cd_ns`, `cd_k` |
| coarse preamp i (`tusfold_m_cpre`) | CO_i = a_i tanh(g_i (Vd - R_i - o_i) / a_i), then lag tau_cp | `cp_a_i`, `cp_g_i`, `cp_o_i`, `tau_cp_ns` |
| coarse latch i (`tusfold_m_latch`) | at the rising edge of CLKC: C_i = 1 when CO_i / g_i > th, th = `cl_up_i` or `cl_dn_i` as above (referred to the input) | `cl_up_i`, `cl_dn_i` |
| clock generator (`tusfold_m_clkgen`) | CLKF = CLK delayed by `clkf_ns`, CLKC = CLK delayed by `clkc_ns`, both held low while PD = 1 or EN = 0 | `clkf_ns`, `clkc_ns` |
| encoder | `rtl/tusfold_encoder.sv` as it is | - |

E is the even-folding cell's law, a max quad in weak inversion: E(a, b; v) = (cosh(a/v) - cosh(b/v)) /
(cosh(a/v) + cosh(b/v)), positive where |a| > |b|; the model and its twin evaluate it as
tanh((a + b)/2v) tanh((a - b)/2v), the same law without the overflow of cosh. The interpolation weights c_k,
s_k carry no unit; the fine thresholds are in the unit of I_k (volts).

The lag of time constant tau updates at every model step dt as y <- u + (y - u) exp(-dt / tau), the input
held over the step; a stage reads the lag's value of the step before, so on a ramp a lag delays by
dt / (1 - exp(-dt / tau)): dt at tau = 0 (no lag beyond the step) and about tau + dt/2 for tau much larger
than dt. The fit runs this discrete chain at the file's dt_ps, so the taus it writes hold the step's own delay,
and the model refuses a file fitted for another step. Until its first step each lag sits at its input. In
power-down (PD = 1) the lags take no step: the model has no wake-up, which the transistor wake bench holds.

A preamp cell's delay d_j takes Vid d_j back on the model's grid, linear between the steps: with m = floor(d_j / dt)
and f = d_j / dt - m, Vid(t - d_j) = (1 - f) Vid[n - m] + f Vid[n - m - 1], Vid[n] the input over step n (before the
first step the input at rest; d_j = 0 is Vid itself). Like a lag it moves at the steps (the P sum's lag reads the
step before) and takes no step in power-down. On a ramp the delay moves that cell's crossing of its P sum by d_j,
beside the lags. The delays carry the part of the front end's delay that depends on where along the range a P sum
crosses (each preamp's tap difference follows the input through the ladder's taps, which the preamps kick through
their gate capacitance); tau_p carries the part common to every cell.

The coarse line's lag L is the same discrete lag and adds its step; the direct term -k Vid is Vid as it stands, so
on a ramp the line delays by (1 + k) dt / (1 - exp(-dt / tau_cd)). k = 1 is the all-pass 2 / (1 + s tau) - 1;
the ten preamps' gates (CL) make k less than 1 in the circuit. On a ramp tau_cd and k trade against each other
about the line's delay (1 + k) tau_cd, and k shows only in the dip of Vd at the ramp's start (s tau_cd (k -
ln(1 + k)) below its rest, s the ramp's slope).

Reference points: Vid is the bench's source voltage, before the 50 ohm of the input pins (the taus hold the
pins' RC); clkf_ns and clkc_ns run from the CLK source's 50% crossing to CLKF's and CLKC's crossings of half
VDDA (cells/clkgen.sp drives both from one taper stage). A latch decides Q = 1 when its input exceeds its
threshold, the input being I_k for a fine latch and CO_i / g_i for a coarse one: the preamp's output referred to
the input, Vd - R_i - o_i near the crossing. A coarse threshold is the coarse preamp and its latch's together,
referred to the input about the preamp's own crossing (run e), so the preamp's offset o_i (run a) is not counted
twice. Where a latch's dn threshold lies above its up threshold it alternates with its last decision between
them, and where up lies above dn it holds its last decision between them; the two-threshold rule reproduces
both.

Cells and folds (the core's wiring, `cells/core.sp`): tap cell k (crossing at p = -24 + 8k) feeds P sum
k mod 8 with sign (-1)^(k div 8) and compares Vid with D_k; end cells j = 23, 24, 25, 26 cross near x =
-40, -32, 160, 168 with references D_0, D_0, D_22, D_22 and feed P6 (sign -1), P7 (-1), P7 (+1), P0 (-1).

## The parameter file

Plain text, one parameter a line as `name value` (value a real number, in volts unless the name ends in
`_ns` or `_ps`), `#` starts a comment line. It also holds `mode` (1 or 0), `dt_ps` (the step the taus were
fitted for) and a comment naming the corner and the runs it came from. Every parameter named in the table
must be there: a module that does not find its parameter stops the simulation with an error.

## The fit (tusfold/fit.py)

Block runs of the transistor circuit at the bench's corner and mode, through the same header and cells as the
sign-off's benches (the drawn core extracted, the other blocks' schematics), at most three ngspice runs side by
side:

| run | what | gives |
|---|---|---|
| a | DC sweep of the front end tusfold_fe, x = -16..144 in 0.25 LSB, every node of the chain: the taps, the coarse references R_iP, R_iN (internal nodes), P, Q, G, I and the coarse preamps' outputs CO_i | the static blocks, each fitted by least squares on its own input and output; each coarse preamp's crossing (o_i = crossing - R_i), its gain g_i (the slope at the crossing of a cubic through the points within 2 LSB) and its swing a_i (least squares over the sweep) |
| b | the front end, its outputs loaded by the 16 fine latches (clock low), on a 1.97 LSB/ns ramp from rest (the peak slope of a full-scale 4.9 MHz sine) | the preamp cells' delays pre_d and tau_p, then tau_q, tau_g, tau_i, stage by stage: the model's discrete chain on the same ramp crosses zero where the transistors' stage does (each P crossing on its own, the later stages in the mean over their crossings) |
| c | the coarse path as tusfold_fe wires it: cdelay on the inputs (behind 50 ohm), the ten coarse preamps on the ideal ladder's references (each behind 500 ohm), the bias cell and the top netlist's wires, each preamp's output loaded by a coarse latch (clock low); a DC sweep, then the ramp of run b held 25 ns at the top | tau_cd and cd_k by least squares of the model's line on INPD - INND over the ramp; then tau_cp, one for the ten preamps: the model's line, the preamps' static curves from this run's sweep and the lag cross zero as late as the transistors' CO_i, in the mean over the ten |
| d | clkgen loaded by its 26 latches (cells/flatch.sp: 16 on CLKF, 10 on CLKC) and the top netlist's wires, CLK behind 50 ohm with 100 ps edges | clkf_ns, clkc_ns |
| e | each of the 16 fine latches, and each coarse preamp into its latch (with the bias cell, its inputs behind the line's through arms, its references at run a's R_iP, R_iN), in a deck of its own, clocked at the mode's rate, the input set before each trial by a large forcing input | each latch's up and dn thresholds by successive approximation, to 0.5 mV (fine: +-32 mV searched; coarse: +-64 mV, more than 8 sigma of the coarse path's budget of 7.8 mV rms); a coarse deck first sweeps its preamp's input (the same mismatch draw) and its thresholds are referred to that preamp's own crossing |

End cells show only their tails in run a's range, so their amplitude and width are tied to their fold's tap
cells and only their offset is fitted. Where the interpolator fitted on the transistors' G leaves the chain's
fine crossings more than 0.1 LSB rms from the transistors' (0.18 LSB at MODE=0, tt and ss_cold), its weights
are fitted again on the G that the chain itself computes from x. With a mismatch header each block run has the
sample's mismatch, and each latch deck its own seed (101 x the header's seed + the instance), so that every
latch has a draw of its own. Every run that fails, a measure that did not run, a fit that does not converge or
a crossing that is lost stops the fit.

The preamp cells' delays and tau_p come from the P sums on run b's ramp (fit_cell_delays). Each P crossing within the
ramp (x = -20..148, from the model's static P sums) belongs to one tap cell, k = 1..21 (cell k crosses near
x = -24 + 8k), and that cell's delay moves the model's crossing by itself. Rounds, at most 20, alternate tau_p (the
model's P crossings as late as the transistors' in the mean) and the delays (each fitted cell's moved by its
crossing's lag, transistor - model, then all lowered by the least) until every P crossing lies within 0.5 ps of the
transistors'. The fastest fitted cell thus has no delay of its own: tau_p holds the P delay common to every cell and
d_j what cell j adds to it, so the two do not trade. Cells whose crossing lies outside the ramp take the delay of the
fitted cell placed nearest: cell 0 and the end cells 23 and 24 (x = -40, -32) cell 1's, cell 22 and the end cells
25 and 26 (x = 160, 168) cell 21's. tau_q, tau_g and tau_i are then fitted on the delayed chain.

The fit prints how well the model follows the transistors: the chain's fine zero crossings against run a's
(fit_zc_rms_lsb, fit_zc_peak_lsb), the fine path's delay on run b's ramp (fine_delay_ns against
model_fine_delay_ns) and, crossing by crossing on that ramp, the rms and worst of transistor - model over the fine
crossings of x = 0..128 at the fitted timing (fine_lag_rms_ns, fine_lag_peak_ns) beside the same for the chain fitted
with every delay at 0 (fine_lag_rms_undelayed_ns, fine_lag_peak_undelayed_ns); the P crossings' rms lag before the
delays (p_lag_rms_undelayed_ns, the first round) and after (p_lag_rms_ns); the largest delay and the tap cells' mean
(pre_d_max_ns, pre_d_mean_ns); for the coarse path the preamps' static fit (fit_cpre_rms_mv: the worst preamp's rms
residual referred to the input within 16 LSB of its crossing), the line's residual on run c's ramp
(fit_cdelay_rms_mv, and fit_cdelay_rms_ns at the ramp's slope), the ten crossings' lags transistor - model at
the fitted tau_cp (coarse_lag_rms_ns, coarse_lag_peak_ns) and the coarse path's delay from the ramp's passing
each static crossing to the preamp's output crossing (coarse_delay_ns against model_coarse_delay_ns), the worst
coarse threshold (cl_offset_max_mv, the middle of up and dn) and band (cl_hyst_max_mv).

The fit's timing with the cells' delays at tt: MODE=1 from make model-params (the drawn core extracted with the ladder
as it stands, cells/ladder.sp, layout/core.py), MODE=0 by hand (python3 -m tusfold.fit --corner tt --mode 0) on the
ladder's 8 um x 7.5 um segments of the same ohms, before their area grew; the other blocks schematic. "Before" is the
chain fitted on the same runs with every delay at 0 (the figures ending in _undelayed_ns):

| MODE | tau_p / tau_q / tau_g / tau_i (ns) | pre_d largest / tap cells' mean (ns) | P crossings' lag rms, before / after (ns) | fine crossings' lag rms / worst, before (ns) | after (ns) | fine path, transistors / model (ns) | zc rms / peak (LSB) |
|---|---|---|---|---|---|---|---|
| 1 | 2.40 / 0.72 / 2.28 / 1.14 (before: 2.57 / 0.72 / 2.27 / 1.15) | 0.374 / 0.122 | 0.105 / 0.00003 | 0.110 / 0.297 | 0.051 / 0.163 | 6.490 / 6.488 | 0.053 / 0.114 |
| 0 | 4.12 / 1.26 / 5.31 / 1.39 (before: 4.48 / 1.26 / 5.27 / 1.40) | 0.651 / 0.233 | 0.200 / 0.0001 | 0.355 / 1.150 | 0.254 / 0.904 | 11.019 / 11.013 | 0.044 / 0.126 |

At MODE=1 the delays are least at x = -8 and 144 (cells 2 and 21, 0.001 and 0 ns), most at x = 40 (cell 8, 0.376
ns) and x = 88 (cell 14, 0.358 ns), 0.135 ns at x = 64 (cell 11); at MODE=0 the same pattern, 0 to 0.651 ns. What
the fine crossings keep after them comes from EF1 and the interpolator (What the model leaves out, below). Each fit
took 318-347 CPU-seconds, with no deck run again (run_retries 0).

With the ladder's former 990 ohm segments, before the cells' delays, and the coarse preamps (extracted core, the other
blocks schematic; cells/cdelay.sp with 12-square through arms, 19.6 um cross arms and 17.6 um Doppler arms): MODE=1
from make model-params (python3 -m tusfold.fit --corner tt --mode 1), MODE=0 from the fit of the dc10 sign-off bench
(signoff sim signoff/tusfold.toml dc10 --corner tt); the fit at ss_cold and ff_hot not run with them:

| MODE | zc rms / peak (LSB) | tau_p / tau_q / tau_g / tau_i (ns) | tau_cd (ns) / cd_k / tau_cp (ns) | line residual (mV, ns) | coarse lags rms / peak (ns) | coarse path, transistors / model (ns) | fine path, transistors / model (ns) | clkf / clkc (ns) | coarse thresholds: worst middle / band (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.053 / 0.105 | 2.84 / 0.72 / 2.19 / 1.19 | 3.94 / 0.29 / 1.55 | 4.31, 0.28 | 0.30 / 0.42 | 6.604 / 6.604 | 6.721 / 6.719 | 0.262 / 0.255 | 0.25 / 3.5 |
| 0 | 0.043 / 0.117 | 4.71 / 1.26 / 5.19 / 1.42 | 4.73 / 0.66 / 3.13 | 0.92, 0.06 | 0.045 / 0.095 | 10.80 / 10.80 | 11.20 / 11.19 | 0.262 / 0.255 | 0.002 / 0.5 |

The coarse preamps cross within 2 uV of their references (run a), gain 2.16-2.21 at MODE=1 and 2.42-2.50 at MODE=0,
swing about +-0.5 V; the tanh leaves 1.44 / 1.38 mV rms referred to the input within 16 LSB of the crossing (MODE=1
/ 0). At MODE=1 the line's delay moves with the input level along run c's ramp (4.5-4.8 ns up to x = 75, 5.6 ns at
the top) and the line settles with a slow tail after it (5.5 mV 12 ns after the top, 2.1 mV after 25 ns), which a
first-order line cannot follow (run c by hand on a copy of cdelay without its Doppler arms, whose inner nodes float at
MODE=1, held 4.73 ns from x = 35 to 114, 4.84 ns at the top, and no tail): it leaves 4.3 mV rms on the ramp and crossing lags of -0.35..+0.42 ns over the ten
preamps (at 1.97 LSB/ns, -0.7..+0.8 positions of coarse reading); at MODE=0 the lattice follows (0.9 mV rms, lags
within 0.1 ns). The coarse path leads the fine path by 0.12 ns at MODE=1 and 0.40 ns at MODE=0 (both latch groups
fire together). The coarse decks' up thresholds lie 1.25-1.75 mV above their dn thresholds at MODE=1 (a decision
held over a band of 2.5-3.5 mV after a forcing input of +-128 mV), within the search's 0.5 mV step at MODE=0. Each
fit took 366-396 CPU-seconds, 264-307 of them the 26 decks of run e. The line then got gates that hold each Doppler
capacitor shorted at MODE=1 (cells/cdelay.sp as of a21c954); with them the sign-off run's fits at tt (model and dc10
benches of a21c954, extracted core) leave 0.77 mV rms on the ramp at MODE=1 and 0.92 at MODE=0, crossing lags within
0.12 and 0.10 ns, and a coarse path of 6.31 ns at MODE=1 and 10.81 ns at MODE=0, the model's equal to the
transistors' (coarse_delay_ns, model_coarse_delay_ns).

With the former coarse path (an RC line and a coarse latch on the references, CLKC 0.6 ns after CLKF; by hand,
before the coarse preamps were built):

| corner, MODE | zc rms / peak (LSB) | tau_p / tau_q / tau_g / tau_i / tau_c (RC line) (ns) | clkf / clkc (ns) | fine path, transistors / model (ns) |
|---|---|---|---|---|
| tt, 1 | 0.053 / 0.105 | 2.66 / 0.72 / 2.21 / 0.93 / 7.46 | 0.285 / 0.888 | 6.344 / 6.342 |
| tt, 0 | 0.043 / 0.117 | 4.41 / 1.26 / 5.22 / 1.02 / 10.58 | 0.285 / 0.888 | 10.62 / 10.62 |
| ss_cold, 1 | 0.014 / 0.051 | 2.90 / 0.77 / 2.33 / 1.16 / 8.70 | 0.385 / 1.213 | 6.871 / 6.870 |
| ss_cold, 0 | 0.016 / 0.059 | 4.72 / 1.40 / 6.04 / 1.45 / 12.70 | 0.385 / 1.211 | 11.75 / 11.75 |
| ff_hot, 1 | 0.031 / 0.071 | 2.43 / 0.71 / 2.03 / 0.71 / 6.32 | 0.221 / 0.673 | 5.776 / 5.774 |
| ff_hot, 0 | 0.080 / 0.187 | 4.08 / 1.17 / 4.12 / 0.84 / 8.68 | 0.221 / 0.673 | 9.418 / 9.413 |

A first-order lag a stage cannot follow the transistors' delay along the ramp, which moves by 5.9-6.6 ns at
tt, MODE=1: the rms difference at the interpolator's outputs is 0.16-0.41 ns over the corners and modes (at
1.97 LSB/ns, 0.3-0.8 LSB at the sine's steepest, where the coarse window takes it). The fit costs 141-207
CPU-seconds a corner and mode, most of it the 26 latch decks.

## Where it runs

- `model` (sign-off bench): the fit at the corner (MODE=1), then 1040 samples of a coherent -0.5 dBFS sine
  near 4.9 MHz; model.sndr_db over the last 1024 by tusfold/measure.py; beside it the same record with every
  lag, preamp cell delay and clock delay at zero (sndr_static_db) and from the ideal quantiser (sndr_ideal_db).
- `dc40`, `dc10`: the fit at the corner and mode, and the model on the same 16-input staircase:
  model_diff_lsb, the worst |model code - transistor code|.
- `sine` (and `make sine`, `make sine10`): the model on the transistors' sine, model_diff_lsb.
- `enc_tb`: the model with model/params_tt.txt (make model-params) drives the encoder RTL in Icarus.
- `make model-linearity`, `model-spectrum`, `model-sweep`, `model-mismatch`: recorded runs
  (scripts/model_records.py, doc/records/).

## Against the transistors

With the coarse preamps, at tt (signoff sim signoff/tusfold.toml BENCH --corner tt, by hand: the drawn core
extracted, the other blocks schematic, cells/cdelay.sp as in the fit's table above):

| run (bench, corner) | transistors | model | worst \|model - transistors\| |
|---|---|---|---|
| model, tt | - | sndr_db 42.81 dB (42.91 without lags and clock delays, 43.51 from the ideal quantiser) | - |
| dc40, tt | 0 LSB from ideal | 0 LSB from ideal | 0 LSB |
| dc10, tt | 0 LSB from ideal | 0 LSB from ideal | 0 LSB |

With the former coarse path (an RC line and the coarse latch on the references; the sign-off run of commit c9f984d
and the records named):

| run (bench, corner) | transistors | model | worst \|model - transistors\| |
|---|---|---|---|
| dc40, tt / ss_cold / ff_hot (sign-off) | 0 / 0 / 0 LSB from ideal | 0 / 0 / 1 LSB from ideal | 0 / 0 / 1 LSB (ff_hot: x = 8.5, where a transistor crossing lies about 0.5 LSB from its ideal place) |
| dc10, tt / ss_cold / ff_hot (sign-off) | 0 / 0 / 0 LSB | 0 / 0 / 1 LSB | 0 / 0 / 1 LSB (ff_hot: x = 8.5) |
| sine, 4.9 MHz full scale, 40 MS/s, ss_cold (make sine CORNER=ss_cold, doc/records/sine_ss_cold.txt) | worst 1 LSB at a delay of 7.10 ns | worst 1 LSB at 6.55 ns | 2 LSB at 2 of 32 samples, 1 LSB at 20 |
| sine, 4.9 MHz full scale, 40 MS/s, tt (sine bench, sign-off) | worst 1 LSB at 6.70 ns | worst 1 LSB at 6.20 ns | 2 LSB |
| sine, 4.9 MHz full scale, 10 MS/s, tt (make sine10, doc/records/sine10_tt.txt) | worst 2 LSB at 10.65 ns | worst 1 LSB at 10.50 ns | 2 LSB at 1 of 32 samples, 1 LSB at 21 |

On the sine the transistors' fine path is 0.15-0.55 ns slower than on the fit's ramp from rest, which the
model's fixed lags do not follow (doc/design_review.rst, M-2); at the sine's steepest (1.97 LSB/ns) that is
up to 1.1 LSB, and the codes there differ by 1-2 LSB. The DC rows hold the model within 1 LSB at every corner.

The model against the transistors on the sndr40 bench's stimulus (a coherent -0.5 dBFS sine, 31 cycles in 256
samples, 4.84 MHz, 40 MS/s; the model fitted at the corner by the bench, the transistors the drawn core extracted with
the other blocks' schematics and the encoder through d_cosim; `make sndr40 CORNER=...`, doc/records/sndr40_*.txt):

| corner | transistors: SNDR, best delay | model: SNDR, best delay | model - transistors |
|---|---|---|---|
| tt | 41.68 dB, 6.85 ns | 42.87 dB, 6.35 ns | +1.19 dB |
| ss_cold | 41.21 dB, 7.20 ns | 42.83 dB, 6.75 ns | +1.62 dB |
| ff_hot | 42.08 dB, 6.55 ns | 42.58 dB, 5.80 ns | +0.51 dB |

The model still reads the sine 0.5-0.75 ns early and 0.5-1.6 dB high: what it leaves out is below. The SNDR of a
256-sample record itself moves by about +-0.4 dB with the sampling instant (the model at tt with its input moved by
0-1 ns, by hand).

## What the model leaves out

The front end on the same sine (fit.fe_body with the fine latches as loads, clock low, by hand at tt; each crossing
at stage P, G and I against the one delay and gain that fit the stage's crossings best, each crossing's error split
into its part that changes sign with the input's direction, a delay, and the part that does not) against the model's
chain (tusfold.model_eq.chain) fitted at tt by hand, and the same front end on ramps from rest, 0.5 LSB/ns up and
1.97 LSB/ns up and down (the drawn core extracted):

- The P sums: the delays make the model's P crossings on the sine follow the transistors' (delay-like part 0.122 LSB
  rms in the transistors, 0.134 in the model, correlation 0.96, 0.039 LSB rms apart; 0.126 apart without the
  delays), and on three ramps (0.5 LSB/ns up, 1.97 up and down) within 0.006-0.045 ns rms.
- EF1: the transistors' G crossings spread by 0.12-0.14 ns rms along each ramp, the model's by 0.07; they lie
  0.067-0.083 ns rms apart.
- The interpolator: its delay grows as its inputs fold more slowly. From G to I the transistors take 0.996 ns on the
  1.97 LSB/ns ramp and 1.396 ns on the 0.5 LSB/ns ramp, the model's one lag tau_i 0.995 and 1.132 ns: the whole fine
  path is 0.454 ns slower on the slow ramp in the transistors (6.945 against 6.491 ns), 0.235 ns in the model. On the
  sine the input slows towards its peaks, so the transistors' fine crossings there are late (+0.09..+0.13 ns at x =
  0..16 and 112..128) and those of the centre early (-0.07..-0.09 ns at x = 56..72): a delay-like part of 0.101 LSB rms,
  the model's 0.055 (correlation 0.77; 0.062 without the delays). A first-order lag fitted on the one ramp cannot
  hold a delay that depends on the input's slope; run b does not hold a second slope to fit one on.
- What the fine crossings' timing costs (the sine's codes from the fine crossings alone, each at its static place
  plus its error on the sine): 0.15 dB in the transistors, none in the model.
