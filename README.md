# ogive-skew

ogive-skew measures how pessimistic per-arc worst-case delays are when two or more inputs of a
gate switch close together, for users of the open SG13G2 kit. We characterise sg13g2_stdcell
cells with our own ngspice runs of the kit's plain cell netlists, which carry no layout
parasitics, write Liberty that OpenSTA and Yosys read, and compare three
arrival-propagation rules against ngspice.

Built so far are the seven cells (sg13g2_nand3_1, sg13g2_nor2_2, sg13g2_a21oi_1,
sg13g2_o21ai_1, sg13g2_mux2_1, sg13g2_inv_8 and sg13g2_buf_1) at the six corners for which the
kit ships Liberty, written as NLDM Liberty in `lib/CORNER/` and per corner together in
`lib/combined/`, with timed chains against ngspice, the flow's gcd timed on its longest true paths at
transistor level, and a Yosys mapping onto the library at every corner, and the multiple-input switching study of the five study cells at typ_1p20V_25C. A pin
with several sensitising side states has one `when` group per state and an unconditional
group whose every table is, point by point, the largest value over the states. Release 2 has
begun with the variation model, seeded sample decks of nand3_1 and a fresh Monte Carlo that
agrees with them (see Variation below). Everything not
built yet, and every arc left out, has a row in `signoff/pending`. doc/design.rst explains the
method.

## Set-up and the two commands

The machine needs ngspice 45, OpenSTA (`sta`), Yosys, the IHP SG13G2 kit under `$PDK_ROOT`,
GNU make and Python 3.11 or newer. The Python packages (numpy, scipy, scikit-learn, jinja2, liberty-parser,
tqdm, matplotlib and pytest) come from PyPI into `.venv`, which the Makefile creates on first use. Every
package is served under its own name.

    make          # main job: every cell at typ_1p20V_25C on the committed index, then signoff
    make test     # the unit tests

`make` characterises every cell at typ_1p20V_25C, and nand3_1 at slow_1p08V_125C, on the index
of the committed library (`make ci-rebuild`, the sample in `tests/cases/ci_scope.toml`) into
`build/lib/`, and beside it runs the nand3_1 agreement sample (`make ci-agreement`). It then
prints the open items of `signoff/pending` and runs signoff, whose `[[rebuilt]]` check compares
those eight files with the committed ones and whose faults read the unpatched decks from the run
cache. Its last line is signoff's verdict. On a fresh clone at commit ba8d0d3, with an empty
HOME, it took 16 minutes 19 seconds on 8 cores: 46 s for the virtual environment, 781 s for
the rebuild (494 decks, 4,979 s of CPU) with the agreement sample beside it (305 decks, 921 s
of CPU), and 152 s for signoff, of which its three faults took 129 s. It ended in
`SIGNOFF PASS sg13g2: 6 passed; not applicable: lock, spec, goals`.

`make release` refines the table index from scratch at all six corners, one after another,
and copies the files into the committed `lib/`. `make release-CORNER` does one corner, and
`make characterize` refines the cells of one corner into `build/lib/` only. `make study`
runs the multiple-input switching study of the five study cells against the committed library
and writes its summary, two error histograms and one sweep plot per cell to `doc/results/`, and `make ci-study` runs the sample of it that CI
runs. `.ci/run` is the whole CI job. `-j` (or `JOBS=N` for make) sets the number of ngspice workers,
one per core by default.

| Command | What it does |
| --- | --- |
| `ogive waveform` | measures the library input edge into `spec/waveform.toml` |
| `ogive waveform-corners` | measures the same edge at other corners against the committed shape (`make waveform-corners`) |
| `ogive characterize` | NLDM tables and Liberty for the given cells and corner |
| `ogive mis` | vector-transition tables, skew sweeps and the errors of the four propagation rules |
| `ogive paths` | times chains in OpenSTA against ngspice of the same netlists (`make chains`, and `make ci-chains` at two corners) |
| `ogive truepaths` | maps the flow's gcd with Yosys and times its longest true paths in OpenSTA against ngspice of the whole netlist (`make truepaths`) |
| `ogive mapping` | maps a design with Yosys onto the combined library, proves it equal and times it (`make mapping`) |
| `ogive variation-report` | every device's L and Vt sigma in the variation model (`make variation-report`) |
| `ogive samples` | seeded characteriser dies of a sample set of `spec/variation.toml`, and with `--shifts` the shift decks of sigma_lin there (`make dense`, `make training`) |
| `ogive lvf` | a cell's statistics (training dies, sigma_lin on refined tables, k fitted) and the corner's LVF library (`make release-lvf CELL=...`), or the library again from committed statistics (`make lvf`) |
| `ogive agreement` | nand3_1 dies against the fresh Monte Carlo at the agreement points (`make agreement`, `make ci-agreement`) |
| `ogive drive` | compares a gate-driven input with the library edge and a ramp |
| `ogive pending` | prints `signoff/pending` and refuses rows that may not stand open, such as an accuracy check |

## Variation

Release 2 draws device mismatch with the kit's own statistical mismatch section of
cornerMOSlv (`mos_tt_mismatch`, and `mos_ss_mismatch` and `mos_ff_mismatch` at the other
corners), whose `agauss` lines vary L and the threshold shift `delvto` of every device. We set
its sigmas per cell in a wrapper subcircuit around the unchanged kit cell: L at 5% of the
drawn length and Vt at 13 mV for the cell's most common device (On the Improvement of
Statistical Timing Analysis, slide 18), the other devices following the kit's area law. The
global section `mos_tt_stat` is not used, because it draws the model's process parameters for
the whole die and not L and Vt of each device. `spec/variation.toml` holds the model, the
seed ranges and the sample grids, and doc/results/variation_sg13g2_nand3_1.md lists each
device's sigmas. The kit's mismatch section draws L with a sigma of 5% around the drawn length,
so half of all dies evaluate the kit's model at lengths shorter than any drawn device of these
cells (below 130 nm, or 150 nm on o21ai_1); we keep the specification's 5%, and the fitted k
carries whatever difference that makes.

Sigma is written as a fitted k times a first-order sigma: sigma_lin is simulated at every table
point from a +1 and a -1 sigma shift of each device's L and Vt at zero mismatch, and k =
sigma_MC / sigma_lin is fitted over slew and load to 100 Monte Carlo dies at each of 32
training points, in the form that a dense set of 128 points chose. A mean is the nominal plus a
fitted shift. Every die deck also prints each device's drawn L and delvto, and a run fails when
their spread leaves the model's sigma. `make release-lvf CELL=...` writes a cell's statistics
as `lib/CORNER/CELL.stats.json`, and `make lvf` writes the corner's LVF library
(`build/lib/combined/CORNER_lvf.lib`, NLDM and LVF together) again from them without
simulating. A cell whose tables still miss their rule at the index cap is left out of that
library. No statistics are committed yet: nand3_1's first release has not finished, and at the
cap its arcs' slew sigma_lin tables still miss their 3% rule (the `ogive:build:lvf` row). No
LVF library is committed until its checks at unseen points pass (the `ogive:build:lvf-checks`
row), and the per-cell NLDM files carry no sigma.

## Signoff

The project needs the `signoff` command of this machine, which judges the library. It reads
the Liberty with OpenSTA and Yosys, checks each function against the transistors, simulates
delays and slews on and between grid points with our input edge, and compares with the kit's
own tables. Only a last line of `SIGNOFF PASS` is signed off. On the library released again at
commit 4587fb9, `signoff run signoff/sg13g2.toml` ended in `SIGNOFF PASS`. The project's own
open items (the fast_1p65V_m40C waveform, the arc deck's step on buffered outputs and the parts
not built yet) still stand in `signoff/pending`, which CI and the main job print, and no
release is cut while it holds a row. Signoff counts only rows under its configuration's name
(`sg13g2:`), so it can print `SIGNOFF PASS` while our own `ogive:build:` rows stand.

## Results

Signoff figures come from `signoff run signoff/sg13g2.toml` on the committed library at commit
4587fb9, after `make ci-rebuild`. Paths and mappings are in doc/results/ under each corner's
name and name their run (chains by `ogive paths` at commit bf31ead, mapping by `make mapping`
at commit 4587fb9, gcd's true paths by `make truepaths` at commit c0ae0f4).

| Corner | Kit median error (plain netlists, bound 25%) | Signoff arcs items (5% or 2 ps, plain netlists) | Worst timed path of 16 (bound 10%) | Worst gcd true path of 10 (bound 10% at typ_1p20V_25C) | Yosys mapping of a 4-bit adder |
| --- | ---: | ---: | ---: | ---: | --- |
| typ_1p20V_25C | 2.74% | 224 of 224 | -1.77% | +5.88% | 47 cells, proved equal |
| slow_1p08V_125C | 2.84% | 224 of 224 | -2.24% | +5.50% | 47 cells, proved equal |
| fast_1p32V_m40C | 3.03% | 224 of 224 | -1.70% | +6.37% | 47 cells, proved equal |
| typ_1p50V_25C | 3.07% | 224 of 224 | +1.64% | +6.76% | 47 cells, proved equal |
| slow_1p35V_125C | 2.64% | 224 of 224 | -1.11% | +6.37% | 47 cells, proved equal |
| fast_1p65V_m40C | 3.26% | 224 of 224 | +2.26% | +6.47% | 47 cells, proved equal |

| Figure | Where | Run |
| --- | --- | --- |
| Index after refinement, per cell and corner | doc/results/nldm_CORNER.md | `make release` |
| Library edge at the other corners against the typ shape | doc/results/waveform_corners.md | `make waveform-corners` |
| Gate-driven input against the library edge | doc/results/waveform_typ_1p20V_25C.md | `ogive drive` |
| A nine-stage path through heavy fanout, 15% to 19% early and not gated (design review P1) | doc/results/paths_fanout_CORNER.md | `ogive paths --chains tests/cases/fanout/fanout.v --hand-sum fanout` |
| gcd's longest true paths against ngspice, OpenSTA's false worst path, each path with its off-path loads switching and held | doc/results/truepaths_CORNER.md | `make truepaths` |
| Rule errors under multiple-input switching, five cells, for setup and hold | doc/results/mis_typ_1p20V_25C.md, which opens with the answer, and its figures | `make study` |
| Every device's L and Vt sigma of nand3_1 | doc/results/variation_sg13g2_nand3_1.md | `make variation-report` |
| nand3_1 dies against the fresh Monte Carlo at three training points | doc/results/agreement_sg13g2_nand3_1_typ_1p20V_25C.md | `make agreement` |
| Sigma over mean of nand3_1 A to Y rise at 16 slews by 8 loads | doc/results/samples_dense_sg13g2_nand3_1_typ_1p20V_25C.md | `make dense` |
| Step of the die and shift decks against the NLDM step, paired dies and shifts | doc/results/step_study_typ_1p20V_25C.md | `make step-study` |
| Fit forms of a mean's shift and of k, chosen by cross-validation on the dense set | doc/results/fit_form_typ_1p20V_25C.md | `make fit-form` |
