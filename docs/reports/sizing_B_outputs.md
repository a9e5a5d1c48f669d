# Rival B, second sizing: both outputs above 0.8 Vdd after extraction

Why: the vertical-eye row was judged on vop alone; judged on both outputs, the first sizing's vom
missed after extraction (953.2 mV against 960 mV, issue 19). This report says how the second
sizing (`netlists/sizing/B.yaml`) was reached.

What was run: the project's own bench (`nss/bench.py`, typical, PRBS7 127 bits at 10 Gb/s, 1 ps
step) on variants of B, in a scratch clone of commit 2f7db39 with the layout generator's two mends
below; each output measured from the run's raw file with `measure.eye` (vom against the complement
of the sent bits). Schematic variants by rendering the template with changed sizes; extracted ones
by the whole `make bench layout drc lvs pex post` of the variant. About 60 runs; the scratch files
are not in the repository, so the figures below are notes. The sign-off figures are the spec
check's in the README, each with the run and commit that made it.

## What sets the eye (analysis, then probes)

* Each edge moves an output by about Vdd x C1 / (C1 + C_out), quickly (about 40 ps, 20-80 %); the
  output then lands at the other level less that kick deficit, and only the latch restores it,
  through C1 + C_out (0.75 to 1.5 pF): nanoseconds. So the inner eye is set by where each edge
  lands: a larger C1 (kick ratio) and a stronger I1 (the approach to the kicked level) are the
  levers; a stronger latch PMOS is not (and loses the DC state to the latch).
* The vop/vom difference comes from the pattern, not the layout: the schematic differs by 27 mV,
  and the extracted capacitances of vop/vom and n1/n2 agree within 0.3 %. PRBS7 and its complement
  have different runs (seven ones and six zeros against seven zeros and six ones), so each output's
  worst sample follows a different history.
* The extraction's cost on vom (about 100 mV at the first sizing), by editing the extracted netlist:
  wiring capacitance about 45 mV on the outputs (lower kick ratio) and 40 mV on n1/n2 (slower I1,
  mostly C1's Metal5 plate to substrate, which the schematic's cap model leaves out); resistance
  about 30 mV; the per-finger device split about 20 mV.
* The overstress row is vom - vop on I3N/I4N gate-drain at the first edge after a long run: I1's
  gate-drain capacitance lifts n1 about 70 mV before I1 switches, C1 carries that onto vom, while
  vop dips about 35 mV. A wider latch NMOS clamps the dip.

## Attempts (the main ones)

| attempt | netlist | vop eye mV | vom eye mV | overstress V | area um2 | note |
|---|---|---|---|---|---|---|
| first sizing (I1 4/10, C1 22, latch N 1) | extracted | 986.4 | 953.2 | 1.307 | 1724 | vom misses |
| I1 x2 + C1 36 | schematic | 1142.6 | 1129.4 | 1.316 | | overstress worse |
| I1 x2 + C1 36 + M5 L 2 | extracted | 1092.6 | 1079.2 | 1.318 | 3914 | overstress margin 2 mV |
| I1 x2 + C1 36 + latch N 3 | extracted | 1067.9 | 1075.1 | 1.2997 | 3877 | |
| **I1 x2 + C1 32 + latch N 3** | extracted | **1065.1** | **1072.1** | **1.3004** | **3195** | **chosen** |
| same with C1 30 | extracted | 1062.4 | 1068.2 | 1.3008 | 2877 | |
| same with C1 22 | extracted | 1032 | 1028 | 1.3007 | 1768 | |
| I1 10/20 + C1 36 | schematic | 1070.4 | 1135.9 | 1.369 | | false DC solution: 2.7 mA into vddh |
| latch P 0.5/0.5 or M5 L 3, with C1 36 | schematic | - | - | - | | the DC point holds the wrong latch state |

Chosen: I1/I2 8/20 um (4/10 fingers), C1/C2 32 x 32 um, latch NMOS 3 um (one finger; ISO3 7 x 7 um);
M3, M5, the latch PMOS and ISO1/ISO2 as before. C1 beyond 32 um gains 3 mV after extraction (its
bottom plate's substrate capacitance on n1 grows with it).

## Layout generator mends the new sizes needed

* With ten PMOS fingers the n1/n2 column (the middle drain) met M4's vdd drop, then the input column
  met the n1/n2 column: the column now takes the drain nearest M4's tap, and the input column steps
  aside when within 0.65 um of it.
* The cap PCell insets its TopMetal1 by 0.25 to 0.51 um depending on size; the generator's tab now
  always overlaps it (C1 30 x 30 left a 10 nm TM1.b notch).
For the first sizing the drawing is unchanged (layer-by-layer XOR empty).

## Left as found

* A latch NMOS of more than one finger fails LVS: the generator wires only its first source and
  drain strips. One finger and a taller ISO3 were used instead.
* The operating point of a bistable circuit decides the latch's DC state; a transient from the wrong
  state flips the chosen sizing to the right one in 140 ns (the first sizing: 63 ns). The start-up
  bench (on the unmet list) is the better check.
