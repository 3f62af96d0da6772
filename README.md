# wirereduce

wirereduce is a study of wire-reduction methods on ASAP7 clock nets and local supply rails. Elmore, AWE, PRIMA
and hierarchical PRIMA with IEKS Norton currents each turn a net into a small linear model, and every model is
played back in ngspice against the flat net with transistor drivers and sinks before it is trusted. The clock
nets run from the clock gate `ICGx2_ASAP7_75t_SL` to flops and latches, and they are signed off at `ss_hot`
(SS, 0.63 V, 125 C) and at the kit's slow corner `ss` (100 C). The hierarchical method follows *HiPRIME:
Hierarchical and Passivity Reserved Interconnect Macromodeling Engine for RLKC Power Delivery* (DAC 2002). The
methods, their checks and the bounds they are judged by are described in `doc/methods.md`.

## Two commands

| command | what it runs | time |
|---|---|---|
| `make run` | the main job on the embedded default: the clock bench on the held-out nets at `ss_hot`, then `wirereduce report` on its results | 332 s on 8 cores shared with other runs (commit 3c1e318, 31 runs, a fresh cache) |
| `make check` | the tests: unit tests, the CI characterisation sample, `signoff run signoff/wirereduce.toml` whole, and the pending list | 3183 s on 2 cores (`.ci/run` of a clean clone at commit e0a8881 under `taskset -c 0,1`) |

Each makes its own venv in `build/venv` (Python 3.11 with numpy, scipy, pandas, matplotlib and pytest) on first
use. `make lib` rebuilds the committed Liberty files in `lib/CORNER/CELL.lib`, and it must be run after a
change to `wirereduce/char/`, the characterisation decks or `wirereduce/sim/measure.py`.

## Tools the project needs

| tool | used for |
|---|---|
| ngspice 45 with `libngspice.so` | every simulation, through ctypes |
| `signoff` | `signoff run signoff/wirereduce.toml`, whose last line is the verdict (only `SIGNOFF PASS` is signed off) |
| OpenSTA (`sta`) | Liberty and SPEF reading, Elmore delays as a peer |
| Yosys | mapping a flop and latch pipeline onto the project's Liberty |
| the asap7 kit under `$PDK_ROOT` | cell netlists, device models and OSDI library |
| the flow under `$FLOW_HOME` | the asap7 platform's Liberty headers, LEF sizes and layer RC |

## Commands

| synopsis | what it does |
|---|---|
| `wirereduce char [--cells CELL ...] [--corner C] [--temp T] [--vdd V] [--out DIR] [--jobs N] [--plan]` | characterises cells at a corner and writes `DIR/CORNER/CELL.lib` |
| `wirereduce net --kind htree\|branch\|mesh\|grid --out DIR [--replace] [kind options]` | generates a case: `net.sp`, `net.spef`, `net.json` and `net.v` for a clock net, `net.sp` and `net.json` for a supply grid |
| `wirereduce currents [--corner C] [--cells CELL ...] --out DIR [--jobs N]` | writes each sink cell's supply current through one clock rise and fall as `DIR/CELL.CORNER.pwl` |
| `wirereduce reduce CASE --order Q [--method prima\|hprima] [--blocks N]` | reduces the case's SPEF, checks the model and writes it to `CASE/models/` |
| `wirereduce bench [CASE ...] [--corner C] [--set heldout\|tuning] [--methods M ...] [--order Q\|auto] [--out DIR] [--jobs N] [--signoff]` | runs the transistor clock bench, flat net against each model |
| `wirereduce rail CASE [--pwl DIR] [--corner C] [--order Q] [--blocks BX BY] [--step H] [--tmax T] [--moments M] [--out DIR] [--signoff]` | runs HiPRIME on a grid case against flat ngspice |
| `wirereduce rail CASE --size-load` | prints the grid's own droop per mA at each port |
| `wirereduce rail --check-segments [--out FILE]` | restates the paper's segment values on the ASAP7 layers |
| `wirereduce report [RESULTS ...] [--bench DIR] [--rail DIR] [--out DIR] [--check-pending \| --update-pending]` | writes error tables, histograms and the list of misses from the bench and rail results |
| `wirereduce study` | refused with exit status 2 (see `signoff/pending`) |

Without a case, `bench` runs the nets of `--set` in `tests/cases/split.toml` at the order committed in
`tests/cases/orders.toml`. `--order auto` chooses the orders again by linear playback on the tuning set and
rewrites that file. Under the sign-off (`--signoff`) the corner, the driver netlist and the models header come
from `$SIGNOFF_CORNER`, `$SIGNOFF_NETLIST` and `$SIGNOFF_HEADER`. Each subcommand prints its full options with
`--help`.

The exit status follows the same rules for all subcommands.

| status | meaning |
|---|---|
| 0 | done |
| 1 | a run failed: a cell left out of a corner's Liberty, a model that failed a check, a bench or rail run that could not be judged, or pending rows that differ from the results |
| 2 | an input was refused, with one line `wirereduce: ...` on stderr naming it |
| 130, 143 | SIGINT or SIGTERM stopped the command, and one line says what was finished |

A case folder holds one whole case or none. Every file is written to a temporary name and renamed, and a lock
guards the folder of a clock case while it is written. `net.json` records the sha256 of `net.sp` and `net.spef` (of
`net.sp` alone for a grid), and `bench`, `reduce` and `rail` refuse a case whose files differ from it. `net`
refuses a folder that holds another net's case, or part of one, unless `--replace` is given.
A clock case's `net.sp` defines the net as a subcircuit named after the net (`clk` unless `--name` is given).
ngspice 45 takes the kit's cell netlists' node `CLK` for that subcircuit and stops with "too few nodes", so
rename the subcircuit before instancing it beside the kit's cells, as `wirereduce bench` does.

## Results

| where | what |
|---|---|
| `build/bench/CORNER/results/bench_CORNER.csv` | the clock bench's rows, one per case, model, pin, edge and point, with the error and ratio against the flat run |
| `build/bench/CORNER/CASE/models/` | the models the bench played |
| `build/rail/results/rail_CORNER.csv` | the rail's rows, one per grid port |
| `build/report/` | `report.md` and `histograms.png` |
| `lib/CORNER/CELL.lib` | the committed Liberty, one file per cell and corner |
| `doc/results/` | short committed reports of measured figures, each naming the command that made it |
| `doc/methods.md` | the methods as built, with their checks and bounds |
| `doc/design_review.rst` | the design review findings and the test or run that covers each |
| `signoff/pending` | what is unmet |

A results file opens with `# KEY: VALUE` lines that name its run (the case folders, the corner, the commit,
the command and the sha256 of each case file) and ends with `# rows: N`. `wirereduce report` refuses a file
whose header or row count does not hold, or whose case files have changed since the run.

## Layout

    wirereduce/       the package
      cli.py          command line
      mna.py          MNA pencil in port-node form
      reduce/         Elmore, AWE, PRIMA, passivity, realisation, hierarchical PRIMA, IEKS, Norton currents
      bench.py        transistor clock bench
      playback.py     linear playback
      orders.py       order choice on the tuning set
      rail.py         HiPRIME on a supply grid
      report.py       report and pending list
      currents.py     flop supply currents
      nets/           net generators and case folders
      char/           characterisation and Liberty writer
      sim/            libngspice sessions, worker pool, cache, measurement
      kit/            the asap7 kit interface
      decks/          SPICE deck templates
    sta/              OpenSTA scripts
    tools/            generators of doc/results/*.md
    signoff/          wirereduce.toml, wirereduce.limits.toml (locked), pending
    lib/              committed Liberty
    doc/              methods.md, design_review.rst, results/
    tests/            unit tests, cases/, faults/
    .ci/              run (CI), check (the test command), venv
