# tusfold-adc

A 7-bit, 40 MS/s cascaded even-folding and interpolating ADC hard macro on IHP SG13G2 (sg13_lv
devices, one 1.14-1.26 V supply, 0-70 C) for the receive channel of a wearable ultrasound patch:
40 MS/s for B-mode imaging (MODE = 1), 10 MS/s with reduced bias for Doppler (MODE = 0), fast wake
and near-zero power-down (PD), conversion enable (EN). Input 1 Vpp differential about 0.8 V.

## Block diagram

```
            REFT REFB
              |   |
 INP,INN --+--[ladder: 23 taps, rppd, PD switches at both ends]---------------------------+
           |      | taps T(-24)..T(152)                                                   | coarse references
           |  [27 preamps: two source-coupled pairs on separate tails]                    | T(-8+16i), T(136-16i)
           |      | summed with alternating sign into 8 P loads (fold rate 1)             |
           |  [P amplifiers x8: gain about 4, common mode regenerated]  Q_q = A(P_q)       |
           |  [EF1 x4: even-folding max quads]  G_n = EF(Q_n-2, Q_n+2)   (fold rate 2)    |
           |      |                                                                        |
           |  [interp: EF2 x2, F_0 = EF(G_-1,G_1), F_1 = EF(G_0,G_2)  (fold rate 4),      |
           |   quad drains split into 1 um^2 units, sine-shaped counts = current-mode      |
           |   interpolation by 8] -> 16 outputs                                           |
           |      |                                                                        |
           |  [16 fine StrongARM latches, CLKF]   [10 coarse preamps: input vs reference] <--+
           +--[cdelay: all-pass line, the fine path's delay]-->      | gain 2.2
                  |                                    [10 coarse latches, CLKC]
                  | f[15:0] cyclic thermometer                     | c[9:0]
                  +--------------------+---------------------------+
                                       |
   CLK,EN,PD,MODE -> [clkgen: CLKF and CLKC together]          [encoder (SystemVerilog): XOR/OR fine code,
   IBIAS --------> [bias: VB, PDB, MODEB]                        bit-sync on the fine LSB, D register,
                                                                 D = 0 for the first samples after PD]
                                                                       |
                                                                    D[6:0]
```

Files: `cells/` (one block a file: `core.sp` with `ladder.sp` and `preamp.sp`, `pamp.sp`, `evenfold.sp`,
`interp.sp` (written by `scripts/gen_interp.py`), `flatch.sp` (fine and coarse latches), `cpre.sp`, `cdelay.sp`, `bias.sp`,
`clkgen.sp`, and the top netlist `tusfold.sp`),
`layout/core.py` (the drawn core, klayout.db), `rtl/` (encoder), `model/` (the real-number SystemVerilog model,
`doc/model.md`), `tusfold/` (benches, measurements, the model's fit `fit.py` and runner `model.py`), `benches/blocks/` (block benches),
`tb/`, `scripts/`, `flow/` (encoder bench and flow), `signoff/` (sign-off configuration, locked
limits, open items), `doc/` (design review, design failures, the front end's redesign in
`doc/front_end.md`, its mismatch budget by block in `doc/mismatch_budget.md`, crossed corners, the drawn
core in `doc/layout.md`).

## Results

The datasheet, [`doc/datasheet.md`](doc/datasheet.md), gives every row with its limit, typical and worst figure,
margin and run, with the pins, modes, timing and plots (written by `scripts/datasheet.py` from the sign-off run).

The core (ladder, preamps, P loads) is drawn (`layout/core.py`, `doc/layout.md`) and every converter bench
simulates it extracted (Magic's capacitance, each device's fingers merged into one instance); every other
analog block is its transistor schematic, and the encoder runs in the loop through d_cosim. Each figure
names the run that made it: "sign-off" is a bench of `signoff run` on the design as it stands (the last
whole run of `signoff run signoff/tusfold.toml` and `signoff/tusfold_core.toml`; CI runs the same on a
clean clone; verdict SIGNOFF PASS for both; the project's own open items, under keys without a colon, stay
on `signoff/pending`); other runs are the project's benches by hand or its recorded make targets. Corners: tt
(1.2 V, 27 C), ss_cold (ss, 1.14 V, 0 C, res/cap wcs), ff_hot (ff, 1.26 V, 70 C, res/cap bcs). "Extracted
core" below means the drawn core extracted with the schematics of the other blocks.

| row (limit) | figure | run (bench, corner, view) | status |
|---|---|---|---|
| ramp_all_codes (128 codes), ramp_monotonic (0) | 128 codes, 0 backsteps | ramp, tt, extracted core (sign-off) | met |
| dc_error_40 (+-1.5 LSB) | 0 / 0 / 1 LSB | dc40, tt / ss_cold / ff_hot, extracted core (sign-off) | met |
| dc_error_10 (+-1.5 LSB) | 0 / 0 / 1 LSB | dc10, tt / ss_cold / ff_hot, extracted core (sign-off) | met |
| wake_time (500 ns; stretch 250 ns) | 145 / 136.25 / 136.25 ns (4 held samples; three releases at tt, one elsewhere) | wake, tt / ss_cold / ff_hot, extracted core (sign-off) | met |
| pd_current (5 uA) | 0.038 / 0.006 / 0.77 uA | wake, tt / ss_cold / ff_hot, extracted core (sign-off) | met |
| power_40 (7 mW) | 5.01 mW | dc40, tt, extracted core (sign-off) | met |
| power_10 (2.5 mW) | 2.473 mW | dc10, tt, extracted core (sign-off) | met |
| zc_sigma (0.3 LSB) | MODE=1: 0.141-0.256 LSB in 30 samples (mean 0.195); MODE=0 (the project's row zc_sigma_10): 0.140-0.265 LSB in 30 samples (mean 0.198); no crossing lost | zc (MODE=1) and zc10 (MODE=0), tt, 30 samples each, extracted core (sign-off) | met in both modes |
| sndr (40 dB; stretch 42 dB) | 42.85 / 42.59 / 42.63 dB (coherent -0.5 dBFS 4.88 MHz sine, 1024 samples) | model, tt / ss_cold / ff_hot, fitted at the corner from block runs of the extracted core and the other blocks' schematics (sign-off) | met, stretch met |
| model_agree_40 / _10 (1 LSB) | 0 LSB at every corner at both speeds | dc40, dc10, tt / ss_cold / ff_hot, model against the extracted core on the same 16 inputs (sign-off) | met |
| logic_bench, logic_reset (0) | 0 failures, 0 unknown outputs | enc_tb, Icarus (sign-off) | met |
| flow_setup_slack / hold (>= 0 ns) | 3.70 / 0.13 ns | enc_flow, ORFS sg13g2 slow and fast Liberty, 5% derate (sign-off) | met |
| flow_route_violations (0) | 0 | enc_flow (sign-off) | met |
| core_pd_current (5 uA; the core's configuration) | 0.0061 / 0.0011 / 0.067 uA | core_pd, tt / ss_cold / ff_hot, extracted core alone (sign-off of signoff/tusfold_core.toml) | met |
| the core's layout (signoff/tusfold_core.toml) | 0 DRC errors, LVS match, 199,980 um^2, 15.7 pF of wiring; planted fault caught by LVS | drc, lvs, pex, faults (sign-off) | met |

The project's own rows (signoff/tusfold.toml, not locked): the fine-crossing pattern after the best
straight line, 0.091-0.131 LSB rms (limit 0.2) and 0.214-0.314 LSB peak (limit 0.35) at 40 MS/s, 0.080-0.145
and 0.193-0.314 at 10 MS/s, with the ladder's gain error printed beside it (zcnom, each corner, extracted
core, sign-off); wake_wrong_codes 0 at every corner (sign-off); wake_time_off_10, the wake_time row at 10 MS/s with
the IBIAS source off in power-down and PD released 1 ns and 5 ns before a rising edge (500 ns): 405 / 405 / 305 ns
(wake10off, tt / ss_cold / ff_hot, extracted core, sign-off); sine_error_40 1 LSB (tt; sign-off);
dc_mismatch_40 1 / 0 / 0 LSB in its 3 samples (sign-off); zc_sigma_10, the zc_sigma row at MODE=0 (in the table
above); sndr_transistors_40, the converter's SNDR on transistors (40 dB): 41.74 dB at tt (sndr40: a coherent -0.5 dBFS
sine, 31 cycles in 256 samples, 4.84 MHz, extracted core, sign-off; the model fitted at tt 42.85 dB on the same
samples); the records of `make sndr40` (`doc/records/sndr40_*.txt`, made before EF1's tail had its long fingers) give
41.68 / 41.21 / 42.08 dB at tt / ss_cold / ff_hot, where the model fitted at each corner gives 42.87 / 42.83 / 42.58 dB
on the same samples: the model is 0.5-1.6 dB high (`signoff/pending`: model-sine; `doc/model.md`, What the model leaves
out).

The records in the next two paragraphs, the supply drop among them, were made with the ladder's former 990 ohm segments
(each record's source line names its commit). Coarse and fine on one sample (skew on a steady full-scale 4.9 MHz sine, `make skew CORNER=all`, extracted core,
`doc/records/skew_all.txt`): 0.47 / 1.49 / 0.95 positions at 40 MS/s and 0.68 / 1.73 / 1.50 at 10 MS/s (tt /
ss_cold / ff_hot) against +-2, with the all-pass line and the coarse preamps (1.46-1.88 and 3.86-4.80 with the RC
line before). The coarse path's offset, a preamp into its latch over 30 mismatch samples (`make clatch-offset`,
tt, schematic): 4.54 mV rms (0.58 position), worst 10.5 mV, band at most 0.25 mV (21.95 mV rms, worst 49.5 mV and
a 10-12 mV band for the coarse latch before it). Power-down with the IBIAS source switched off together with PD,
and left on (`make wake-bias`, extracted core): the datasheet's power-down table. Still open (`signoff/pending`):
the skew at the crossed corners (up to 5.59 positions at ff_hot_rcwcs, review C-2). dc40 with mismatch over 30 seeds
(`make dc40mm SAMPLES=30`, tt, extracted core, `doc/records/dc40mm_tt.txt`): 1 LSB at worst in 15 seeds, 0 in the
other 15 (with the coarse latch before the preamps, seed 9 of 10 read 31 LSB off; it reads 0 now).
Recorded sines (every code against the input at one sampling instant, extracted core, the model's codes beside the
transistors'): 2 LSB at 10 MS/s at tt, ss_cold and ff_hot with the coarse preamps, the coarse readings within -2.47 /
-2.61 / -0.28 positions (-6.17 at tt with the RC line before; `doc/records/sine10_*.txt`, the model within 2 / 2 / 3
LSB of the transistors); 1 LSB at 40 MS/s at ss_cold,
made before the coarse preamps (`doc/records/sine_ss_cold.txt`); crossed corners: `doc/crossed_corners.md`
(schematic with estimated core wires, before the core was drawn). The core's supply drop (`make supply-ir`,
Magic's resistance extraction): 12-13 mV from the pins, and the fine crossings move at most 0.08 LSB with the
supplies' resistance, 0.26 LSB with every net's (`signoff/pending`: supply-feed, wire-r).

Through the model fitted at tt (recorded, `doc/records/model-*_tt.txt`, view model): DNL 0.125 LSB and INL
0.59 LSB at worst at 40 MS/s (0.125 and 0.53 at 10 MS/s) from a ramp of 1/16 LSB a sample, all 128 codes; 8192
samples near 4.9 MHz at 40 MS/s: SNDR 42.82 dB, SFDR 53.70 dB; SNDR against input frequency 42.99 / 43.01 /
42.87 / 41.95 / 39.93 / 32.73 / 12.36 dB at 1 / 2.5 / 4.9 / 7.5 / 10 / 15 / 19.9 MHz at 40 MS/s, and 43.18 /
43.15 / 42.82 / 40.13 dB at 0.5 / 1 / 2.5 / 4.9 MHz at 10 MS/s: towards Nyquist the coarse and fine paths read
different instants (no track-and-hold); these three records were made before the fine latch was resized. With
mismatch (`make model-mismatch SAMPLES=10`, tt, the resized fine latch; seeds 5 and 6 stopped in the fit's coarse
latch runs): 40.87-42.05 dB at 40 MS/s, none of 8 seeds below 40 dB (36.56-39.26 dB over seeds 1..4 with the
fine latch before, 9.63 mV rms against 2.62 now, `make flatch-offset`); 22.44-38.82 dB at 10 MS/s, all below
40 dB: the coarse latches' offsets and skew; listed in `signoff/pending` (sndr-mismatch).

Other figures: the front end's mismatch by block group in `doc/mismatch_budget.md` (0.216 LSB rms over 30
seeds, worst 0.272, `scripts/mismatch_budget.py`, tt, before the last change of two interpolation
weights; the sign-off zc run above is on the weights as they stand); the fine path's delay about 6.3 ns
at 40 MS/s and 10.8 ns at 10 MS/s for a 1.97 LSB/ns ramp from rest (tt, schematic). The open items, each
with its reason, are in `signoff/pending`.

![ramp at tt](doc/ramp_tt.png)
![fine crossing errors at tt, from the ideal places and from their best line](doc/zc_tt.png)

![the drawn core](doc/core_layout.png)

The plots are made by `scripts/plots.py` from the sign-off run's ramp (tt) run folder and the mismatch-free sweep at tt
(the zc bench's, which zcnom shares in a sign-off run); the
layout's picture by `layout/core.py` (`make layout`).

## Where the design departs from the plan

- A P amplifier (a resistor-loaded pair, gain about 4) on each P sum regenerates the P sums' common
  mode and raises their swing, so both even-folding stages steer wholly; the matching budget of the
  plan had counted the preamp pairs only (`doc/front_end.md`, `doc/mismatch_budget.md`).
- The second even-folding stage and the interpolation are one block (`interp`): headroom left no
  room for mirrors, so each quad device is split by its drain into equal 1 um^2 unit fingers whose
  counts follow F's sine shape.
- The fine path is slower than planned (about 6.7 ns at 40 MS/s, 11.2 ns at 10 MS/s): matching took gain
  and gate area. The coarse path matches it with an all-pass line (`cdelay`: unit gain, so no loss at the
  sine's peaks) and a resistor-loaded preamp ahead of each coarse latch (`cpre`), whose loads double at
  MODE=0 as the fine path's do; the preamp divides the coarse latch's offset and keeps its kickback off the
  taps and the input, so both latch groups fire together and the coarse latch is the fine latch's cell
  (`doc/front_end.md`).
- The core's columns are grouped by fold (P0..P7), not in reference order, so each P pair is a short local
  track; the taps run the whole array instead (`doc/layout.md`).
- A preamp tail is 25 fingers of w=1u l=4u (the bias unit's width at twice its length, 3.3 times the
  area of 15 units, within -5/+14% of the intended current over corners and modes): the tails were the
  largest share of zc_sigma, which the extracted core missed in one sample of 30 with 15 units.
- Doppler halves every tail; every resistor-loaded stage switches more rppd into its loads (MODEB from
  the bias), and EF1 runs at a quarter of its current, so the folding signals keep their swing.
- The ladder is 5.4 kohm (126 uA from the references, 0.087 mW): the preamps' tap-side devices kick its taps, and the
  taps' impedance gives each preamp a delay of its own, which with a 21.8 kohm string held the converter's SNDR on a
  4.84 MHz sine at 39.1 dB (sndr40, tt); its end segments take up three quarters of the drop across the references' 25 ohm and the
  power-down switches (`cells/ladder.sp`, `doc/front_end.md`).
- The encoder holds D at 0 for the first 4 samples after PD falls at 40 MS/s (2 at 10 MS/s).
- The fine latch buffers its StrongARM outputs before a ratioed set/reset latch (a NAND SR latch
  gave each decision a memory).

Each change, with the run that showed its cause, is in `doc/failures.md` and `doc/design_review.rst`.

## Use

Set-up and the main job (a full-scale ramp through the transistor converter at typical, with the drawn
core extracted, encoder in the loop through ngspice's d_cosim; it draws and extracts the core first):

    make ramp

The tests of the project's own code (measurements, encoder):

    make test

Other targets: `make layout` (the core's GDS in build/gds and `doc/core_layout.png`), `make extract` (Magic's
extraction through `signoff extract` and its merge, `build/extracted/core.merged.spice`), `make dc40 dc10 wake wake10off zcnom CORNER=ss_cold`, `make zc SEED=3` (one mismatch sample of
the fine crossings against its mismatch-free twin; `make zc10 SEED=3` the same at MODE=0), `make skew CORNER=all` (coarse/fine skew on a
steady 4.9 MHz sine), `make mismatch-budget`, `make clatch-offset` (the coarse path's offset and memory band over 30 mismatch samples, a preamp into its latch, recorded), `make flatch-offset` (the fine latch's offset and memory band over 30 mismatch samples, driven as at MODE=1, recorded), `make blocks` (every block bench at every corner),
`make crossed JOBS=4` (every block bench and the skew at the crossed corners, recorded in `doc/records/crossed_corners.txt`; a converter bench by hand at a crossed corner: `python3 -m tusfold.bench zcnom --corner ff_hot_rcwcs`), `make enc-tb`, `make enc-flow`, `make signoff`. Recorded runs, each writing its figures
(failures too) to `doc/records/TARGET_CORNER.txt`: `make sine CORNER=ss_cold` (4.9 MHz full-scale
sine at 40 MS/s, the model's codes beside the transistors'), `make sine10` (the same at 10 MS/s), `make sndr40` (SNDR at 40 MS/s of a coherent -0.5 dBFS sine, 31 cycles in 256 samples
(4.84 MHz), the model's SNDR on the same samples beside it), `make dc40mm SAMPLES=30 JOBS=4` (dc40 with mismatch,
seeds 1..30, JOBS at a time), `make mode-change CORNER=all` (MODE changed in standby both ways and in power-down, codes checked from the resumption on), `make wake-bias CORNER=all` (PD released with the IBIAS source switched off with it and left on, both speeds), `make supply-ir` (the core on Magic's resistance extraction, its supplies' alone and every net's, against the capacitance-only core: supply drop and crossing shifts at MODE=1; outside CI, about 16 CPU-minutes of extraction once and 11-21 a corner), and through the model fitted at the corner (`scripts/model_records.py`): `make model-linearity`
(DNL and INL from a ramp of 1/16 LSB a sample, both speeds), `make model-spectrum` (8192 samples near 4.9 MHz),
`make model-sweep` (SNDR against input frequency up to Nyquist, both speeds), `make model-mismatch SAMPLES=10`
(SNDR near 4.9 MHz at both speeds over mismatch seeds). `make model-params` fits the model at tt into
`model/params_tt.txt`, which the encoder's bench (enc_tb) runs; `python3 -m tusfold.fit --corner C --mode M` fits
it by hand. Tools needed: ngspice 45 with the IHP
SG13G2 models and KLayout set-up under `$PDK_ROOT`, KLayout, Magic and netgen, Verilator, Icarus Verilog, OpenROAD-flow-scripts (`$FLOW_HOME`),
Python 3 with numpy, scipy, matplotlib and pytest, and the machine's `signoff` command.

## Sign-off

The project is signed off by the machine's `signoff` command (`signoff run signoff/tusfold.toml`),
which CI runs whole on every configuration in `signoff/`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is listed, with its
reason, in `signoff/pending`, which CI prints.
