# nerve-split

nerve-split is a 16-word by 8-bit SRAM macro for the sensor hub of a wearable
medical patch, on IHP SG13G2 with sg13_lv devices. It uses an asymmetric
dual-word-line 6T cell with a two-phase write (reset word line, then write
word line), split-bitline sensing against weak reference rows on a lower
word-line voltage, a margin code that moves that voltage for the production
tester, and a March C- self-test controller. It runs from one supply of
1.08 V to 1.32 V at 0 C to 85 C and a 50 MHz clock. The datasheet is
`doc/datasheet.rst`.

```
            CLK CE WE A[3:0] D[7:0]                      MC[1:0]
                     |                                      |
        +------------v-------------+              +---------v---------+
        | ns_timing                |              | ns_vref           |
        | input registers, WLEN,   |              | rhigh ladder, four|
        | write pulse, precharge,  |              | taps with MIM     |
        | replica bitline -> SAE   |              | reservoirs        |
        +--+---------------+-------+              +---------+---------+
           | A, WLE, WRE,  | PCHB SAE WT WB BLRC SEL         | VREF
           | REFE          |                                 |
        +--v---------------+---+                             |
        | ns_rowdec            |<----------------------------+
        | WL0-15, WLR0-15,     |
        | reference rows       |
        +--+-------------------+
           |   8 x  +--------------------------------------+
           +------->| ns_column (drawn): 8 + 1 cells per   |
                    | half, precharge, MIM, StrongARM      |
                    +------------------+--------------------+
                                       | BLT BLB BLR OUTT OUTB
                    +------------------v--------------------+
                    | ns_colperiph: write driver, BLR       |
                    | driver, polarity, output latch        |---> Q[7:0]
                    +---------------------------------------+
```

## Results

The table lists every row of the specification and the project's own rows.
Every figure is from the run of `.ci/run` on a clean clone of commit
419223a with an empty HOME (`signoff run` whole on both configurations;
the later commits up to 0695684 change documents, comments, a message of
`make pattern` and the column widths of `nerve_split/simcost.py`'s
printout), except the two offset rows, which now read the model bench's
sigma and give that bench's figures in the same kind of run of 0695684:
`signoff/nerve_split.toml` gave
SIGNOFF OPEN there with all 55 rows met, the three faults caught and only
the nine cell goals and the rule script open, and `signoff/column.toml`
gave SIGNOFF PASS. The column slice is drawn, so every bench that holds it
(pattern, disturb, access, bitline, supply, leakage, offset, model,
selftest) simulated its extracted netlist (Magic, capacitance only), with
the decoders, timing, replica path, periphery and reference supply as
schematics. The cell, vref, vreftap, rowdec and hold rows are on the
schematic. Every run took trapezoidal steps at reltol 1e-4 and trtol 14,
which read the access time 1.9 % long against a reltol 1e-5 reference
(`doc/design_failures.rst`, note 14). Worst case over the corners,
temperatures and samples of each row.

| Row | Limit | Worst figure | Where | Netlist or run |
|---|---|---|---|---|
| pattern_typical, checkerboard and inverse | at least 256 bits | 256 bits | typ | extracted column |
| pattern, every corner | at least 256 bits | 256 bits | all five corners | extracted column |
| pattern_1v08, typ and fast at 1.08 V | at least 256 bits | 256 bits | typ and fast | extracted column |
| pattern_0v90 (stretch), typ at 0.9 V | at least 256 bits | 256 bits | typ | extracted column |
| unselected_flips | at most 0 cells | 0 | every corner, 0 C and 85 C | extracted column |
| reference_flips | at most 0 cells | 0 | every corner, 0 C and 85 C | extracted column |
| adjacent_reads | at most 0 bits | 0 | every corner, 0 C and 85 C | extracted column |
| access_time, clock to Q at 1.08 V | at most 6 ns | 3.058 ns | slow, 0 C | extracted column |
| bitline_read0, 24 mismatch samples, 0 C and 85 C | at least 60 mV | 100.4 mV | sf, 85 C, sample 10 | extracted column |
| bitline_read1, 24 mismatch samples, 0 C and 85 C | at least 60 mV | 138.4 mV | slow, 0 C, sample 6 | extracted column |
| read_snm, mean minus 3 sigma of 40 | at least 90 mV | 146.7 mV | fs, 85 C, 1.08 V | schematic |
| write_margin, mean minus 3 sigma of 40 | at least 150 mV | 182.2 mV | sf, 0 C, 1.08 V | schematic |
| standby_leakage, per bit | at most 8 nA | 2.64 nA | fast (ff, 1.32 V, 85 C) | extracted column |
| supply_current, 50 MHz read and write | at most 150 uA | 110.2 uA | typ, 50 MHz, words 5A and A5 | extracted column |
| vref_settling, every code change | at most 20 ns | 8.56 ns | slow | schematic |
| model_agreement, read by read at codes 00 and 11 | at most 15 % | 13.07 % | slow | model against extracted column |
| selftest_typical, March C- through d_cosim, one background | at least 1 | 1 (PASS after 165 cycles, 2,917 CPU s) | typ | extracted column, controller in Icarus |
| logic_bench, missed cases of 630 (one listed miss not counted) | at most 0 | 0 | RTL | model (functional) |
| logic_reset, unknown outputs | at most 0 | 0 | RTL | Icarus |
| flow_setup, routed controller | at least 0 ns | 12.07 ns | slow Liberty, 5 % derate | routed controller |
| flow_hold, routed controller, lower of the script's and the report's | at least 0 ns | 0.091 ns | fast Liberty, 5 % derate | routed controller |
| flow_violations | at most 0 | 0 | detailed route and antenna | routed controller |
| model_code_typ (project), chosen margin code | exactly 0 (code 00) | 0 | typ | model |
| hold_margin (project), macro input registers | at least 200 ps | 312.5 ps (d[1] path) | fast, 0 C | kit cells and schematic |
| wm_reset (project), reset phase alone | at least 150 mV | 183.0 mV | sf, 0 C, 1.08 V | schematic |
| wm_write (project), write phase alone | at least 150 mV | 173.8 mV | sf, 0 C, 1.08 V | schematic |
| precharge_margin (project), word line shut to precharge | at least 100 ps | 120.7 ps | fast, 0 C, sample 16 (every corner, 0 C and 85 C) | extracted column |
| vref_order (project), code order 10, 00, 01, 11 | at least 20 mV a step | 34.5 mV | slow, sample 17 | schematic, operating point (vreftap) |
| vref_taps (project), distance from intended tap | at most 5 mV | 2.67 mV | fast, sample 22 | schematic, operating point (vreftap) |
| vref_droop (project), twenty reads at 50 MHz | at most 20 mV | 14.5 mV | fast | schematic |
| bitline_latched (project), wrong latched reads | at most 0 | 0 | every corner, 0 C and 85 C, 24 samples | extracted column |
| rowdec_wrong_lines (project) | at most 0 lines | 0 | every corner | schematic |
| bitline_diff (project, column.toml) | at least 60 mV | 86.8 mV | slow, no mismatch | extracted column |
| sense_trip_up and sense_trip_down (project, column.toml) | within 3 mV | -1.25 mV | typ, no mismatch | extracted column |
| offset_sigma0_CORNER (project), 52 samples of the model bench | a sixth of the corner's worst read '0' differential at its own temperature | 17.66 mV (limit 20.5) | fast | extracted column, run of 0695684 |
| offset_sigma1_CORNER (project), 52 samples of the model bench | a sixth of the corner's worst read '1' differential at its own temperature | 28.02 mV (limit 34.4) | fast | extracted column, run of 0695684 |
| replica_load (project) | within 2 % | -1.17 % | fs | schematic replica, extracted column |
| model_table (project) | at most 10 % | 0 % | every corner | model |
| model_spread_* (project), 24 samples at each corner's own temperature | 0.55 to 1.5 | 0.83 to 1.28 | slow and fast | model against extracted column |

The asymmetric cell is compared with the iso-area conventional 6T on the
same 40 samples, corner by corner, in stretch rows and goals. It trails the
conventional cell at every corner but the fast one for write margin: read
SNM 146.7 against 151.5 mV at fs, write margin 182.2 against 190.6 mV at
sf, mean less three sigma. Both ratios at 1 proved out of reach within the
width sum after 23 recorded trials (`doc/cell.rst`, Section 5), and the nine
unmet goals stay in `signoff/pending` with their figures. As drawn, the
asymmetric cell is 8.487 um2 and the conventional cell 8.755 um2
(`CELL.area_um2`, bounding boxes from `signoff/column.toml`).

All four planted faults were caught in the CI run of 419223a (faults 3 of
3 in `signoff/nerve_split.toml`, 1 of 1 in `signoff/column.toml`) and in
earlier hand runs on patched copies: the predecoder that drops A2 fails
rowdec_wrong_lines (4 wrong lines at every corner), the column layout
without one contact fails lvs, the reference cell with NA at half width,
now drawn in the layout and the schematic, moved the model's code to 11 in a
hand run on the first sizing of the sense amplifier (model_code_typ), and the March C- element
run upward gives 600 missed cases in logic_bench (a hand run on a patched
copy). `make selftest-weakcell` plants a cell that cannot hold a '1' at
word 1, bit 5 in a copy of the self-test bench, and its one run on the
transistor macro ended in FAIL with FAIL_ADDR 1 after 165 cycles
(`doc/selftest.rst`, Section 7). Rows still missed, and parts not built yet,
are listed with their reasons in `signoff/pending`. The design review and
its coverage are in `doc/design_review.rst`, failures met during design in
`doc/design_failures.rst`, the crossing runs in `doc/corners.rst`, and the
cell, layout, reference supply, sizing tables and simulation cost in
`doc/cell.rst`, `doc/layout.rst`, `doc/vref.rst`, `doc/sizing.rst` and
`doc/simcost.rst`, and the sense amplifier's offset and sizing in
`doc/offset.rst`.

## Running

The sign-off tool `signoff` is needed and must be on the PATH; only a last
line of `SIGNOFF PASS` from it is signed off. ngspice with the kit's OSDI
models and XSPICE's d_cosim, Icarus Verilog (iverilog and vvp, built with
libvvp for d_cosim), the IHP SG13G2 kit under `PDK_ROOT`, the stock
OpenROAD flow under `FLOW_HOME`, GNU make and Python 3.11 or newer with the
packages of `requirements.txt` (cocotb among them) are needed as well.

```
make pattern     # checkerboard and inverse at typical, prints correct_bits
make test        # unit tests of the measurement code and generated files
```

Both work on a fresh clone with an empty HOME. The first target that needs
Python makes the virtual environment build/venv from `requirements.txt`
and every target runs in it. On a clean clone with eight cores, `make test`
took 49 s (the environment and 443 tests; its 446 tests now took 80 s of
pytest beside the sign-off in the `.ci/run` of commit 49c21a2, and 51 s
alone in a working copy) and `make pattern` 19.6 minutes
(the layout, then the pattern bench at typical at 1.2 V, 1.08 V and 0.9 V,
three runs side by side, 48 CPU minutes). `make pattern` draws the layout
first, because the macro benches simulate the column extracted from
build/gds/ns_column.gds, and `make signoff` does the same. `make netlists` rewrites
the generated macro netlist and bench stimulus, `make tables` writes the
gm/ID and delay tables used for sizing, `make cellsizing` reruns the cell
width trials of `doc/cell.rst`, and `make signoff` runs the macro's
sign-off. `make logic` runs the controller's cocotb bench and reset test,
`make flow` the controller's stock OpenROAD flow, `make selftest-weakcell`
the transistor self-test on a copy with a planted weak cell (about 45
minutes of one core, `doc/selftest.rst`, Section 7), and `make model-params`
regenerates the model's typical table `nerve_split/model_typ.toml` from the
model bench at six supplies and the other corners' tables
`nerve_split/model_CORNER.toml`. `make offset-campaign` runs 200 mismatch
samples of the in-place offset bench at fast and fs and checks every sample
against its corner's bitline differentials (`doc/offset.rst`, Section 5).
`signoff/column.toml` signs off the drawn slice and both cells (drc, lvs,
pex, a bitline row and the sense amplifier's trip point on the extracted
column). `.ci/run` builds everything and runs both configurations whole
from a clean clone. The crossing runs of `doc/corners.rst` use
`benches/crossings.toml`, which CI does not run.

`make plots` draws the datasheet plots under `doc/`: the layout views
(`layout/plot.py`, with `$PYTHON_EXE`, which has KLayout's module), the
model's read failure (`nerve_split/modelplot.py`) and `doc/plot_*.png`
(`nerve_split/plots.py`). The last makes its own cell, vref and access runs
with `signoff sim` under build/plots (`--reuse` reads them again), and its
bitline plot reads the values.csv that a whole `make signoff` leaves, so the
sign-off must run first.

## Simulation cost

A whole-macro clock cycle cost 23.4 CPU s on the schematic column with gear
steps at reltol 1e-4 and trtol 7, and about 31 s on the extracted column,
against the plan's 12 s. The run of `.ci/run` on commit 09ff50b took
9,386 s with those settings, and the submission after it stopped at CI's
7,200 s limit: signoff starts runs in the order of the locked rows, so the
self-test, one core for 79 minutes, began about 4,400 s in. Two changes
followed (`doc/design_failures.rst`, note 14; `doc/simcost.rst`,
Section 4). The rows vref_order and vref_taps read operating points of the
ladder (`benches/vreftap.sp`) instead of 120 transient runs. And every
bench now takes trapezoidal steps at reltol 1e-4 and trtol 14, chosen from
recorded attempts against a reltol 1e-5 reference: the access time reads
1.9 % long, and a whole-macro cycle costs about 16 s in CI (the pattern
bench at typical ran its 64 cycles in 1,053 s of wall time, eight runs on
eight cores). trtol 20 was tried and dropped: it
stopped the pattern bench at typical with a time step too small, and with
xmu 0.4 it misread four bits. The 12 s target is still not met.

The run of `.ci/run` on a clean clone of commit 419223a, with an empty
HOME and eight cores, took 6,482 s and passed (exit 0), against 5,522 s
for commit 1a726c7. The locked differential rows now run at 0 C and 85 C
at every corner, which adds 120 bitline runs; the other rows on the
bitline bench take the same conditions, so the bench runs 264 times
instead of the 360 that the earlier row conditions would need. The spec
stage took 5,541 s with every core busy (44,143 s of runs, the bitline
bench 13,523 s, the pattern bench 9,119 s, the model bench 5,205 s), and
the faults stage 888 s, nearly all of it the model bench at typical on one
core for the reference-cell fault. A whole-macro cycle cost 17.8 s there.
The same run of commit 0695684 took 7,660 s here on a slower day, and the
submission after it stopped at CI's 7,200 s limit on the landing runner
(`doc/design_failures.rst`, note 19). The in-place offset now runs once a
corner, inside the model bench, whose sigma the offset rows read; the
model bench runs its decks side by side on idle cores; and `make test`
runs beside the sign-off. The `.ci/run` of commit 49c21a2 on a clean clone
with an empty HOME then passed in 5,236 s (39,903 s of runs, a spec stage
of 5,024 s and a faults stage of 191 s), with the same verdicts.
The plan's 45-minute budget is out of reach after the recorded attempts of
`doc/simcost.rst`, Section 7, and its 30-minute aim with it. The two
configurations run side by side, each whole-macro bench allows at least
twice its measured run time (`minutes` in `signoff/nerve_split.toml`), and
`.ci/run` prints its wall time at the end.

Every run uses rshunt = 1e12 (1 pA at 1 V on each node) so that the
operating point is found at every corner, and the KLU solver;
`signoff/column.toml` keeps gear at trtol 7 for its one short bench.
