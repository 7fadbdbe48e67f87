# The routed test block

`ling_test_block` places every cell of the library twice, once in an R0 row and once in a flipped (MX) row, each time between two kit cells that abut it, and wires all of them in one chain. OpenROAD-flow-scripts places and routes it on the `ihp-sg13g2` platform. It stands as the `[routed]` design of `signoff/ling.toml` until the adder is routed, and the pin-access measurement counts on it (`doc/pin_access.md`).

## The chain

`flow/chain_block.py` writes the structural netlist from `ling.library.CELLS`, in name order, and from each cell's `inputs`, `outputs` and `legal`. Each ling instance has its own row. Every input pin is driven by its own kit cell (`sg13g2_buf_1` or `sg13g2_inv_1`, alternating), and every output pin drives its own kit cell. The kit cells on the outputs of one instance feed the input drivers of the next, shared round robin over its inputs. The first instance takes its inputs from ports, and outputs that the next instance leaves over, with those of the last, become ports. An input pair named by `legal` as `X ^ X_N` is driven by one kit cell on `X` and an `sg13g2_inv_1` from `X`'s net onto `X_N`.

The driver of the first input abuts the ling instance on its left and the kit cell on its first output abuts it on its right. These three are locked in place before global placement, and the placer puts the rest of the kit cells where it likes. A cell added to the library joins the chain on the next run with no edit here. The writer fails on a cell without inputs or outputs, on a `legal` line that is not a set of `^` pairs of inputs, and on pins that differ from the cell's LEF.

## Instances

| Row | Orientation | Left neighbour | Ling instance | Right neighbour |
|---|---|---|---|---|
| 0 | R0 | `sg13g2_buf_1` | `h_1_r0` (`ling_h_1`) | `sg13g2_inv_1` |
| 1 | MX | `sg13g2_inv_1` | `h_1_mx` (`ling_h_1`) | `sg13g2_buf_1` |
| 2 | R0 | `sg13g2_buf_1` | `mand_1_r0` (`ling_mand_1`) | `sg13g2_inv_1` |
| 3 | MX | `sg13g2_inv_1` | `mand_1_mx` (`ling_mand_1`) | `sg13g2_buf_1` |
| 4 | R0 | `sg13g2_buf_1` | `pg_1_r0` (`ling_pg_1`) | `sg13g2_inv_1` |
| 5 | MX | `sg13g2_inv_1` | `pg_1_mx` (`ling_pg_1`) | `sg13g2_buf_1` |
| 6 | R0 | `sg13g2_buf_1` | `sumsel_1_r0` (`ling_sumsel_1`) | `sg13g2_inv_1` |
| 7 | MX | `sg13g2_inv_1` | `sumsel_1_mx` (`ling_sumsel_1`) | `sg13g2_buf_1` |

With the four cells of release 2 the block has 60 logic instances (8 ling, 25 buffers, 27 inverters), 8 input and 2 output ports.

## Running it

    make block

`make block` needs the drawn GDS in `build/gds/` (from `make cells`) and the fresh LEF and typical Liberty in `build/lef/` and `build/lib/` (from `make views`). It empties `build/block/`, runs the writer, then the flow with `WORK_HOME=build/block`, and last checks the routed DEF against the plan: each planned instance where planned and fixed, and each cell in an R0 and an MX row with a logic kit cell abutting both sides. It then counts the pin access of the routed block into `build/pin_access/` for signoff's bench `pins` (`doc/pin_access.md`). The flow's log is `build/block/flow.log`. `make` builds the block before it runs `signoff`.

| File | Contents |
|---|---|
| `config.mk` | the flow's settings |
| `chain_block.sdc` | a virtual clock of 5 ns, 1 ns input and output delays |
| `make_tracks.tcl` | tracks of 0.48 um in x and 0.42 um in y on Metal1 to Metal5 |
| `dont_touch.tcl` | the `PRE_FLOORPLAN_TCL` hook, which connects the supplies and sets every instance and net dont_touch |
| `place.tcl` | the `POST_FLOORPLAN_TCL` hook, which locks the planned instances |
| `chain_block.py` | the netlist writer and the check of the routed block |
| `pin_access.tcl`, `pin_access.py` | the pin-access measurement on the routed block, and the check that signoff's bench `pins` runs on its result |

The writer also puts `chain_block.v`, `placement.tcl` and `chain_block.mk` (the cell list, die and core) into `build/block/`. The results are in `build/block/results/ihp-sg13g2/ling_test_block/base/`, and signoff reads `6_final.odb` and `6_final.gds` from there.

## Settings

The netlist goes in through `SYNTH_NETLIST_FILES`, so Yosys only copies it. Our LEF and GDS are `ADDITIONAL_LEFS` and `ADDITIONAL_GDS`. Our typical Liberty is `ADDITIONAL_TYP_LIBS`, since on this platform that list feeds the flow's `LIB_FILES`, while `ADDITIONAL_LIBS` is read only by Yosys.

The platform's own track file puts Metal2 at 0.42 um in x, so whether a pin lies on a track would depend on where its cell is placed. Our tracks follow the technology LEF, and the core's corner sits on whole sites and rows from the die's origin, so each pin of a cell is on the same Metal2 track in every placement. Routing uses Metal2 to Metal5, as the platform says. The fill cells are `sg13g2_fill_1` and `sg13g2_fill_2`, without decap.

Nothing may resize, buffer or remove an instance. The hook sets every instance and net dont_touch before the floorplan's timing repair runs. It runs `global_connect` first, because `global_connect` skips an instance that is dont_touch and the supplies would be left open. Timing-driven placement, port buffering, the timing repair after CTS and in global routing, and antenna repair are off. The resizer still runs and reports nothing to do. `NUM_CORES` is `WORKERS` of the project's Makefile, 2 by default and 4 with `make block WORKERS=4`, and the detailed router's seed is 1. The flow stops when `WORKERS` is not set, since it would otherwise take every core of the machine.

The platform's power grid needs a core at least 53.6 um wide and high for its TopMetal straps, so the core is at least 120 sites by 16 rows, and most of it holds fill cells.

## Results

| Run | Time | Result |
|---|---|---|
| `make block` with `ling_pg_1` and `ling_mand_1`, 8 cores | 47 s | 0 routing violations, 0 antenna violations, 911 instances with fill; the check finds all 12 planned instances in place |
| `signoff run signoff/ling.toml --only routed` on that block | 9 s | both cells used as drawn, KLayout DRC clean, LVS 126 devices match |
| `make block` with `ling_h_1` added, in `.ci/run` on a clean clone under `taskset -c 0,1` | 36 s | 0 routing violations, 0 antenna violations, 872 instances with fill; the check finds all 18 planned instances in place |
| `routed` in the same CI run | 35 s | all three cells used as drawn, KLayout DRC clean, LVS 228 devices match |
| `make block` with `ling_sumsel_1` added, in `.ci/run` on a clean clone under `taskset -c 0,1` | 48 s | 0 routing violations, 0 antenna violations, 828 instances with fill; the check finds all 24 planned instances in place |
| `routed` in the same CI run | 37 s | all four cells used as drawn, KLayout DRC clean, LVS 302 devices match |
| `make block` with `ling_h_1`'s `A1` on three tracks, in `.ci/run` on a clean clone under `taskset -c 0,1` | 87 s | 0 routing violations, 0 antenna violations, 828 instances with fill; the check finds all 24 planned instances in place. signoff's bench `pins` counted 3 access points or more on every pin of ours, counting points by x alone. The on-grid count that replaced it finds two or more on 14 of our 26 pins, one on 11 and none on `A1` of `ling_h_1` (`doc/pin_access.md`) |
| `make block` with `ling_pg_1` and `ling_mand_1` routed by the generator, in `.ci/run` on a clean clone of 914a88f under `taskset -c 0,1` | 227 s, with the pin-access count | 0 routing violations, 0 antenna violations, 832 instances with fill; the check finds all 24 planned instances in place. Every pin of `ling_pg_1` and `ling_mand_1` reaches two on-grid points or more, and 8 pins of `ling_h_1` and `ling_sumsel_1` do not (`doc/pin_access.md`) |
| `routed` in the same CI run | 116 s | all four cells used as drawn, KLayout DRC clean, LVS 302 devices match |

Two runs from an empty `build/block/`, with the first two cells, wrote the same database at every step.
