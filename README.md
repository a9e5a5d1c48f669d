# nanostack-shifter

A DC-coupled, multi-rate level shifter for the IHP SG13G2 open kit, as drop-in IP. Optical
modulators need 2 to 3 V of swing; a cascoded inverter driver gets it from thin-oxide devices if its
upper PMOS receives the data shifted to Vdd..2Vdd. The block `ls_b` (rival B, the improved
thin-oxide shifter of the level-shifter paper, section 2) makes that copy from sg13_lv devices only,
with the top rail at 2.4 V over a 1.2 V core. The specification is `spec/spec.yaml` (its limits are
the design brief's table for B at typical and the brief's two further checks); what is not built or
not met yet is the unmet list, `spec/unmet.yaml`, printed by every check and at the end of CI.

This is the first path through the project (issue 11): specification, netlist, bench, spec check,
layout, DRC, LVS, extraction and the post-layout check, for B at typical, in a second sizing since
the rows stated for "the output" are judged on both outputs (issue 19; how it was reached:
`docs/reports/sizing_B_outputs.md`). Rivals A and C, corners, Monte Carlo, the other benches, the
Verilog stimulus, the output stage's layout and the IP views are later issues; each stands on the
unmet list until it is built.

## Two commands do all set-up

```sh
make         # the main job: B's sign-off at typical (creates .venv, .venv-pex and build/)
make test    # the tests: every gate on the real design, every planted fault, then the unmet list
```

Both need `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`, python3, ngspice, KLayout,
git, make and patch on `PATH`, and Python 3.12 (`make env` names each one missing). The Makefile sets `PDK=ihp-sg13g2`
itself. It makes the Python venv `.venv` from `requirements.txt` and, for extraction, `.venv-pex`
with klayout-pex on Python 3.12 (pyenv's, or a `python3.12` on PATH). The tools' per-user files go
to `build/cache` (the Makefile exports pip's and uv's cache folders, `MPLCONFIGDIR` for matplotlib's
font cache, the XDG folders, and `RUSTUP_HOME` for the settings file that the rustup proxy writes
when pip probes `rustc --version`), so HOME is left as it was: `.ci/run` lists HOME before and after
`make test` and fails on anything new there, and `make` (the main job) was run the same way on a
fresh clone of commit 72df9a5 with HOME an empty folder and CI=true: HOME was still empty after it
(`find "$HOME" -mindepth 1` printed nothing). `.ci/run` checks the tools by name, checks that each
case under `../shared/cases/` has an identical copy in `tests/fixtures/cases/`, and runs `make test`.

What `make` writes, step by step (`make help` lists the targets):

| step | target | writes |
|---|---|---|
| environment | `env` | `.venv` when it is missing or older than `requirements.txt`, else nothing; on a miss an `error:` line naming each missing tool, kit file, variable or Python 3.12, and `make env` exits with status 2 |
| bench | `bench` | `build/bench/schematic/typical/results.json`, `eye.png`; runs in `build/sim/bench/...` |
| layout | `layout` | `build/layout/ls_b.gds`, `ls_b.png`, `ls_b.cdl` (kit LVS), `ls_b_pex.cdl` (kpex) |
| DRC | `drc GDS=` | `build/drc/<gds>/drc_summary.json` and the kit's report database |
| LVS | `lvs GDS= CDL=` | `build/lvs/<gds>-<cdl>/lvs_summary.json` and the kit's .lvsdb |
| extraction | `pex GDS= PEX_CDL=` | `build/pex/<gds>/ls_b_extracted.spice` |
| post-layout bench | `post` | `build/bench/extracted/typical/results.json`, `eye.png` |
| spec check | `check REPORT= RAW= REPORT_EXT= RAW_EXT=` | the table below on stdout, `build/check/spec_check.json` |

A step that fails (a gate's miss, a missing input, a missing tool) prints `error:` or its FAIL, and
make stops with status 2: that is make's own status for a failed recipe, whatever the step's program
returned (`python -m nss.envcheck` run alone exits with status 1). `tests/test_env.py` runs `make
env` without each tool, kit file and variable and holds both statuses to these sentences. Each gate
takes its input as a make variable so that a damaged copy goes through the same gate (the tests do
exactly that).

## The spec check (schematic and extracted, side by side)

`make` (the whole path) at commit 72539f1, 2026-12-17 (the same figures as at 4d68aeb, the commit of
the second sizing). The commit of each run is in its raw files' titles and in the check's output. A
row stated for "the output" gives the worse output, named:

| row | limit | schematic | extracted |
|---|---|---|---|
| data rate | min 10 Gb/s | 10 Gb/s, 0 bit errors on vop and vom | 10 Gb/s, 0 bit errors on vop and vom |
| vertical eye | min 0.8 Vdd (960 mV) | 1116 mV at vop (vom 1120 mV) | 1065 mV at vop (vom 1072 mV) |
| horizontal eye | min 0.6 UI | 0.944 UI at vom (vop 0.959 UI) | 0.902 UI at vom (vop 0.902 UI) |
| shifter energy | max 0.3 pJ/bit | 60.2 fJ/bit | 80.2 fJ/bit |
| static current | max 20 uA | 12.9 uA | 12.8 uA |
| DCD over 40 Monte Carlo runs | max 5 %UI | not built | not built |
| area | max 5000 um2 | 3195 um2 (the layout's prBoundary, 96.2 x 33.2 um) | 3195 um2 |
| sg13_lv terminal pairs | max 1.32 V | 1.294 V (I3N gate-drain) | 1.300 V (I3N gate-drain) |
| output mean vs 3Vdd/2 | max 5 % | 1.66 % at vop (vom 1.56 %) | 2.74 % at vop (vom 2.12 %) |

![ls_b layout](docs/img/ls_b_layout.png)

Eyes of vop and vom at 10 Gb/s, typical, schematic and extracted (`make bench`, `make post`; the
pictures are copies of the runs' `eye.png`, same commit as the table):

![schematic eye](docs/img/eye_schematic_typical.png) ![extracted eye](docs/img/eye_extracted_typical.png)

Every row the design brief states for "the output" (rate, both eyes, DC level) is judged on each
output of the block, vop against the sent bits and vom against their complement (the
specification's interface says which output carries which); the row's figure is the worse output,
named beside it. Every figure is measured twice: in Python from the raw files and by ngspice's own
`meas` in the same run; the check fails if the two disagree beyond a tolerance far under a factor
of 2. The check does not take a report's word: it makes the report again from the run's files
alone with the bench's own code (each output's eye and level and the energy from the PRBS raw file,
the overstress from the same file and the devices of the DUT that its deck ran, the static current
from the two operating points, ngspice's own measure of each from the runs' logs), under the
conditions of the specification (mid-level 1.5 Vdd, rate, bits, Vdd), and fails where the report
differs in any field, naming it; it also fails unless the run is those conditions (the raw file's
rails and input edges, the deck's corner sections and temperature), the DUT that the deck ran is
its netlist's now (the schematic as the template renders it; for the extracted run, the extraction
file, which must be kpex's output beside it as `verification/pex.py` finishes it, and which names by
sha256 the GDS whose area the check judges and the kpex CDL that renders now), every deck of the run
is the bench's own rendering under the specification (load, sources, supplies, corner, measures),
each raw file and log was made by its deck (the deck's title carries a hash of its other lines, and
ngspice writes the title into both), the report names the folders that were read, and its commit
is the one each raw file carries in its title and a commit of this repository. What files alone
cannot show: a raw file or log replaced by another simulation's under a copied title, or kpex's
own output edited and finished again, is not told from the real one; running the bench again
(`make bench`, `make post`) and the extraction (`make pex`) is the answer to a doubt about them. The table prints the re-made figures, and each run's folder and commit as the raw files give
them.

The layout is DRC clean on the kit's full deck (density off: there is no tile yet) and LVS clean
against the netlist: pins, devices and nets match, and matched devices agree in size (MOS W and L,
cap_cmim w and l, isolbox a and p) and in how the netlist states each MOS. The kit's deck merges a
layout's fingers into one device and compares W x m and L only, reads an isolbox's a and p where a
line states them, and ignores parameters on a subcircuit call, while a simulation derives a MOS
line's junctions from its ng and sizes an isolbox by its w and l. So the LVS gate reads the netlist
as KLayout's own SPICE reader does (continuation and comment lines, case, subcircuits flattened,
the .subckt line's ports) and fails, naming the device, unless each drawn MOS is one line with
m=1, ng equal to the drawn fingers (the merged layout device's parts), no parameter but W, L, ng
and m, and a name of its own; each isolbox line states w and l, no m, and any a and p it states
are w x l and 2 (w + l); no subcircuit call has parameters; and the ports are in the
specification's order. The tub tie follows each nBuLay tub through its NWell ring, n+ taps and
contacts up the metal stack to the vddh pin. Each of these has a planted netlist or layout in
`tests/cases/faults/` that the kit deck passes and the gate must fail, and `tests/cases/lvs/` holds
rewrites of the same netlist that must pass (`tests/test_gates.py`). A netlist the kit's reader
cannot read (a `.param` value, a `.control` block) stops the gate, quoting the kit's error. Not
seen: a layout whose fingers of one device differ in width while their count and total width are
the drawn ones (the deck compares the totals, and the gate counts fingers).

## Layout of the repository

| folder | what |
|---|---|
| `spec/` | the specification (`spec.yaml`) and the unmet list (`unmet.yaml`) |
| `netlists/` | the Jinja2 template of B and its device macros, the sizing (`sizing/B.yaml`) |
| `benches/` | the bench templates: the PRBS transient and the DC operating point |
| `layout/` | the KLayout-Python generator of `ls_b` from the kit's PCells, and its PNG renderer |
| `verification/` | DRC, LVS and extraction runners and their report readers |
| `nss/` | Python: spec loader, netlist renderer, ngspice runner, stimulus, measurements, bench, spec check |
| `docs/reports/` | short reports (how the first sizing was reached) |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes itself (the planted faults) |

## Packages and tools

Python (pinned in `requirements.txt`): numpy, matplotlib, pytest, Jinja2, klayout (klayout.db and
klayout.lay), PyYAML; klayout-pex 0.6.12 in its own Python 3.12 venv (`requirements-pex.txt`). The
brief also names scipy, pandas and spicelib: nothing in the project imports them yet, so they are not
installed (spicelib's simulator wrapper passes `ngbehavior=kiltpsa`, which breaks the kit's `.lib`
sections; `nss/ngspice.py` runs ngspice and reads its raw files itself). Tools: ngspice 45, KLayout
(the kit's `run_drc.py` and `run_lvs.py` run it in batch mode), git, make, patch.

## Notes for reviewers

* **Isolated p-wells and LVS.** M3/M5 sit in an isolated p-well at n1, M4/M6 at n2, the latch NMOS
  at vdd, every n-tub at vddh. The kit's LVS deck extracts an isolbox's tub as a net of its own
  (IHP-Open-PDK issue 875), so the kit-LVS CDL gives each tub a net `tub_<box>` and the deck runs
  unchanged; the LVS gate adds a tub-tie check (each nBuLay tub followed through its ring's n+
  taps and contacts to vddh) and a port-order check (the deck matches pins by name, so a swap in
  the `.subckt` line would pass it).
* **Extraction.** klayout-pex 2.5D RC with the MIM caps black-boxed. Its own LVS must match or the
  step fails. It leaves the three nBuLay tubs as nodes joined only through capacitors; the wrapper
  ties each to vddh through 100 Ohm and fails unless there is exactly one such node per isolbox. The
  MOS models keep their default `pre_layout=1` in both the schematic and the extracted runs.
* **Bench elements.** The predriver (kit-model inverters), the cascoded inverter output stage on
  vop and an identical one on vom, and the 50 fF modulator load are bench elements (`spec.yaml`,
  `load`), not part of the block. The overstress row holds the block's devices; the output stage's
  own devices are held when it becomes a block (on the unmet list).
* **Margins.** After extraction the vertical eye has 105 mV of margin (vop; vom 112 mV) and the
  overstress row 20 mV (I3N's gate-drain pair, vom - vop, at the first edge after a long run);
  neither is checked at a corner yet. The first sizing's vom missed the vertical eye after
  extraction (953.2 mV) while the check judged vop alone; the figures of both sizings are in
  `docs/reports/sizing_B_outputs.md`.
* **Cases from issues.** `../shared/cases/` holds inputs that issues filed (c-vom-eye, c-report-edit,
  c-lvs-fingers); their copies in `tests/fixtures/cases/` run in `tests/test_cases.py`, and `.ci/run`
  fails unless each copy equals the shared one. The c-lvs-fingers patches were written against the
  first sizing's netlist: where a line they change has moved on (I1P is now 20 um in 10 fingers),
  the test makes the patch's own change (its ng) on the device's current line.
* **Time.** `../shared/tools/ci-local --ref work` (a fresh clone, empty HOME, pinned to two cores)
  on commit 5b3a21a: green in 458 s, venvs included; pytest 413 s for 623 tests. The heavy parts:
  the KLayout DRC runs (about 20 s each), the LVS runs (about 5 s each, about three dozen of them,
  the netlist-reading cases two at a time), one extraction of about 20 s, the schematic bench of
  about 15 s, the extracted one of about 100 s and the two c-vom-eye case benches of about 15 s,
  each run once per session.
