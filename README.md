# snowdrift-derate

snowdrift-derate turns device variation on IHP SG13G2 into distance-aware timing
derates. Standard cells of the kit are simulated in ngspice with a threshold
offset and a length scale applied to every transistor instance, and the results
are written as Liberty, sensitivity tables and, in later steps, LVF sigma, AOCV
tables and OpenSTA `set_timing_derate` scripts. Every delay, slew and
sensitivity comes from the project's own ngspice runs of the kit's transistor
netlists. The kit's shipped Liberty is read only for cell functions, index
ranges and as the reference that signoff compares against.

## 1 Design

The kit works in stages, each of which reads the files of the stage above it.
The stages built so far are listed in the table below.

| No. | Stage | Module | Writes |
|---|---|---|---|
| 1 | corner spread | `derate/spread.py` | `spread.json` with threshold and length spans |
| 2 | sweep engine | `derate/sweep.py`, `derate/decks/` | cached measurement rows (not committed) |
| 3 | NLDM and sensitivity LUT | `derate/nldm.py`, `derate/sensitivity.py` | LUT CSV files, slope cross-check |
| 4 | Liberty writer | `derate/liberty.py` | `lib/sg13g2_derate_sample_tt.lib` |

The threshold span is the largest threshold shift from tt over the ss, ff, sf
and fs sections of `cornerMOSlv.lib`, found on reference devices (NMOS W 0.74 um,
PMOS W 1.12 um, L 0.13 um) at |VDS| = 50 mV and 100 nA W/L. The length span is
the largest root in (0, 0.3] of the length scale at which a tt device, given its
own ss threshold shift, carries the ss saturation current. The length axis runs
from L = 0.12 um to 1 + span, and every point below the model's 0.13 um is
flagged as extrapolated.

A deck measures one arc of one cell at one corner. The input is a straight
rail-to-rail ramp whose 20 % to 80 % time equals the transition index, the
output carries a capacitor, and the side inputs sit at the side state's levels.
Offsets are swept inside one ngspice session by `alter` of `delvto` and `l` on
every transistor instance. Results are cached under the SHA-256 of the deck
text, the ngspice version, the kit's `versions.txt` and the model and netlist
files the deck reads. A failed run, a missing measurement or an output that has
not settled raises an error naming the deck, and nothing is cached for it.

The NLDM grid starts with 8 geometric points over each cell's kit index range
in transition and load. Each grid cell is then simulated at its linear middle
and compared with bilinear interpolation, and intervals are split where the
error exceeds 2.5 % or 1 ps, for at most three rounds.

## 2 Tools

The kit needs the tools below on the PATH. Python packages come from PyPI.

| Tool | Version used | Use |
|---|---|---|
| ngspice | 45 | every simulation, one thread for each run |
| OpenSTA (`sta`) | 3.1 | reads the written Liberty |
| Yosys | 0.69 | reads the written Liberty |
| ihp-sg13g2 | 0.3.0, under `$PDK_ROOT` | models, cell netlists, the reference Liberty |
| signoff | 1.6 | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| Python | 3.11, with numpy and scipy | the kit itself |

## 3 Use

Two commands do all the set-up on a fresh machine. The first characterises the
two sample cells (sg13g2_inv_8 and sg13g2_nand2_1) at tt and writes the spread,
the LUT files, a report and `build/lib/sg13g2_derate_sample_tt.lib`. The second
runs the tests.

    make run
    make test

`derate spread` runs stage 1 alone, and `derate run --cells ... --corner tt`
takes other cells. `--workers N` sets the number of ngspice processes (the core
count by default). A user who outgrows one machine can hand `derate.sweep.Runner`
any `concurrent.futures` executor, such as a Dask client's.

## 4 Outputs

A run writes the files below under `build/derate/RUN/`, where RUN is the run
identifier that also stands in the Liberty header.

| File | Contents |
|---|---|
| `spread.json` | thresholds, shifts, saturation currents, spans and axes |
| `lut/CELL_PIN_SIDE_CORNER.csv` | delay and transition at the 3 x 3 sensitivity points over 5 offsets and 3 lengths |
| `report.json` | grids, slope cross-check, transient count and wall time |
| `gate_source/` | the deck of the second mechanism |

The committed sample library in `lib/` and the short report in `reports/` come
from the run named in their headers.

## 5 Sign-off

`signoff run signoff/derate.toml` judges the committed libraries: OpenSTA and
Yosys reading them, arcs on and between grid points against fresh ngspice runs,
the median against the kit's tables, and the `rebuilt` comparison of the
committed sample with the one CI builds afresh. Only a last line of
SIGNOFF PASS is signed off. Everything that is not met or not built yet stands
in `signoff/pending`, and `.ci/run` fails when a row there names an accuracy
check.
