# The drawn core

The core (cells/core.sp: ladder, 23 tap preamps, 4 end cells, 16 P loads with their Doppler switches,
20 coarse-reference straps) is drawn by `layout/core.py`, one klayout.db script that places the kit's
PCells (SG13_dev: nmos, pmos, rppd, ptap1, ntap1) one at a time and draws every join itself: gate bars,
strips to rails, rails, verticals, the bus, ties, supply straps and port labels. `make layout` writes
`build/gds/core.gds` (not committed) and `doc/core_layout.png` (committed; written by the same script).
`make extract` runs `signoff extract` (Magic, with the match against the schematic) and merges each
drawn device's fingers into one instance (`scripts/merge_fingers.py`: w summed, ng = the finger count,
which the kit's model treats as the same fingers); that netlist is what `signoff/tusfold.toml` and
`signoff/tusfold_core.toml` simulate for the core.

![the drawn core](core_layout.png)

1233 um x 162 um (199,980 um^2, `core.area_um2`), zero DRC errors in the kit's KLayout deck, an LVS
match in Magic and netgen, 2604 fingers merged into 242 devices (the schematic's count), 2947
capacitors, 15.3 pF of wiring in all (`core.wiring_fF`) (signoff run of `signoff/tusfold_core.toml`).

## Floorplan

Bottom to top:

| tier | what | metal |
|---|---|---|
| ladder strip | REFB switch with a substrate tie, dummy, R0..R21 (rppd 16 um x 15 um turned along x, R0 and R21 13.3 and 13.2 um long, each centred in its 16.82 um pitch), dummy, REFT switch in its n-well; 20 coarse straps (rppd 2 um x 1 um) below it, their R ports labelled at their free ends | M1 joints; taps up on M5 from the top side |
| mirror strip | the PMOS mirrors of the end cells at -40, -32 and 168, each pair with its n-well tie | M2, M3 up to the column |
| tail rows | eight finger rows under every column, tail 1, 2, 2, 1, 1, 2, 2, 1, a substrate tie under each | M2 rail a tail in each row, M3 up to the PD switch |
| PD-switch row | two minimum-length switches a column | M3 up to the pair sources |
| pair row | every preamp's two pairs as one row of half devices, 15 um fingers (end cells: 5 um fingers) | M2 rails inside the row |
| gate rails | one M2 rail a gate net in each column | M3 up to the bus |
| bus | M4 tracks across the array: VSS, INP, INN, T0..T22, the fold's P pair (local to its columns), VDDA, MODEB | M4 |
| loads | one group a fold above its columns | M5 drops to the bus |
| supplies | VSS on two TopMetal1 straps over the tail rows, VDDA on two over the loads, joined to every column's ties and to the tracks | TopMetal1 |

Columns are grouped by fold: P0 (end cell 168, preamps 0, 8, 16), P1 (1, 9, 17) ... P5, P6 (6, 14, 22,
end cell -40), P7 (end cells -32 and 160, preamps 7, 15). Each fold's P pair is then a track over its
own three or four columns, 127-167 fF, where the reference order that the plan named (architecture,
section 6) would have run all sixteen P tracks over the whole 1.2 mm array. The cost is that the taps are
tracks over the whole array (each tap feeds preamps in two folds); a tap is a DC reference, and most of
its capacitance is to its neighbouring taps, which move with it.

The supplies were first a 1.2 um M4 track each with the M1 tie bars: about 37 ohm from end to end by hand
(review R5-3). Each is now two TopMetal1 straps of 16 um (0.018 ohm a square): about 0.7 ohm end to end
by hand. `make supply-ir` runs the core on Magic's resistance extraction with the wire resistance of VSS
and VDDA kept and every other net's shorted (`scripts/supply_rc.py`, `scripts/supply_ir.py`; MODE=1,
`doc/records/supply_ir_tt.txt`, `_ss_cold`, `_ff_hot`). Along the array the straps hold VSS within
0.044 mV over every device, but the pins are labels on the M4 tracks at the array's left end and reach
the straps through M4 and single-cut via stacks (VSS: 95 um of 1.2 um M4 to the first column, 6.9 ohm;
VDDA: an 11.2 ohm stack every 20 um), which the estimate left out: fed at the pins, the devices sit
13.2-13.4 mV above VSS and up to 12.2 mV below VDDA, the tails (mirrored from the bias outside the core)
lose 12-14% of their current and the P sums 11-13% of their swing. The P sums' zero crossings move at
most 0.016 LSB and the fine crossings 0.077 / 0.038 / 0.082 LSB at tt / ss_cold / ff_hot (front-end DC
sweep against the capacitance-only core), under 0.1 LSB: the supply drop no longer holds an open item.
The current and swing that the other records (capacitance only) do not hold are `supply-feed` in
`signoff/pending`; the resistance of the other nets moves the crossings further (`wire-r`).

## Matching

- **Preamp pairs.** Each device (8 fingers of 15 um x 0.7 um) is two PCells of 4 fingers; pair 1 is
  drawn INP, RP, RP, INP and pair 2 RN, INN, INN, RN (ABBA, one row), so each pair's two devices share a
  centroid. Every half sits at the same 0.6 um active gap from its neighbours across the whole row,
  with a dummy of the same size at both ends of the row and wherever a tap column meets an end column.
- **End cells.** The 24-finger device of each pair is drawn as two halves of 12 on both sides of its
  4-6 finger partner (A B A), so each pair keeps a common centroid.
- **Tails.** Each tail is 25 fingers of w = 1 um, l = 4 um in four rows (7, 6, 6, 6; the end cells'
  double tails 50 in rows of 13 and 12), the rows stacked tail 1, 2, 2, 1, 1, 2, 2, 1 under the column:
  the two tails share a centroid, and every column's tails sit in the same eight rows of one array.
  A finger has the bias unit's width (w = 1 um, l = 2 um) at twice its length: 0.60 of a unit's current
  at tt (0.57-0.68 over corners and modes), so 25 fingers carry the intended 15 units' current within
  -5/+7% at MODE=1 and -2/+14% at MODE=0 over the three corners (`benches/blocks/tailunit.sp`), with 3.3
  times the area. A finger of w = 2 um, l = 4 um (the unit's W/L) carried 1.14-1.53 units' current: the
  kit's narrow-width effect (`doc/failures.md`, Drawn core).
- **Ladder.** One straight strip of 22 segments with a dummy segment at each end (both heads tied
  to the end tap), taps all taken from the top side; the coarse straps hang from the bottom side. Each
  segment is centred in a pitch of 16.82 um and joined to the next by an M1 link, so the taps' M5 lines lie
  16.82 um apart along the array.
- **P loads.** The eight rppd bodies of a fold (two halves of each 1.71 kohm load, two halves of each
  Doppler resistor) are drawn P N N P P N N P, all in one orientation, so P and N share a centroid.
- Every n-channel device is within 20 um of a substrate tie (LU.b), every PMOS beside an n-well tie.

## Extracted capacitance against the schematic's estimates

Total capacitance on the net (to ground and to every other net), `scripts/net_caps.py` on Magic's
netlist of `make extract` (C only), against the estimated wire loads that the schematic carried until
the core was drawn (`--to NET` gives the shares):

| net | estimate | extracted | largest shares |
|---|---|---|---|
| INP, INN | 100 fF | 869, 913 fF | 393 fF to VSS, 143 fF between INP and INN |
| taps T1..T21 | 20 fF | 313-329 fF | 122 fF to each neighbouring tap, 38 fF to VSS (T11) |
| T0, T22 | 20 fF | 413, 493 fF | the REFB and REFT switches' rails |
| P nets | 80 fF | 127-167 fF | 38 fF between P and N of a fold (P3), 46 fF (P6) |
| VB | none | 3892 fF | mostly to VSS (eight tail rows' gate rails) |

The input nets carry the most: the two tracks run the full array with a gate rail and a vertical in each
column; behind the bench's 50 ohm that is 45 ps. The P nets are 1.6-2.1 times the estimate.

## Schematic to extracted

- **DC crossings.** With the first tails (15 units of w = 1 um, l = 2 um), the mismatch-free crossing
  pattern on the extracted core equalled the schematic's to 1e-5 LSB (zcnom, tt: 0.107 rms and 0.228 peak
  at MODE=1, 0.149 and 0.318 at MODE=0; signoff sim, extracted, against the sign-off on the schematic):
  extraction adds capacitance only, which a DC sweep does not see, and the merged devices are the
  schematic's.
- **zc_sigma.** On that extracted core it read 0.150-0.304 LSB over signoff's 30 samples (mean 0.223),
  one sample over the 0.3 row, where the schematic had given 0.162-0.271 with other draws: the tails
  were the largest share and left no margin for a row that every sample must meet. The tails of 3.3 times
  the area give 0.143-0.258 LSB on the extracted core (mean 0.201; zc, tt, 30 samples, signoff run of
  signoff/tusfold.toml by hand on the design as built).
- **Wake and the rest.** The sign-off figures on the extracted core, at every corner, are in the README;
  wake_time 145 / 136.25 / 136.25 ns (tt / ss_cold / ff_hot), as on the schematic: the first code within
  1 LSB comes at the same clock. The crossing pattern on the extracted core is 0.087-0.148 LSB rms and
  0.200-0.304 peak at MODE=1, 0.123-0.137 and 0.256-0.263 at MODE=0 over the three corners (zcnom), against
  0.107-0.151 and 0.228-0.319, 0.127-0.169 and 0.283-0.319 on the schematic with the first tails.
