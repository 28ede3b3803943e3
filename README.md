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
           +------->| ns_column: 8 + 1 cells per half,      |
                    | precharge, 64 fF loads, StrongARM     |
                    +------------------+--------------------+
                                       | BLT BLB BLR OUTT OUTB
                    +------------------v--------------------+
                    | ns_colperiph: write driver, BLR       |
                    | driver, polarity, output latch        |---> Q[7:0]
                    +---------------------------------------+
```

## Results

The table lists every row of the specification and the project's own rows,
as measured by `signoff run signoff/nerve_split.toml` (RESULTS_RUN). Every
figure is from the schematic: no block is drawn yet, so the access and
bitline rows, which the specification asks for on the extracted column, run
on the schematic column until it is drawn. Worst case over the corners,
temperatures and samples of each row.

RESULTS_TABLE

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
make pattern     # checkerboard and inverse at typical, prints correct_bits
make test        # unit tests of the measurement code and generated files
```

`make tables` writes the gm/ID and delay tables used for sizing,
`make netlists` rewrites the generated macro netlist and bench stimulus, and
`make signoff` runs the whole sign-off. `.ci/run` does all of this from a
clean clone.

## Simulation cost

SIMULATION_COST
