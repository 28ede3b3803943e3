# nerve-split

nerve-split is a 16-word by 8-bit SRAM macro for the sensor hub of a wearable
medical patch, on IHP SG13G2 with sg13_lv devices. It uses an asymmetric
dual-word-line 6T cell with a two-phase write (reset word line, then write
word line), split-bitline sensing against weak reference rows on a lower
word-line voltage, a margin code that moves that voltage for the production
tester, and (not built yet) a March C- self-test. It runs from one supply of
1.08 V to 1.32 V at 0 C to 85 C and a 50 MHz clock.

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

The table lists every row of the specification and the project's own rows,
as measured by one whole `signoff run signoff/nerve_split.toml`, whose
verdict was SIGNOFF OPEN with only the rows of unbuilt parts open. Every
figure is from the schematic: no block is drawn yet, so the access and
bitline rows, which the specification asks for on the extracted column, run
on the schematic column until it is drawn. Worst case over the corners,
temperatures and samples of each row.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| pattern_typical, checkerboard and inverse | at least 256 bits | 256 bits | typ |
| pattern, every corner | at least 256 bits | 256 bits | all five corners |
| pattern_1v08, typ and fast at 1.08 V | at least 256 bits | 256 bits | typ and fast |
| pattern_0v90 (stretch), typ at 0.9 V | at least 256 bits | 256 bits | typ |
| unselected_flips | at most 0 cells | 0 | every corner, 0 C and 85 C |
| reference_flips | at most 0 cells | 0 | every corner, 0 C and 85 C |
| adjacent_reads | at most 0 bits | 0 | every corner, 0 C and 85 C |
| access_time, clock to Q at 1.08 V | at most 6 ns | 2.785 ns | slow, 0 C |
| bitline_read0, 24 mismatch samples | at least 60 mV | 89.6 mV | fast, sample 19 |
| bitline_read1, 24 mismatch samples | at least 60 mV | 144.4 mV | sf, sample 24 |
| read_snm, mean minus 3 sigma of 40 | at least 90 mV | 115.1 mV | fs, 85 C, 1.08 V |
| write_margin, mean minus 3 sigma of 40 | at least 150 mV | 185.0 mV | sf, 0 C, 1.08 V |
| standby_leakage, per bit | at most 8 nA | 2.85 nA | fast (ff, 1.32 V, 85 C) |
| supply_current, 50 MHz read and write | at most 150 uA | 88.2 uA | typ |
| vref_settling, every code change | at most 20 ns | 10.13 ns | slow |
| model_agreement | at most 15 % | not built | |
| selftest_typical | at least 1 | not built | |
| logic_bench, logic_reset | at most 0 | not built | |
| flow_setup, flow_hold, flow_violations | see limits | not built | |
| wm_reset (project), reset phase alone | at least 150 mV | 183.8 mV | sf, 0 C, 1.08 V |
| wm_write (project), write phase alone | at least 150 mV | 185.0 mV | sf, 0 C, 1.08 V |
| vref_order (project), code order 10, 00, 01, 11 | at least 20 mV a step | 34.9 mV | slow |
| vref_taps (project), distance from intended tap | at most 5 mV | 0.35 mV | slow |
| vref_droop (project), read on VREF | at most 20 mV | 17.6 mV | fast |
| bitline_latched (project), wrong latched reads | at most 0 | 0 | every corner, 24 samples |

Beside the rows, the bitline bench prints the lower sense-amplifier input at
SAE; its lowest value over every corner and sample was 690 mV.

Rows still missed, and parts not built yet, are listed with their reasons in
`signoff/pending`. The design review and its coverage are in
`doc/design_review.rst`, failures met during design in
`doc/design_failures.rst`, and the cell, reference supply and sizing tables
in `doc/cell.rst`, `doc/vref.rst` and `doc/sizing.rst`.

## Running

The sign-off tool `signoff` is needed and must be on the PATH; only a last
line of `SIGNOFF PASS` from it is signed off. ngspice with the kit's OSDI
models, the IHP SG13G2 kit under `PDK_ROOT`, GNU make and Python 3.11 or
newer with the packages of `requirements.txt` are needed as well.

```
make layout      # draws the cells and the column slice into build/gds
make pattern     # checkerboard and inverse at typical, prints correct_bits
make test        # unit tests of the measurement code and generated files
```

`make layout` must run before any sign-off, since the macro benches simulate
the column extracted from build/gds/ns_column.gds. `make netlists` rewrites
the generated macro netlist and bench stimulus, `make tables` writes the
gm/ID and delay tables used for sizing, `make cellsizing` reruns the cell
width trials of `doc/cell.rst`, `make plots-layout` redraws the layout PNGs
under `doc/` (with `$PYTHON_EXE`, which has KLayout's module), and
`make signoff` runs the macro's sign-off. `signoff/column.toml` signs off
the drawn slice and both cells (drc, lvs, pex and a bitline row on the
extracted column). `.ci/run` builds everything and runs both configurations
whole from a clean clone. The crossing runs of `doc/corners.rst` use
`benches/crossings.toml`, which CI does not run.

## Simulation cost

The run that filled the table took 56 minutes of wall time on eight cores
(`signoff run -j 7`). One whole-macro clock cycle at typical costs about 23 CPU
seconds: the pattern bench (64 cycles) took 1,492 CPU seconds in a hand run
of its deck at typical, and 25.5 minutes of wall time inside the whole run.
Each whole-macro bench allows twice its measured run time (`minutes` in
`signoff/nerve_split.toml`). A run of `.ci/run` on a clean clone with an
empty HOME took 2,992 s (50 minutes) of wall time, over the plan's 45-minute
budget; `.ci/run` prints its wall time at the end.

Every run uses gear integration at reltol 1e-4, the KLU solver, and
rshunt = 1e12 (1 pA at 1 V on each node) so that the operating point is found
at every corner; `doc/design_failures.rst` records why looser settings were
dropped.
