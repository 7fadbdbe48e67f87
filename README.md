# ling

Static CMOS standard cells for IHP SG13G2 that carry the Ling adder of "Approaching a Nanosecond: A 32 bit Adder" (Bewick, Song, De Micheli, Flynn, Stanford) from ECL to 1.2 V logic on the kit's `sg13_lv` devices. The cells fit the rows of `sg13g2_stdcell` (3.78 um high, 0.48 um site) and abut the kit's cells in any order and flip. A 32-bit adder block built from them and routed by OpenROAD is the library's reason to exist.

Each cell is described once in Python (`ling/library.py`): its pins and function, its pull-down and pull-up networks, its diffusion rows and its Metal1 routing. From that description the generator draws the layout with `klayout.db`, writes the schematic, and reads the LEF back from the drawn layout. Every rule value comes from the PDKMaster technology of `c4m-pdk-ihpsg13g2`. Liberty capacitances come from ngspice runs on the netlists that `signoff extract` writes.

## Cells

| Cell | Function | Devices | Width |
|---|---|---|---|
| `ling_pg_1` | `G_N = !(A&B)`, `T_N = !(A|B)`, `P = A^B` | 18 | 21 sites |
| `ling_mand_1` | `Y = A & !B_N & !C_N & !D_N & !E_N` | 12 | 20 sites |
| `ling_h_1` | `H_N = !(A3&B3 \| A2&B2 \| (A2\|B2)&(A1&B1 \| (A1\|B1)&A0&B0))` | 24 | 31 sites |
| `ling_sumsel_1` | `S = E ^ (G \| !T_N & C)`, with `C_N = !C` | 20 | 38 sites |

The rest of the plan's cells, drives and the adder are listed in `signoff/pending` until they are built.

## Use

On a fresh machine, from the repository's root:

    make
    make test

`make` installs the Python packages into `.venv`, generates every layout and schematic (`make cells`), extracts them with `signoff extract`, writes the LEF, Verilog and Liberty views (`make views`), places and routes the test block with OpenROAD-flow-scripts (`make block`, see `flow/README.md`) and runs `signoff run signoff/ling.toml`. `make test` runs our own tests with pytest, the z3 proofs of the paper's equations and of each cell's Verilog model among them.

Every view is written into `build/` first, and signoff checks those fresh files. Its `rebuilt` check compares them with the committed ones in `cells/`, `lef/`, `lib/` and `verilog/`. When a change to the views is meant, `make update-views` copies the fresh views over the committed ones, to be committed with the change.

`make pins` counts the Metal2 access points of every pin on the routed test block, as signoff's bench `pins` does (see `doc/pin_access.md`).

`make pictures` draws every cell and the routed test block as PNG into `build/pictures/`, with KLayout in the kit's layer colours, and `make doc-pictures` writes the small cell pictures of `doc/cells.md`.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, `signoff/pending`, with its reason.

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
| `flow/` | ORFS configuration, the netlist writer of the routed test block and the pin-access measurement |
| `tests/` | pytest tests, `faults/` (deliberate test bugs as patches) |
| `doc/` | design notes, pin access, the flexcell study and the design review table |

GDS, extracted netlists, simulation output and the fresh views stay in `build/` and are never committed.
