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
           |  [EF1 x4: even-folding max quads]  G_n = EF(P_n-2, P_n+2)   (fold rate 2)    |
           |      |                                                                        |
           |  [interp: EF2 x2, F_0 = EF(G_-1,G_1), F_1 = EF(G_0,G_2)  (fold rate 4),      |
           |   quad drains split (8-j):j = current-mode interpolation by 8] -> 16 outputs  |
           |      |                                                                        |
           |  [16 fine StrongARM latches, CLKF]               [10 coarse latches, CLKC] <--+
           +-------------------------------------------------> (input vs reference pairs)
                  | f[15:0] cyclic thermometer                     | c[9:0]
                  +--------------------+---------------------------+
                                       |
   CLK,EN,PD,MODE -> [clkgen: CLKF, then CLKC 0.6 ns later]   [encoder (SystemVerilog): XOR/OR fine code,
   IBIAS --------> [bias: VB, PDB]                               bit-sync on the fine LSB, D register]
                                                                       |
                                                                    D[6:0]
```

Files: `cells/` (one block a file: `core.sp` with `ladder.sp` and `preamp.sp`, `evenfold.sp`,
`interp.sp`, `flatch.sp`, `clatch.sp`, `bias.sp`, `clkgen.sp`, and the top netlist `tusfold.sp`),
`rtl/` (encoder), `tusfold/` (benches and measurements), `benches/blocks/` (block benches),
`tb/`, `scripts/`, `flow/` (encoder bench and flow), `signoff/` (sign-off configuration, locked
limits, open items), `doc/` (design review, design failures).

## Results

RESULTS_TABLE

## Use

Set-up and the main job (a full-scale ramp through the transistor converter at typical, encoder in
the loop through ngspice's d_cosim):

    make ramp

The tests of the project's own code (measurements, encoder):

    make test

Other targets: `make dc40 dc10 wake zc CORNER=ss_cold`, `make blocks` (every block bench at every
corner), `make enc-tb`, `make enc-flow`, `make signoff`. Tools needed: ngspice 45 with the IHP
SG13G2 models under `$PDK_ROOT`, Verilator, Icarus Verilog, OpenROAD-flow-scripts (`$FLOW_HOME`),
Python 3 with numpy, scipy and pytest, and the machine's `signoff` command.

## Sign-off

The project is signed off by the machine's `signoff` command (`signoff run signoff/tusfold.toml`),
which CI runs whole on every configuration in `signoff/`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is listed, with its
reason, in `signoff/pending`, which CI prints.
