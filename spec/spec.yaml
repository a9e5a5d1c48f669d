# nanostack-shifter specification of ls_b (rival B, the graded product): the one source of truth.
# Read by the netlist renderer, the benches, the spec check, the layout and the tests (nss/spec.py
# validates it). Limits are the design brief's table for B at typical and its two further checks
# (design brief, the table for B and the paragraph after it); none is revised yet: the brief allows
# one revision, at the first milestone, from hand analysis, and that milestone is not built.

block: ls_b
source: "Design brief: DC-coupled multi-rate level shifter and driver pair on IHP SG13G2, the table for B at typical"

interface:
  # the block's ports in .subckt order; every netlist, bench and the layout's pins use these names.
  # Each output names the bits it carries (data: the sent bits, complement: their inverse): every
  # row that the design brief states for "the output" is judged on each output against its bits.
  ports:
    - {name: vip, dir: input, what: "data in, 0..Vdd"}
    - {name: vim, dir: input, what: "complementary data in, 0..Vdd"}
    - {name: vop, dir: output, carries: data, what: "shifted data, Vdd..2Vdd, in phase with vip"}
    - {name: vom, dir: output, carries: complement, what: "shifted complementary data, Vdd..2Vdd"}
    - {name: vdd, dir: supply, what: "core supply, 1.2 V"}
    - {name: vddh, dir: supply, what: "top rail 2Vdd; also ties the isolated p-wells' n-tubs"}
    - {name: vss, dir: ground, what: "ground and substrate"}

conditions:
  vdd: 1.2 V
  vddh: 2.4 V        # the top rail, 2 Vdd
  temperature: 27 degC

corners:
  # kit model sections (cornerMOSlv.lib, cornerCAP.lib, cornerDIO.lib: the isolbox needs the last)
  typical: {mos_lv: mos_tt, cap: cap_typ, dio: dio_tt, temperature: 27 degC, vdd: 1.2 V}

# the corner and netlist pairs that the spec check holds; later issues add the extreme corners
checks:
  - {netlist: schematic, corner: typical}
  - {netlist: extracted, corner: typical}

load:
  # bench elements, not part of the block: the cascoded inverter output stage that B drives (one
  # on vop and an identical one on vom, so both outputs see the same load) and the fixed modulator
  # load on each stage's output
  c_mod: 50 fF
  c_mod_why: >-
    A microring or short EAM modulator with its flip-chip bump is 20 to 50 fF; the top of that
    range keeps the driver honest.
  upper_pmos: {w: 16 um, l: 0.13 um, ng: 8}
  upper_pmos_why: >-
    MP1 and its cascode MP2, 16 um each, give about 2 x 4 kOhm.um / 16 um = 0.5 kOhm, a 25 ps time
    constant into 50 fF, a quarter of the 100 ps unit interval. MP1's gate is the shifter's load.
  lower_nmos: {w: 8 um, l: 0.13 um, ng: 4}
  predriver: {wn: 2 um, wp: 5.2 um, ng_p: 2}

bench:
  rate: 10 Gb/s
  pattern: prbs7          # x^7 + x^6 + 1, seed 0x7f
  bits: 127               # one whole pattern period: energy and mean are pattern averages
  lead_bits: 8            # zeros before the pattern, so the shifter starts from a settled state
  edge: 14 ps             # the ideal source's 0-100 % edge, before the bench's predriver
  max_step: 1 ps

energy_boundary: >-
  Shifter energy per bit = integral of v x i over the block's own supply pins (vdd and vddh) across
  the 127 pattern bits, divided by 127. It includes I1/I2 and charging the output stage's upper-PMOS
  gate (the shifter's load); it excludes the bench's predriver, the output stage's own rails and the
  modulator load.

overstress:
  model: sg13_lv          # every device of this model inside the block is held
  pairs: [gs, gd, ds, gb, db, sb]

rows:
  - id: data_rate
    brief: 10 Gb/s NRZ
    min: 10 Gb/s
    note: Met when the PRBS run at the bench rate has no bit error on any output and every output meets both eye rows.
  - id: eye_vertical
    brief: vertical eye at least 80 % of Vdd
    min: 0.8 Vdd
    note: Inner eye height of each output at its horizontal eye's centre (nss/measure.py, eye()); the row's figure is the least over the outputs, and names it.
  - id: eye_horizontal
    brief: horizontal eye at least 0.6 UI (0.5 UI at corners)
    min: 0.6 UI
    min_corners: 0.5 UI
    note: Eye opening of each output at the mid-level 1.5 Vdd (nss/measure.py, eye()); the least over the outputs.
  - id: energy
    brief: energy at most 0.3 pJ/bit for the shifter
    max: 0.3 pJ/bit
  - id: static_current
    brief: static current at most 20 uA
    max: 20 uA
    note: Sum over vdd and vddh, the greater of the two input states (DC operating points).
  - id: dcd
    brief: duty-cycle distortion over 40 Monte Carlo runs at most 5 % UI
    max: 5 %UI
    mc_runs: 40
    note: Worst |mean width of a one - mean width of a zero| of each output over the mismatch runs.
  - id: area
    brief: area at most 5000 um2
    max: 5000 um2
    note: The layout's prBoundary.
  - id: overstress
    brief: every sg13_lv terminal pair within 1.32 V through every transient
    max: 1.32 V
  - id: dc_level
    brief: output mean on random data within 5 % of 3Vdd/2
    max: 5 %
    note: "|mean(v) - 1.5 Vdd| / (1.5 Vdd) of each output over the 127 pattern bits; the greatest over the outputs."
