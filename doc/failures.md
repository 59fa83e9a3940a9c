# Design failures

Each entry: what failed, its cause, its fix. Figures name the bench and corner that showed them
(schematic runs unless said otherwise).

## Bias unit and tails
- **Tails carried almost twice their current.** A tail of N bias units drawn as one device
  (w = N um, l = 2 um) mirrored the w = 1 um unit at 72 uA instead of 40 uA (tt, own probe deck).
  Cause: the narrow-width effect gives the 1 um unit a different threshold. Fix: every tail is built
  of the unit's geometry (1 um fingers, or m copies of the unit), in every block.

## Even-folding cell (EF1)
- **Output swing too small for the next even-folding stage.** With 40 uA, W/L = 40 quad devices and
  divider loads, the output swung +-38 mV for +-0.12 V inputs (benches/blocks/evenfold.sp, tt).
  Cause: the quad ran in moderate inversion and the P sums' swing is small against n*UT, so the tail
  is only partly steered. Fix: W/L = 120 quad devices (weak inversion), 80 uA, and 5.2 kohm plain
  loads: +-73 mV for +-0.09 V inputs at tt. Because the steering stays partial, the outputs move
  little about their mid level, and the divider loads planned to hold the level were dropped.
- **The plan's chain of levels does not close.** NMOS preamp -> NMOS EF1 -> NMOS EF2 -> PMOS
  mirror diodes at Vov >= 0.3 V needs each stage's drains above the highest gate of the stage less
  Vgs plus 0.1 V; from P nodes near VDDA - 0.1 V that leaves the mirror diodes about 0.45 V below
  VDDA, far from Vov = 0.3 V. Fix: the second even-folding stage and the interpolation are one
  block: each quad device is split by its drain in the weights (8 - j) : j into resistor loads, so
  there are no mirrors at all (doc/design_review.rst, DR-9).

## Core (ladder, preamps, P sums)
- **Even P sums could not match the odd ones.** Four alternating cells give levels 0 and 2 units;
  a half-cell of fixed current shifts them by only half a unit, and any added current lowers the
  even sums' common mode by about 0.1 V (benches/blocks/psum.sp, tt). Fix: the end cells at -40,
  -32 and 168 run at double current and single-ended, so every P node carries 58 or 116 uA with
  the same two levels and common mode in all eight sums.
- **End crossings could not come from taps.** RP - RN reaches only +-0.6875 V, so a tap preamp
  cannot cross below -24 or above 152, and the first width ratios (from n*UT*ln K) put the end
  crossings 5-8 positions off. Cause: the pair whose gates sit below T0 has a starved tail. Fix:
  the width ratio of each end pair is set by simulation (5.1 for 16 positions, 3.2 and 3 for 8).
- **Top pairs in triode.** With the P loads at VDDA - 0.23 V the pairs on the 1.144 V tap had about
  0.06 V from drain to source at ff_hot (steering at -48 positions 0.936). Cause: weak inversion
  needs about 4 UT; the plan's check (drain above gate - Vth) passed. Fix: loads of 1.71 kohm.
- **Switch width moved the P crossings.** With 2 um power-down switches, crossings near the ends
  moved 0.45 positions. Cause: the tail current follows the pair's common-source voltage. Fix:
  0.7 um switches in every cell (1.4 um for double tails).

- **Single-ended end cells moved their sums' common mode.** Each end cell still sent about 5 uA of
  its tail into one node of its sum near the ends, lowering that sum's common mode by about 4 mV; the
  even-folding cell reads node levels, so G_2 peaked at -59 mV instead of -77 mV near x = 0 and the
  fine crossings at x = 0..8 moved -1.5 LSB at tt and -2.5 LSB at ff_hot (bench zc, nominal). Fix:
  the low-gate pair of each end cell draws its current through a PMOS diode whose mirror returns it
  into the other node of the sum; worst fine crossing error 0.72 LSB at tt, 0.64 at ss_cold, 0.87 at
  ff_hot (bench zc, nominal, schematic).

## Interpolator and latches
- **Tail current 2.4x too high** (485 uA instead of 200 uA) from one w=100u device: the width effect
  again. Fix: m = 100 copies of the bias unit.
- **SR latches stuck metastable in a block bench** (Q = QB = 0.59 V): a symmetric operating point and
  a perfectly balanced input at the first clock. Fix in the bench: initial conditions on Q/QB.
- **Fine latch hysteresis of 2.85 mV, coarse latch wrong at +-2 positions.** The StrongARM outputs
  drove the top NMOS of each NAND stack, so their load depended on the held state. Fix: the
  StrongARM outputs drive the bottom NMOS (source on VSS); offset and hysteresis then 0 in the bench.
- **Coarse latches wrong at the end taps with a light tap load.** Kickback dips the tap side (ladder,
  about 500 ohm) more than the input side (50 ohm). Fix: the taps carry their real preamp gate load
  (about 500 fF); the bench loads them so.

## Converter
- **Wrong fine decision 0.3 LSB from an edge** (dc40, tt, x = 40.5: code 41). The coarse latches
  fired first (CLKF trailed CLKC by the fine path's delay, as planned), and their kickback on the
  ladder taps and the inputs travelled through the preamps and both even-folding stages to arrive at
  the fine latches' inputs just as CLKF rose: output 8 read 0.2 mV where it holds 2.2 mV. Fix: the
  fine latches fire first and the coarse latches 0.6 ns later, once the fine decisions are made;
  the coarse latches then sample later than the fine path, which the bit-sync window absorbs.
- **Fine path slower than planned.** An input at 1.97 LSB/ns reaches the fine latches 2.98 ns late at
  tt in B-mode and 3.66 ns late in Doppler (benches/blocks/finepath.sp, schematic): the P nodes (1.7 kohm with about 0.7 pF of preamp drains and EF1
  gates) and the G nodes (5.2 kohm with about 0.3 pF) each take more than 1 ns. With the coarse
  latches 0.6 ns after CLKF, a full-scale 4.9 MHz input is read 6.9 positions apart by the coarse
  and fine latches: inside the -7..+9 bit-sync window at tt, with no margin; in Doppler 8.4
  positions, outside it for a falling input. Open: a faster fine path (smaller preamp drains, lower P
  and G resistances); the 4.9 MHz transistor case is pending (case-sine-skew).
- **Fine crossings far from their place under mismatch.** With the kit's mismatch models the fine
  crossings moved by about 2 LSB rms (bench zc, tt, one sample): the interpolator's quad devices are
  split into fingers of 0.125 um^2, and a weight of one finger carries about 11 mV of threshold
  mismatch at a high gm/I. Open: larger units (the zc row stays on the pending list until then).

- **Doppler codes wrong by 16 and more** (dc10, tt: worst 18 LSB; samples read 0, 1, 10, 18 for
  x = 8.5 .. 34.5). With every tail halved and the loads fixed, each even-folding stage steers in
  proportion to its input amplitude and its own current, so the interpolator's outputs fell to about
  a tenth (1 mV where B-mode gives 15 mV) and the fine latches read noise. Fix: the core doubles its
  P loads in Doppler (a third rppd shorted by a PMOS in B-mode) and the interpolator switches in a
  second tail; the P sums keep their swing at half the preamp current. dc10 at tt after the fix:
  codes exact at x = 8.5 and 42.5, 1.83 mW.
- **First coarse decision after the operating point wrong** (dc40, tt, x = 110.5: code 127 in the
  first sample). The operating point leaves every set/reset latch at its metastable midpoint, and
  the first evaluation resolves it with a kick onto the StrongARM outputs strong enough to overturn
  9.5 positions. A real latch powers up in one state or the other. Fix in the benches: initial
  conditions put every latch in a defined state (Q = 0).
- **Fine decisions with a memory** (ramp, tt: six backsteps; dc40: the middle of three samples one
  code off). The NAND SR latch on the StrongARM outputs loaded them, through its pull-ups, with a
  Miller capacitance that depended on the held decision: a 1.5 mV memory, so +-1 mV inputs gave
  1, 0, 1, 0 (own flatch bench with 15.6 kohm sources). Fix: two inverters buffer the StrongARM
  outputs, and a ratioed set/reset latch holds the decision; decisions then correct down to
  +-0.2 mV at every corner (benches/blocks/flatch_memory.sp, which gives 18 wrong decisions of 48
  with the NAND SR latch and none with the buffered one, at tt).

## Clock generator
- **CLKF inverted in the first netlist** (four inversions from the gated clock). Fix: the delay line
  starts from the receiver's first stage.
- **First-cut delay 1.98 / 3.66 ns instead of 1.5 / 3.0 ns** (benches/blocks/clkgen.sp, tt): about
  0.5 ns of inverter delay was left out of the estimate. Fix: the MIM capacitors refitted from two
  measured points.

## Encoder and its co-simulation
- **d_cosim bit order.** ngspice's Verilator shim maps the first node of a vector to the most
  significant bit; the first top netlist listed f0 first, which put f0 on the reset bit. Fix: the
  vectors are listed from din[28] (rst) down to din[0] (f0), and dout from d6 down.
- **vlnggen names the library after the first *.v source** and exits 0 when the build fails. Fix: the
  Makefile copies the SystemVerilog sources as .v, passes +systemverilogext+v and checks that the
  library exists.
