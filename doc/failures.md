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
