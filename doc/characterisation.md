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

A unate arc with several sensitising states (only `ling_h_1` has them, 12 to 48 states an arc) is screened once per cell and corner. Every sensitising state runs both edges at the third slew and the third load, and each edge of the arc takes the slowest state there. The choice is therefore exact at that point and no longer a guess from the networks. The table run of the chosen state has only the window that the edge uses. The characteriser writes the screen into `build/characterise/screen.json`, and `tests/test_side_states.py` reads that file and the fresh Liberty, so the tests simulate nothing. They hold that every sensitising state was screened and that each table carries the slowest screened state at the screen point, within 2 ps or 2%.

At other points another state can be slower. In the Liberty committed before this change, whose states the networks picked, the `B1` to `H_N` fall of `ling_h_1` at the typical corner was 637 ps at 1.0 ns and 0.04 pF. The state that is slowest at the screen point gives 576 ps there. signoff's `arcs` check, which looks for the slowest side state at its own points, passed all its items on the new tables.

## Energy, leakage and capacitance

`internal_power` holds, for each arc and output edge, the energy that `VDD` delivers from the start of the input edge to the window's settled end, less the leakage of the operating point over the same time and less the energy that charges each rising output's load (its load times VDD squared). Where two outputs switch on one input edge, as in `ling_pg_1`, each takes half. The energy thus does not depend on how long a window runs after it has settled. `test_energy_does_not_depend_on_how_long_the_window_runs` holds the internal energy of `ling_h_1` `A0` at the slow corner's heaviest point within 2% between a window cut at settling and one twice as long. The inner nodes of an off NMOS stack creep towards VDD less a threshold for nanoseconds after the edge, on a tail of a few hundred nA, and that charge is left out. The energies are 4 to 6% below those of the earlier fixed windows at the point of the results table. The tables come from the same runs as the delays, so a unate arc's energy is that of its slowest side state. `test_internal_energy_by_hand` and `test_energy_is_the_charge_to_the_settled_end_less_leakage` hold the arithmetic to hand calculations.

`leakage_power` is given for every legal state of the inputs, with its `when`, as the power that `VDD` delivers at the operating point. `cell_leakage_power` is their mean. The input pins' gate leakage is left to the cells that drive them.

Pin capacitance is the charge that the input's source delivers over the input edge and the output's answer, divided by the swing, at the second slew and the first load. It is taken from the windows of every side state that the pin's arcs use, where the pin moves. `rise_capacitance` and `fall_capacitance` are the largest of them, since a driver has to charge the most, and the `_range` attributes give the least and the largest.

## Verilog delays

Each Verilog model has a `specify` block with one path from each input to each output that it drives. The delay of a path is the slowest `cell_rise` and `cell_fall` of its arcs at the typical corner, at the second slew (0.06 ns) and the third load (0.015 pF), about two adder inputs with their wire. `tests/test_specify.py` reads both committed files and holds each delay to that table entry.

## Second source

`test_inverter_figures_match_the_kit` runs the same bench on the kit's `sg13g2_inv_1`, extracted as signoff extracts our cells, at the kit's first slew and its fifth load (0.108 pF), where its rise and fall differ by a fifth. Delays and transitions lie within 10% of the kit's Liberty at both corners, and the input capacitance within 20%.

## Results

The four central cells, from the Liberty committed with this change, which signoff's `rebuilt` check holds to a fresh `make views`. Delay is the slowest arc to each output at the point of the Verilog delays (0.06 ns, 0.015 pF), and energy is the largest `rise_power` plus `fall_power` of an arc to it at that point. Leakage is `cell_leakage_power`, and capacitance the range of the inputs' `capacitance`.

| Cell | Output | Delay typ (ps) | Delay slow (ps) | Energy typ (fJ) | Leakage typ (pW) | Leakage slow (pW) | Inputs typ (fF) |
|---|---|---|---|---|---|---|---|
| `ling_pg_1` | `G_N` | 95.1 | 143.0 | 9.1 | 300 | 1910 | 12.7 to 13.0 |
| | `T_N` | 113.4 | 170.7 | 12.3 | | | |
| | `P` | 153.2 | 230.1 | 12.3 | | | |
| `ling_mand_1` | `Y` | 225.0 | 340.8 | 41.4 | 168 | 1554 | 3.3 to 6.1 |
| `ling_h_1` | `H_N` | 360.9 | 554.5 | 54.2 | 325 | 1787 | 4.4 to 11.9 |
| `ling_sumsel_1` | `S` | 271.8 | 418.2 | 41.8 | 300 | 2013 | 5.2 to 8.7 |

Against the Liberty of commit d0ffb85, 107 of the 3,900 delay and transition entries at the typical corner and 90 at the slow corner moved by more than 2 ps and 2%. Every one of them is in a table of `H_N` falling on `ling_h_1`, for the arcs from `A0`, `A3`, `B1` and `B3`, where the screen of every state chose another side state than the networks had. The largest is the `B1` fall at 1.0 ns and 0.04 pF at the typical corner, 61 ps faster. Outside those tables no entry moved by more than 2.2 ps. The energies at the results point are 4 to 6% lower, since they now end at the settled end.

## Time

We ran `python -m ling.generate views --workers 2` under `taskset -c 0,1` on our 8-core machine, on the tree of commit 6b93022 and on the tree of this change, one after the other with the other cores idle. A window is one input edge of one point or screened state.

| Run | Wall | Processor | Decks | Windows | Processor per window |
|---|---|---|---|---|---|
| Commit 6b93022 | 722 s | 1417 s | 16 screen, 82 table, 8 leakage | 4352 | 0.33 s |
| This change | 324 s | 624 s | 16 screen, 86 table, 8 leakage | 4460 | 0.14 s |

The time per window fell to 0.43 of before, against our aim of a quarter. This change screens all 240 sensitising states of `ling_h_1` at each corner, 960 windows that took 135 s of the processor time, where the earlier runs screened 140 windows of candidates. The screen of the side-state test, which simulated the same states again at both corners on every `make test`, is gone. The tables took 448 s and the leakage decks 34 s, by the times of their decks.

The levers, in the order of the plan, and what each gave where we measured it alone:

| Lever | Measured | Kept |
|---|---|---|
| Steps set by the truncation error, largest step 30 ps | 0.44 to 0.62 of the Newton iterations in the probe that led to this change | yes |
| Only the windows that a table uses | `ling_h_1` tables about half, in the same probe | yes |
| Windows that end at settling | 17 to 36% less processor time on one table deck each of `ling_h_1` (typical), `ling_sumsel_1` (slow) and `ling_pg_1` (typical), against the same decks with the earlier fixed windows of 0.6 ns plus 50 ns per pF after the ramp | yes |
| Operating points straight to gmin stepping | 46 Newton iterations against 147 for one `ling_h_1` operating point, 12 to 15% of a table deck's processor time, leakage deck 22.4 s to 14.6 s | yes |
| Step bounds that grow with the slew and the load, up to 150 ps | 4 to 15% less processor time on one deck of `ling_pg_1` and one of `ling_h_1`, but delays up to 2.3 ps and transitions up to 5.4 ps off a 1 ps step at 25 points | no |
| One ngspice process for each cell and corner | 524 s wall and 843 s processor for the whole run, against 324 s and 624 s. The starts saved are 0.5 s each, but a deck of 900 windows took 112 s against 87 s for the same windows in 18 decks | no |

The plan's library has 23 cells. Counted from the functions in the plan with our arc rules, it needs 185 table decks at each corner against 43 today (93 for the X1 cells and the wire driver, 92 for the X2 cells), and 1,000 screened states against 240 (`ling_tg` 216, the `ling_lac5` cells 19 each and the `ling_lac3` cells 3 each, at each drive). We take an X2 deck to run 1.5 times as long as its X1 deck, for twice the devices. That projects the tables to 448 s times (93 + 1.5 times 92) / 43, about 2,400 s, the screens to 135 s times (500 + 1.5 times 500) / 240, about 700 s, and the leakage to about 200 s, so about 3,300 s of processor time or 28 minutes on 2 cores. The plan's budget for this row is 16 minutes. The CI time notes hold the other rows, and `measure:ci-time` stays in `signoff/pending`.
