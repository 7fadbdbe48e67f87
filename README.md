# ling

Static CMOS standard cells for IHP SG13G2 that carry the Ling adder of "Approaching a Nanosecond: A 32 bit Adder" (Bewick, Song, De Micheli, Flynn, Stanford) from ECL to 1.2 V logic on the kit's `sg13_lv` devices. The cells fit the rows of `sg13g2_stdcell` (3.78 um high, 0.48 um site) and abut the kit's cells in any order and flip. A 32-bit adder block built from them and routed by OpenROAD is the library's reason to exist.

Each cell is described once in Python (`ling/library.py`), with its pins and function, its pull-down and pull-up networks and its diffusion rows. From that description the generator draws the layout with `klayout.db`, writes the schematic, and reads the LEF back from the drawn layout. It places the pins of `ling_pg_1` and `ling_mand_1` on the Metal1 track grid and routes them with a negotiated-congestion router (`ling/router.py`, see `doc/cells.md`). `ling_h_1` and `ling_sumsel_1` still carry their Metal1 routing in the description, until the router takes them over too. Every rule value comes from the PDKMaster technology of `c4m-pdk-ihpsg13g2`. The Liberty and Verilog timing come from ngspice runs on the netlists that `signoff extract` writes, at both corners of the specification, with every arc, sense and side state derived from the cell's function (see `doc/characterisation.md`).

## Cells

| Cell | Function | Devices | Width |
|---|---|---|---|
| `ling_pg_1` | `G_N = !(A&B)`, `T_N = !(A|B)`, `P = A^B` | 18 | 19 sites |
| `ling_mand_1` | `Y = A & !B_N & !C_N & !D_N & !E_N` | 12 | 20 sites |
| `ling_h_1` | `H_N = !(A3&B3 \| A2&B2 \| (A2\|B2)&(A1&B1 \| (A1\|B1)&A0&B0))` | 24 | 31 sites |
| `ling_sumsel_1` | `S = E ^ (G \| !T_N & C)`, with `C_N = !C` | 20 | 38 sites |

The rest of the plan's cells, drives and the adder are listed in `signoff/pending` until they are built.

## Use

The project expects the team's shared folder beside its root, as `../shared`. `signoff lock` compares the locked files there (`../shared/lock/signoff/ling.limits.toml`, the specification's limits) with the project's copies, and `signoff run` makes the same comparison as its `lock` check. Where there is no `../shared`, both say N/A and exit 0, so a clone elsewhere builds and tests but compares nothing. Our copy in `signoff/` is never edited by hand.

On a fresh machine, from the repository's root:

    make
    make test

`make` installs the Python packages into `.venv`, generates every layout and schematic (`make cells`), extracts them with `signoff extract`, writes the LEF, Verilog and Liberty views (`make views`), places and routes the test block with OpenROAD-flow-scripts (`make block`, see `flow/README.md`) and runs `signoff run signoff/ling.toml`. `make test` runs our own tests with pytest, the z3 proofs of the paper's equations and of each cell's Verilog model among them. The tests read the extracted netlists, the characterisation's screen and Liberty and the routed block, so on a fresh clone `make test` builds those first. On a fresh clone of 4302bca, with the default two workers on an 8-core machine, it took 11 minutes, of which the tests took 98 s. A test whose input is missing fails and names the file. `make help` lists the targets. `WORKERS` sets the cores that the characterisation runs and the flow use, 2 by default, and `.ci/run` sets it to the cores it is given (`nproc`).

On two cores a whole `make` takes about 18 minutes, of which the characterisation in `make views` takes 5.5 and `signoff run` 8. These figures come from `.ci/run` on a clean clone of commit f57d345, run under `taskset -c 0,1`, which took 1099 s in all. `doc/ci_time.md` gives every step and its projection to the whole library. The Python packages take about 570 MB in `.venv`, and `build/` held 36 MB after that run.

Every view is written into `build/` first, and signoff checks those fresh files. Its `rebuilt` check compares them with the committed ones in `cells/`, `lef/`, `lib/` and `verilog/`. When a change to the views is meant, `make update-views` copies the fresh views over the committed ones, to be committed with the change.

| What | Where |
|---|---|
| layouts (GDS) and schematics | `build/gds/`, `build/cells/` |
| extracted netlists | `build/extracted/` |
| fresh LEF, Liberty and Verilog | `build/lef/`, `build/lib/`, `build/verilog/` |
| the routed test block | `build/block/results/ihp-sg13g2/ling_test_block/base/` (`6_final.odb`, `6_final.gds`), with the flow's log in `build/block/flow.log` |
| signoff's verdict, figures and items | `build/signoff/ling/report.json`, with each tool's script and log beside it |
| pin access | `build/pin_access/report.md`, with the bench's figures in `build/pin_access/result.txt` |
| pictures | `build/pictures/` |

`make block` counts the on-grid Metal2 access points of every pin on the routed test block once, and signoff's bench `pins` prints that count after it has checked that the count belongs to the block on disk. `make pins` counts again. `make pins-platform` counts them again under the ORFS platform's own track file, at every phase of its pitches against the site and the row. It takes about two hours of one core's time, 23 minutes with `WORKERS=6` on an 8-core machine, and CI leaves it out (see `doc/pin_access.md`).

`make comparison` runs signoff's four `compare` benches, which simulate each central cell beside the kit cells that Yosys and ABC map its function onto, and writes their tables into `build/compare/report.md` (see `doc/comparison.md`). `signoff run` runs the same benches, and CI prints the tables after the verdict. `python -m ling.compare report` (with `.venv/bin/python`) writes the tables again from the results that the last `signoff run` left in `build/compare/`, in under a second, where `make comparison` simulates again.

`make pictures` draws every cell and the routed test block as PNG into `build/pictures/`, with KLayout in the kit's layer colours. The block is cropped to its die and drawn without labels, which overlap at any legible size, and `make doc-pictures` writes the small cell pictures of `doc/cells.md`.

## The verdict

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. While `signoff/pending` holds rows, the expected last line is `SIGNOFF OPEN`. It means that everything that failed stands on the pending list with its reason, and the run exits 0. Each failing item is still printed, with the row's reason after it in brackets (`[open: ...]`). A `fail` line under an `OPEN` check is such an open item. A line that starts with `error` is an item that could not run at all, and it too is open only where a pending row covers it. Rows whose keys start with `ling:` are signoff items. The other keys are our own, for parts of the specification that are not built yet. `SIGNOFF FAIL` means that something failed that no row covers. CI prints the pending list after the verdict.

## What it needs

| Need | Where it comes from |
|---|---|
| `signoff`, the project's sign-off command | the machine (`/usr/local/bin/signoff`); the project does not install or change it |
| IHP SG13G2 with `sg13g2_stdcell` and its ngspice models | `$PDK_ROOT/ihp-sg13g2` on the machine |
| ngspice, KLayout, Magic and Netgen | the machine; signoff runs the last three |
| OpenROAD-flow-scripts with OpenROAD and Yosys | the machine (`$FLOW_HOME`, default `/opt/orfs/flow`) |
| Python 3.11, GNU make, patch | the machine; `.ci/run` installs make and patch with apt where they are missing |
| `klayout`, `c4m-pdk-ihpsg13g2` (with PDKMaster), `z3-solver`, `pytest` | PyPI, pinned in `requirements.txt` |

## Layout

| Path | Contents |
|---|---|
| `ling/` | template, rules, cell descriptions, layout generator, writers and the capacitance bench |
| `cells/` | generated schematics, committed |
| `lef/`, `lib/`, `verilog/` | generated views, committed |
| `signoff/` | `ling.toml`, the locked `ling.limits.toml`, `pending` |
| `benches/` | ngspice decks of our own signoff benches |
| `flow/` | ORFS configuration, the netlist writer of the routed test block and the pin-access measurement |
| `tests/` | pytest tests, `faults/` (deliberate test bugs as patches) |
| `doc/` | design notes, characterisation, the comparison with the kit, pin access, CI time, the flexcell study, the design review table and the cell pictures |

GDS, extracted netlists, simulation output and the fresh views stay in `build/` and are never committed.
