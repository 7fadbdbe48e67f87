# Characterisation

`make views` characterises every cell with ngspice (`ling/characterise.py`) and writes the Liberty file of each corner and the Verilog models with their `specify` delays. Each run simulates the netlist that `signoff extract` writes into `build/extracted/`, with the kit's device models and the corners of the specification.

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| `typ_1p20V_25C` | tt | 1.20 V | 25 C | typical |
| `slow_1p08V_125C` | ss | 1.08 V | 125 C | worst |

## Method

One ngspice process runs one cell, corner, related pin and side state, with one thread. It holds all 25 points of the table in its `.control` loop, and each point runs the input edge up and then down, each from the operating point of the state before it. Side inputs are held at their rails, every output carries the point's load, and the input is a straight ramp. Delays are taken at 50% of the swing and transitions from 20% to 80%, as the kit's Liberty and signoff take them. `WORKERS` processes run at a time, each in its own folder under `build/characterise/`.

An output must start within 2% of the rail that the cell's function gives, or the run fails. So a netlist that moves against the function's sense fails. An output that has not come within 2% of its new rail by the end of its window is run again with twice the window, four times at most, and then the run fails.

The largest time step is a tenth of the input ramp, and less at light loads (4 ps plus 0.4 ps per fF), between 4 ps and 50 ps. The test `test_the_step_keeps_delays_near_a_fine_step` holds delays within 1.5 ps and transitions within 2 ps of a 1 ps step, at the four corners of the grid on `ling_pg_1`.

## Table index

The tables are 5 slews by 5 loads, inside the kit's range (0.0186 to 2.5 ns, 0.001 to 0.3 pF). The loads cover what an X1 cell drives in the adder, one to eight inputs of 3 to 13 fF with short wires. The slews cover the edges of such nets.

| Index | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| Input transition (ns) | 0.0186 | 0.06 | 0.15 | 0.4 | 1.0 |
| Output load (pF) | 0.001 | 0.005 | 0.015 | 0.04 | 0.1 |

The last load is each output's `max_capacitance`, and the last slew each input's `max_transition`.

## Arcs and side states

Every arc, its timing sense and its `when` come from the cell's function and its `legal` line (`ling/arcs.py`). An input pair that the `legal` line ties together, `C` and `C_N` of `ling_sumsel_1`, switches together, and its arcs are those of `C`, the pin that the function names. Where an output is unate in an input, the arc has no `when` and carries its slowest side state. Where it is not, every sensitising side state gets an arc of its own, with that state as its `when`. `ling_pg_1` has four such arcs to `P` and `ling_sumsel_1` eighteen to `S`.

A unate arc with several sensitising states (only `ling_h_1` has them, 12 to 48 states an arc) simulates at most three candidates, at the third slew and the third load, and takes the slowest for each edge. The candidates are the states of the largest Elmore delay through the stages that switch. The Elmore delay counts the devices that the side state turns on, the inner nodes that move with the output, and the devices whose gates are still moving at 1.5 times their resistance. That factor was set by the screen below at the typical corner, from 1, 1.5, 2 and 3.

The screen (`tests/test_side_states.py`) simulates every sensitising state of each such arc at that point, at both corners, and fails where no candidate comes within 2 ps or 2% of the slowest state. It runs on each `make test`, and a test there holds the factor to the one of 1, 1.5, 2 and 3 with the fewest misses at the typical corner. The slow corner played no part in the choice.

| Screen of `ling_h_1` | Cases | Pass | Listed miss |
|---|---|---|---|
| typical corner | 16 | 15 | `B1` rising to `H_N` falling: the candidates are 2.7% faster than the state `A0&!B0&A1&!A2&B2&!A3&!B3` |
| slow corner | 16 | 15 | the same arc and state, 4.4% |

signoff's `arcs` check allows 5%, so the listed miss does not fail it. It stands in `signoff/pending` as `sim:side-state-ling_h_1-B1`.

## Energy, leakage and capacitance

`internal_power` holds, for each arc and output edge, the energy that `VDD` delivers from the start of the input edge to the end of its window, less the energy that charges each rising output's load (its load times VDD squared). Where two outputs switch on one input edge, as in `ling_pg_1`, each takes half. The tables come from the same runs as the delays, so a unate arc's energy is that of its slowest side state. `test_internal_energy_by_hand` holds the arithmetic to a hand calculation.

`leakage_power` is given for every legal state of the inputs, with its `when`, as the power that `VDD` delivers at the operating point. `cell_leakage_power` is their mean. The input pins' gate leakage is left to the cells that drive them.

Pin capacitance is the charge that the input's source delivers over the input edge and the output's answer, divided by the swing, at the second slew and the first load. It is taken from the runs of every side state that the pin's arcs use. `rise_capacitance` and `fall_capacitance` are the largest of them, since a driver has to charge the most, and the `_range` attributes give the least and the largest.

## Verilog delays

Each Verilog model has a `specify` block with one path from each input to each output that it drives. The delay of a path is the slowest `cell_rise` and `cell_fall` of its arcs at the typical corner, at the second slew (0.06 ns) and the third load (0.015 pF), about two adder inputs with their wire. `tests/test_specify.py` reads both committed files and holds each delay to that table entry.

## Second source

`test_inverter_figures_match_the_kit` runs the same bench on the kit's `sg13g2_inv_1`, extracted as signoff extracts our cells, at the kit's first slew and its fifth load (0.108 pF), where its rise and fall differ by a fifth. Delays and transitions lie within 10% of the kit's Liberty at both corners, and the input capacitance within 20%.

## Results

The four central cells, from the Liberty of commit d0ffb85. Delay is the slowest arc to each output at the point of the Verilog delays (0.06 ns, 0.015 pF), and energy is the largest `rise_power` plus `fall_power` of an arc to it at that point. Leakage is `cell_leakage_power`, and capacitance the range of the inputs' `capacitance`.

| Cell | Output | Delay typ (ps) | Delay slow (ps) | Energy typ (fJ) | Leakage typ (pW) | Leakage slow (pW) | Inputs typ (fF) |
|---|---|---|---|---|---|---|---|
| `ling_pg_1` | `G_N` | 95.0 | 142.9 | 9.6 | 300 | 1910 | 12.7 to 13.0 |
| | `T_N` | 113.4 | 170.8 | 12.9 | | | |
| | `P` | 153.0 | 230.2 | 12.9 | | | |
| `ling_mand_1` | `Y` | 224.7 | 340.7 | 43.3 | 168 | 1554 | 3.3 to 6.1 |
| `ling_h_1` | `H_N` | 360.8 | 554.5 | 56.9 | 325 | 1787 | 4.5 to 12.2 |
| `ling_sumsel_1` | `S` | 271.7 | 418.1 | 43.5 | 300 | 2014 | 5.3 to 8.7 |

signoff's `arcs` check simulates these tables again at one grid point of each arc and edge, and at the sharpest bend. It passed all 401 of its items at both corners in the CI run of commit d0ffb85. Its leakage items also show the power that the inputs' sources deliver through the gates, which our figures leave out. At the typical corner that is up to twelve times ours on `ling_h_1` (496 pW from all sources in the state with every input high, against our 42 pW from `VDD`).

## Time

The whole characterisation of the four cells at both corners took 14 min 9 s with `WORKERS=2` under `taskset -c 0,1` on this machine, in a run of `python -m ling.generate views --workers 2` on the tree of commit d0ffb85 (27 min 37 s of processor time). It ran 16 screen decks, 82 table decks and 8 leakage decks, and 12 table decks ran again with longer windows at the slow corner. In the CI run of the same commit on a clean clone, under `taskset -c 0,1`, the `views` step took 832 s.

The projection counts table decks, which take nearly all of the time. The four cells need 41 at each corner. By their functions, the seven other X1 cells of the plan need at most 57 (`ling_tg` 16, the two `ling_lac5` cells 10 each, the two `ling_lac3` cells 6 each, `ling_mandf` 5, `ling_sum0` 4) and `ling_drv_4` one. The eleven X2 cells need the same decks as their X1 cells, 98, each about 1.5 times as long with twice the devices. That is about 246 of today's decks, six times the four cells, so about 85 minutes on 2 cores for the 23 cells. This misses the plan's limit of 20 minutes by a factor of four, and the row `measure:characterisation-time` stays in `signoff/pending`.

The time goes into the fine steps that light loads need. An earlier version of this change with a least step of 10 ps took 8 min 11 s for `make views` under the same conditions, but in a comparison with 1 ps steps, by a scratch script that is not kept, its transitions on `ling_pg_1` were off by up to 2.3 ps, beyond signoff's tolerance of 2 ps at light loads. What is left to try: a 4 by 4 grid, as the plan allows, fewer side states where an X2 cell's slowest state can be taken from its X1 cell, and windows cut to the settling of each point.
