# Characterisation

`make views` characterises every cell with ngspice (`ling/characterise.py`) and writes the Liberty file of each corner and the Verilog models with their `specify` delays. Each run simulates the netlist that `signoff extract` writes into `build/extracted/`, with the kit's device models and the corners of the specification.

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| `typ_1p20V_25C` | tt | 1.20 V | 25 C | typical |
| `slow_1p08V_125C` | ss | 1.08 V | 125 C | worst |

## Method

One ngspice process runs one cell, corner, related pin and side state, with one thread. It holds all 25 points of the table in its `.control` loop. Each point runs the input edge up and then down, or only the one that a table uses, and each edge is a transient of its own from the operating point of the state before it. Side inputs are held at their rails, every output carries the point's load, and the input is a straight ramp. Delays are taken at 50% of the swing and transitions from 20% to 80%, as the kit's Liberty and signoff take them. `WORKERS` processes run at a time, each in its own folder under `build/characterise/`.

A window ends at the first time step where the input ramp is over and every output lies within 2% of the rail that the function gives, by an ngspice breakpoint (`stop when`). Its length is only a bound. An output that has not settled by then is run again with twice the bound, four times at most, and then the run fails. An output must also start within 2% of its rail, so a netlist that moves against the function's sense fails.

The time steps are set by ngspice's truncation error, with `chgtol=1e-17` and `trtol=1` and a largest step of 30 ps. With ngspice's default `chgtol` the charge of a 1 fF node never reached the error control, and every step sat at the bound. The operating points go straight to gmin stepping (`noopiter`), since the direct Newton iteration of our deep stacks spent its 100 iterations and failed every time. That left the operating points as they were and saved 12 to 15% of a `ling_h_1` deck's processor time. The test `test_the_step_keeps_delays_near_a_fine_step` runs the four corners of the grid again with a 1 ps largest step and the same tolerances, on `ling_pg_1` at the typical corner and on `ling_h_1` at the slow corner, and holds delays within 1.5 ps and transitions within 2 ps.

The windows are not run back to back on purpose. `test_an_edge_right_after_a_cut_window_would_be_fast` runs the `A0` to `H_N` rise of `ling_h_1` at the typical corner, at 0.0186 ns and 1 fF, from its operating point and again right after the rising window's settled end. The second comes out more than 5% faster, since the inner nodes of the five-high PMOS ladder are still moving. Our tables take the settled state, which is the slower and so the safe side.

## Table index

The tables are 5 slews by 5 loads, inside the kit's range (0.0186 to 2.5 ns, 0.001 to 0.3 pF). The loads cover what an X1 cell drives in the adder, one to eight inputs of 3 to 13 fF with short wires. The slews cover the edges of such nets.

| Index | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| Input transition (ns) | 0.0186 | 0.06 | 0.15 | 0.4 | 1.0 |
| Output load (pF) | 0.001 | 0.005 | 0.015 | 0.04 | 0.1 |

The last load is each output's `max_capacitance`, and the last slew each input's `max_transition`.

## Arcs and side states

Every arc, its timing sense and its `when` come from the cell's function and its `legal` line (`ling/arcs.py`). An input pair that the `legal` line ties together, `C` and `C_N` of `ling_sumsel_1`, switches together, and its arcs are those of `C`, the pin that the function names. Where an output is unate in an input, the arc has no `when` and carries its slowest side state. Where it is not, every sensitising side state gets an arc of its own, with that state as its `when`. `ling_pg_1` has four such arcs to `P` and `ling_sumsel_1` eighteen to `S`.

A unate arc with several sensitising states (only `ling_h_1` has them, 12 to 48 states an arc) is screened once per cell and corner. Every sensitising state runs both edges at three points of the grid, the middle (0.15 ns, 0.015 pF) and the slowest input edge (1.0 ns) at the lightest and the heaviest load. A slow edge turns on a transistor deep in a stack late, so the slowest state at 1.0 ns is often another than in the middle. For each edge of the arc, the slowest state at each screen point becomes a candidate, unless an earlier candidate lies within 0.5 ps of it there. Each candidate runs a whole table with only the window that the edge uses, and every entry takes the delay of the candidate that is slowest at that point, with that candidate's transition and energy. The candidates come from the screen of the netlist being characterised, so they follow the layout when it changes.

In the run of commit b586b63 (Time), seven arcs and edges of `ling_h_1` take two candidates at the typical corner and six at the slow corner. The others take one. The `B1` fall at the typical corner takes `A0&!B0&A1&!A2&B2&!A3&!B3` in the middle of the grid and `A0&B0&!A1&!A2&B2&!A3&!B3` at the slow edges, where `B1` is second from the top of a four-high stack and not at the foot of a three-high one. At (1.0 ns, 0.04 pF) the second gives 637 ps and the first 576 ps.

The choice is exact at the screen points, up to the 0.5 ps of a tie. Between them an entry is the slowest of the candidates, and a state that is slowest at no screen point could be slower there. Where states tie in delay their transitions can differ widely, and the entry carries the transition of the candidate that it takes. The characteriser writes the screen into `build/characterise/screen.json`. `tests/test_side_states.py` reads that file and the fresh Liberty and holds every table at every screen point to the slowest screened state, within 2 ps or 2%. `tests/test_slow_edges.py` simulates all 24 sensitising states of the `B1` fall at (1.0 ns, 0.001 pF) and (1.0 ns, 0.04 pF) at the typical corner and at (1.0 ns, 0.001 pF) at the slow corner. It holds the Liberty's delay within 5% or 2 ps of the slowest state, and its transition within 5% or 2 ps of that of a state whose delay lies within 5% or 2 ps of the slowest, which is the rule of signoff's `arcs` check. Of the points between the screen points, only (1.0 ns, 0.04 pF) of the `B1` fall has every state simulated by a test.

## Energy, leakage and capacitance

`internal_power` holds, for each arc and output edge, the energy that `VDD` delivers from the start of the input edge to the window's settled end, less the leakage of the operating point over the same time and less the energy that charges each rising output's load (its load times VDD squared). Where two outputs switch on one input edge, as in `ling_pg_1`, each takes half. The energy thus does not depend on how long a window runs after it has settled. `test_energy_does_not_depend_on_how_long_the_window_runs` holds the internal energy of `ling_h_1` `A0` at the slow corner's heaviest point within 2% between a window cut at settling and one twice as long. The inner nodes of an off NMOS stack creep towards VDD less a threshold for nanoseconds after the edge, on a tail of a few hundred nA, and that charge is left out. The energies are 4 to 6% below those of the earlier fixed windows at the point of the results table. The tables come from the same runs as the delays, so a unate arc's energy is that of its slowest side state. `test_internal_energy_by_hand` and `test_energy_is_the_charge_to_the_settled_end_less_leakage` hold the arithmetic to hand calculations.

`leakage_power` is given for every legal state of the inputs, with its `when`, as the power that `VDD` delivers at the operating point. `cell_leakage_power` is their mean. The gate leakage that the inputs draw from their drivers is not included, and a driving cell's Liberty does not carry it either.

Pin capacitance is the charge that the input's source delivers over the input edge and the output's answer, divided by the swing, at the second slew and the first load. It is taken from every window that gives an entry of the pin's arc tables, where the pin moves, so a candidate that is slowest at no point adds nothing. `rise_capacitance` and `fall_capacitance` are the largest of them, since a driver has to charge the most, and the `_range` attributes give the least and the largest.

## Verilog delays

Each Verilog model has a `specify` block with one path from each input to each output that it drives. The delay of a path is the slowest `cell_rise` and `cell_fall` of its arcs at the typical corner, at the second slew (0.06 ns) and the third load (0.015 pF), about two adder inputs with their wire. `tests/test_specify.py` reads both committed files and holds each delay to that table entry.

## Second source

`test_inverter_figures_match_the_kit` runs the same bench on the kit's `sg13g2_inv_1`, extracted as signoff extracts our cells, at the kit's first slew and its fifth load (0.108 pF), where its rise and fall differ by a fifth. Delays and transitions lie within 10% of the kit's Liberty at both corners, and the input capacitance within 20%.

## Results

The four central cells, from the committed Liberty, which signoff's `rebuilt` check holds to a fresh `make views`. Delay is the slowest arc to each output at the point of the Verilog delays (0.06 ns, 0.015 pF), and energy is the largest `rise_power` plus `fall_power` of an arc to it at that point. Leakage is `cell_leakage_power`, and capacitance the range of the inputs' `capacitance`.

| Cell | Output | Delay typ (ps) | Delay slow (ps) | Energy typ (fJ) | Leakage typ (pW) | Leakage slow (pW) | Inputs typ (fF) |
|---|---|---|---|---|---|---|---|
| `ling_pg_1` | `G_N` | 93.7 | 140.6 | 9.1 | 300 | 1910 | 12.6 to 12.8 |
| | `T_N` | 113.7 | 170.7 | 12.8 | | | |
| | `P` | 155.1 | 232.9 | 12.8 | | | |
| `ling_mand_1` | `Y` | 227.3 | 344.3 | 42.3 | 168 | 1554 | 3.2 to 6.4 |
| `ling_h_1` | `H_N` | 360.9 | 554.5 | 54.2 | 325 | 1787 | 4.4 to 11.9 |
| `ling_sumsel_1` | `S` | 271.8 | 418.2 | 41.8 | 300 | 2013 | 5.2 to 8.7 |

## Time

We ran `python -m ling.generate views --workers 2` under `taskset -c 0,1` on our 8-core machine with the other cores idle. The trees of commits 6b93022 and f57d345 ran one after the other, and on a later day the trees of commits 3aff51c and b586b63 did the same. We compare runs of one day only, since the later day's run of 3aff51c took 1.26 times the processor time of f57d345 for as many decks and windows. A window is one input edge of one point or screened state, and the time of each kind of deck is the sum of its decks' times.

| Run | Wall | Processor | Decks | Windows | Processor per window |
|---|---|---|---|---|---|
| Commit 6b93022 | 722 s | 1417 s | 16 screen, 82 table, 8 leakage | 4352 | 0.33 s |
| Commit f57d345, same day | 324 s | 624 s | 16 screen, 86 table, 8 leakage | 4460 | 0.14 s |
| Commit 3aff51c, later day | 398 s | 785 s | 16 screen, 86 table, 8 leakage | 4460 | 0.18 s |
| Commit b586b63, same day as 3aff51c | 657 s | 1293 s | 48 screen, 99 table, 8 leakage | 6705 | 0.19 s |

The levers of f57d345 brought the time per window to 0.43 of before, against our aim of a quarter. The screen at three points of b586b63 takes 1.65 times the processor time of 3aff51c. Its screens took 550 s against 187 s, for 2,880 windows against 960, and the 13 table decks of second candidates took the tables from 548 s to 684 s. The leakage decks took 35 s.

The levers, in the order of the plan, and what each gave where we measured it alone:

| Lever | Measured | Kept |
|---|---|---|
| Steps set by the truncation error, largest step 30 ps | 0.44 to 0.62 of the Newton iterations in the probe that led to commit f57d345 | yes |
| Only the windows that a table uses | `ling_h_1` tables about half, in the same probe | yes |
| Windows that end at settling | 17 to 36% less processor time on one table deck each of `ling_h_1` (typical), `ling_sumsel_1` (slow) and `ling_pg_1` (typical), against the same decks with the earlier fixed windows of 0.6 ns plus 50 ns per pF after the ramp | yes |
| Operating points straight to gmin stepping | 46 Newton iterations against 147 for one `ling_h_1` operating point, 12 to 15% of a table deck's processor time, leakage deck 22.4 s to 14.6 s | yes |
| Step bounds that grow with the slew and the load, up to 150 ps | 4 to 15% less processor time on one deck of `ling_pg_1` and one of `ling_h_1`, but delays up to 2.3 ps and transitions up to 5.4 ps off a 1 ps step at 25 points | no |
| One ngspice process for each cell and corner | 524 s wall and 843 s processor for the whole run, against 324 s and 624 s for f57d345. The starts saved are 0.5 s each, but a deck of 900 windows took 112 s against 87 s for the same windows in 18 decks | no |

The plan's library has 23 cells. Counted from the functions in the plan with our arc rules, it needs 185 table decks at each corner against 43 today with one state for each arc and edge (93 for the X1 cells and the wire driver, 92 for the X2 cells), and 1,000 screened states against 240 (`ling_tg` 216, the `ling_lac5` cells 19 each and the `ling_lac3` cells 3 each, at each drive). We take an X2 deck to run 1.5 times as long as its X1 deck, for twice the devices, and the second candidates to add to the library's tables the share that they add to today's, 49.5 decks a corner against 43. From the run of b586b63 that projects the tables to 684 s times (93 + 1.5 times 92) / 49.5, about 3,200 s, the screens to 550 s times (500 + 1.5 times 500) / 240, about 2,900 s, and the leakage to about 250 s, so about 6,300 s of processor time or 53 minutes on 2 cores. The same projection from the run of 3aff51c gives 35 minutes. The plan's budget for this row is 16 minutes, so `measure:ci-time` stays in `signoff/pending`. The CI time notes hold the other rows.
