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
The macro's analog rows are from the run of `.ci/run` on a clean clone of
commit b0908b7 (`signoff run` whole on both configurations), whose circuits
and reference taps are the ones in use: `signoff/nerve_split.toml` gave
SIGNOFF OPEN there, with only unbuilt parts and the cell goals open, and
`signoff/column.toml` gave SIGNOFF PASS. The column slice is drawn, so
every bench that holds it (pattern, disturb, access, bitline, supply,
leakage, model, selftest) simulated its extracted netlist (Magic,
capacitance only), with the decoders, timing, periphery and reference
supply as schematics. The cell, vref, rowdec and hold rows are on the
schematic. The model, self-test, logic, flow and hold rows were built
later and come from the `signoff sim` runs named in the last column. Worst
case over the corners, temperatures and samples of each row.

| Row | Limit | Worst figure | Where | Netlist or run |
|---|---|---|---|---|
| pattern_typical, checkerboard and inverse | at least 256 bits | 256 bits | typ | extracted column |
| pattern, every corner | at least 256 bits | 256 bits | all five corners | extracted column |
| pattern_1v08, typ and fast at 1.08 V | at least 256 bits | 256 bits | typ and fast | extracted column |
| pattern_0v90 (stretch), typ at 0.9 V | at least 256 bits | 256 bits | typ | extracted column |
| unselected_flips | at most 0 cells | 0 | every corner, 0 C and 85 C | extracted column |
| reference_flips | at most 0 cells | 0 | every corner, 0 C and 85 C | extracted column |
| adjacent_reads | at most 0 bits | 0 | every corner, 0 C and 85 C | extracted column |
| access_time, clock to Q at 1.08 V | at most 6 ns | 3.030 ns | slow, 0 C | extracted column |
| bitline_read0, 24 mismatch samples | at least 60 mV | 101.4 mV | fast, sample 8 | extracted column |
| bitline_read1, 24 mismatch samples | at least 60 mV | 125.1 mV | slow, sample 12 | extracted column |
| read_snm, mean minus 3 sigma of 40 | at least 90 mV | 146.7 mV | fs, 85 C, 1.08 V | schematic |
| write_margin, mean minus 3 sigma of 40 | at least 150 mV | 182.2 mV | sf, 0 C, 1.08 V | schematic |
| standby_leakage, per bit | at most 8 nA | 2.64 nA | fast (ff, 1.32 V, 85 C) | extracted column |
| supply_current, 50 MHz read and write | at most 150 uA | 108.6 uA | typ | extracted column |
| vref_settling, every code change | at most 20 ns | 8.56 ns | slow | schematic |
| model_agreement | at most 15 % | 4.18 % | fast | `signoff sim ... model --corner typ,slow,fast,sf,fs` |
| selftest_typical, March C- through d_cosim | at least 1 | 1 (PASS after 165 cycles, 4,254 CPU s) | typ | `signoff sim ... selftest --corner typ` |
| logic_bench, missed cases of 315 | at most 0 | 0 | RTL | `signoff sim ... logic` |
| logic_reset, unknown outputs | at most 0 | 0 | RTL | `signoff sim ... logic` |
| flow_setup, routed controller | at least 0 ns | 12.35 ns | slow Liberty, 5 % derate | `signoff sim ... flow` |
| flow_hold, routed controller | at least 0 ns | 0.087 ns | fast Liberty, 5 % derate | `signoff sim ... flow` |
| flow_violations | at most 0 | 0 | detailed route and antenna | `signoff sim ... flow` |
| model_code_typ (project), chosen margin code | exactly 0 (code 00) | 0 | typ | `signoff sim ... model --corner typ` |
| hold_margin (project), macro input registers | at least 200 ps | 297 ps (we path) | fast, 0 C | `signoff sim ... hold --corner X`, kit cells and schematic |
| wm_reset (project), reset phase alone | at least 150 mV | 183.0 mV | sf, 0 C, 1.08 V | schematic |
| wm_write (project), write phase alone | at least 150 mV | 173.8 mV | sf, 0 C, 1.08 V | schematic |
| precharge_margin (project), word line shut to precharge | at least 100 ps | 116.9 ps | fast, 0 C, sample 16 | extracted column |
| vref_order (project), code order 10, 00, 01, 11 | at least 20 mV a step | 34.5 mV | slow, sample 17 | schematic, operating point (vreftap) |
| vref_taps (project), distance from intended tap | at most 5 mV | 2.67 mV | fast, sample 22 | schematic, operating point (vreftap) |
| vref_droop (project), twenty reads at 50 MHz | at most 20 mV | 14.5 mV | fast | schematic |
| bitline_latched (project), wrong latched reads | at most 0 | 0 | every corner, 24 samples | extracted column |
| rowdec_wrong_lines (project) | at most 0 lines | 0 | every corner | schematic |
| bitline_diff (project, column.toml) | at least 60 mV | 86.8 mV | slow, no mismatch | extracted column |

The asymmetric cell is compared with the iso-area conventional 6T on the
same 40 samples, corner by corner, in stretch rows and goals. It trails the
conventional cell at every corner but the fast one for write margin: read
SNM 146.7 against 151.5 mV at fs, write margin 182.2 against 190.6 mV at
sf, mean less three sigma. Both ratios at 1 proved out of reach within the
width sum after 23 recorded trials (`doc/cell.rst`, Section 5), and the nine
unmet goals stay in `signoff/pending` with their figures. As drawn, the
asymmetric cell is 8.487 um2 and the conventional cell 8.755 um2
(`CELL.area_um2`, bounding boxes from `signoff/column.toml`).

All four planted faults were caught in hand runs on patched copies: the
predecoder that drops A2 fails rowdec_wrong_lines (4 wrong lines at every
corner, also in the b0908b7 CI run), the column layout without one contact
fails lvs, the reference cell with NA at half width moves the model's code
to 01 (model_code_typ), and the March C- element run upward gives 286
missed cases in logic_bench. Rows still missed, and parts not built yet,
are listed with their reasons in `signoff/pending`. The design review and
its coverage are in `doc/design_review.rst`, failures met during design in
`doc/design_failures.rst`, the crossing runs in `doc/corners.rst`, and the
cell, layout, reference supply, sizing tables and simulation cost in
`doc/cell.rst`, `doc/layout.rst`, `doc/vref.rst`, `doc/sizing.rst` and
`doc/simcost.rst`.

## Running

The sign-off tool `signoff` is needed and must be on the PATH; only a last
line of `SIGNOFF PASS` from it is signed off. ngspice with the kit's OSDI
models and XSPICE's d_cosim, Icarus Verilog (iverilog and vvp, built with
libvvp for d_cosim), the IHP SG13G2 kit under `PDK_ROOT`, the stock
OpenROAD flow under `FLOW_HOME`, GNU make and Python 3.11 or newer with the
packages of `requirements.txt` (cocotb among them) are needed as well.

```
make layout      # draws the cells and the column slice into build/gds
make pattern     # checkerboard and inverse at typical, prints correct_bits
make test        # unit tests of the measurement code and generated files
```

`make layout` must run before any sign-off, since the macro benches simulate
the column extracted from build/gds/ns_column.gds. `make netlists` rewrites
the generated macro netlist and bench stimulus, `make tables` writes the
gm/ID and delay tables used for sizing, `make cellsizing` reruns the cell
width trials of `doc/cell.rst`, and `make signoff` runs the macro's
sign-off. `make logic` runs the controller's cocotb bench and reset test,
`make flow` the controller's stock OpenROAD flow, and `make model-params`
regenerates the model's typical table `nerve_split/model_typ.toml` from the
model bench at six supplies. `signoff/column.toml` signs off the drawn
slice and both cells (drc, lvs, pex and a bitline row on the extracted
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

A whole-macro clock cycle at typical cost 23.4 CPU s on the schematic
column before this revision (hand run of eight pattern cycles,
`doc/simcost.rst`). Seventeen recorded attempts at the integration
settings did not bring it to the 12 s target; the lowest, 14.3 s, loosens
the truncation tolerance, and the best candidate that was taken further
(trapezoidal integration, vntol 1e-5) cut the Newton iterations of the
disturb bench by 26 % to 29 % with identical counts, but its pattern runs
and the convergence run at reltol 1e-5 were not finished, so it is not in
use. With the column extracted, the pattern bench at typical took 1,863
Newton iterations a cycle and 2,081 s of wall time for 64 cycles in the
CI run below, where ten simulations shared eight cores, so a cycle costs at
most 32.5 s there.

The run of `.ci/run` on a clean clone of commit 09ff50b, with an empty
HOME and `signoff run` at its default parallelism, took 9,386 s (156
minutes) of wall time, over the plan's 45-minute budget and its 120-minute
limit. The self-test bench is the long pole: one run of the whole March C-
at typical took 4,758 CPU s there, and signoff dispatches runs in the order
of the locked rows, so it started after most other runs. That run ended
SIGNOFF FAIL on one row, bitline_latched, because its reference taps were
one unit lower than those in use (`doc/design_failures.rst`, note 13);
every other row was met, the goals stayed open, and all three faults of
the configuration were caught. The taps were moved back afterwards, and
no whole run of `.ci/run` was made on the final commit. The earlier run on
commit b0908b7, with the taps in use and without the self-test, model,
logic and flow benches, took 5,487 s. Each whole-macro bench allows twice
its measured run time (`minutes` in `signoff/nerve_split.toml`). `.ci/run`
prints its wall time at the end.

Every run uses gear integration at reltol 1e-4, the KLU solver, and
rshunt = 1e12 (1 pA at 1 V on each node) so that the operating point is found
at every corner; `doc/design_failures.rst` records why looser settings were
dropped.
