# Our cells against the kit

Each central cell is compared after extraction with the kit cells that would do its work in a block built from `sg13g2_stdcell` alone. The comparison is a figure, not a pass mark. It says where a ling cell earns its place in the adder and where the kit would do as well.

## The kit's side

Only `ling_pg_1` has kit cells of the same functions, one for each output. For the other three, Yosys and ABC map the cell's function onto the kit's Liberty at the typical corner, as a synthesis flow would. The mapping may use drive 1 only, since our cells are X1, and no delay, hold or antenna cell. `make extract` writes each mapping into `build/kit/` and extracts every kit cell that it uses with `signoff extract`, as ours are extracted.

| Ours | Kit cells | Why |
|---|---|---|
| `ling_pg_1` | `sg13g2_nand2_1`, `sg13g2_nor2_1`, `sg13g2_xor2_1` | one kit cell for each output, as ABC maps them too |
| `ling_h_1` | `sg13g2_a22oi_1`, two `sg13g2_nor2_1`, `sg13g2_nor3_1`, `sg13g2_a221oi_1` | the kit has no cell of this function, so it takes three stages |
| `ling_mand_1` | `sg13g2_nand2b_1`, `sg13g2_nor4_1` | the kit has no five-input AND with four inverted inputs |
| `ling_sumsel_1` | `sg13g2_inv_1`, `sg13g2_a21oi_1`, `sg13g2_xnor2_1` | the kit has no sum select, and its side takes `C` alone with `C_N` left open |

The kit's side is wired as one subcircuit with our pins and no wiring between its cells, which favours it a little.

## The bench

signoff runs one command bench for each cell, `compare_pg`, `compare_h`, `compare_mand` and `compare_sumsel` (`python -m ling.compare bench`), at both corners of the specification. It hands the bench our cell as it extracts it and the corner's models, and the bench simulates both sides with the characterisation's decks and settings (Characterisation, Method). ngspice's truncation error sets the time steps (`chgtol=1e-17`, `trtol=1`, at most 30 ps), and each edge's window ends at the first time step where every output has settled within 2% of the supply.

| Condition | Value |
|---|---|
| Input edge | straight ramp, 0.06 ns from 20% to 80% |
| Load, fanout | four inputs of `sg13g2_inv_1`, extracted, fed from their own supply |
| Load, capacitor | 20 fF on each output |
| Delay | 50% to 50%, the worst of both edges over the sensitising side states |
| Transition | 20% to 80% of the output, the worst as for delay |
| Energy | from VDD per output transition with the load's charge, up to the settled end and less the leakage over that time, the mean over the arcs, edges and states, at the fanout load |
| Input capacitance | charge from the input's source up to the settled end, the largest over its arcs and states, at the fanout load |
| Leakage | from VDD, the mean over every legal input state |
| Area | from the LEF, against the sum of the kit cells' LEF sizes |

The bench screens every sensitising state of both sides at the typical corner and the fanout load. For each arc and edge the state that was slowest in that screen is the only one that runs at 20 fF, and the only one that runs at the slow corner, at both loads. So the typical corner's figures at the fanout load cover every state, while at the slow corner the energy is the mean and the input capacitance the largest over the slowest states alone. Leakage covers every legal state at both corners. Each figure is ours over the kit's, so a ratio below 1 is ours faster, smaller or more frugal. The ratios are `stretch` rows of the signoff configuration with a goal of at most 1, and they gate nothing. CI prints them in signoff's verdict and prints the tables below from the same runs (`python -m ling.compare report`).

signoff runs the benches of the two corners side by side where it has two cores, so the screen is made once for both. It comes in parts, one for each side and input pin, in `build/compare/screen/CELL/`. A bench goes through the parts, largest first, under a file lock (`fcntl`) for each. It reads a part that is there, makes one that is not, passes over one that the other bench is making, and at the end waits for those. Each part carries a SHA-256 digest of both sides' netlists, the typical corner's model lines and the bench's settings, the characteriser's source among them. The screen is simulated with the typical corner's model lines as the characteriser writes them, not with the header that signoff hands the bench, so that the bench of either corner can make it. A part with another digest is made again. A part that cannot be read whole, or lacks a state, edge or figure, fails the bench with its path.

`signoff run signoff/ling.toml --only spec` on a clean clone of commit f57d345 under `taskset -c 0,1`, with an empty screen store, took 156 s for the `spec` check, which runs these benches with `pg_load` and `pins`. Our aim was 90 s for the four comparisons, against about 6 minutes before, and we miss it. `compare_h` is the longest, since its screen of 240 states of each side with both edges took 109 s of both cores in a `signoff sim` of `compare_h` under `taskset -c 4,5` on a busier machine, and the leakage of its 256 legal states 10 to 20 s for each side and corner. In that `signoff run` both corners made parts of the screen of every cell, for `ling_h_1` 9 parts at the typical corner and 7 at the slow one.

Two tests check the bench against second sources. The kit side's `G_N` edge, the output of `sg13g2_nand2_1`, is held within 25% of the kit's Liberty at its first slew and second load. Our `T_N` fall of `ling_pg_1` at 20 fF, at the index's fastest input edge, is held within a factor of 1.5 of 0.69 RC for a step, with R three quarters of VDD over the saturation current of its NMOS finger and C the load, the extracted wiring and the diffusion. At the bench's own 0.06 ns edge the same hand figure is 1.65 times short in the tests of 346b247, since a step model leaves out the ramp. That case stays in as a listed miss, with its row in `signoff/pending`.

## Results

The tables are written by `python -m ling.compare report` from the benches' results. These come from `signoff run` on the tree of the change that routes `ling_pg_1` and `ling_mand_1` with the generator, on an 8-core machine. CI prints them on every landing. Corners are `typ_1p20V_25C` and `slow_1p08V_125C`.

The generator's routing made `ling_pg_1` two sites narrower, so its area ratio fell from 1.31 to 1.19. Against the CI run of commit f57d345, with the hand-drawn routing, every other ratio of the two cells moved by 0.03 at most, except the capacitances of the `_N` inputs of `ling_mand_1`. Their ratios rose by 0.04 to 0.10. The routed inputs differ from the hand-drawn ones only in their poly and Metal1. In the CI run of commit f57d345, against that of commit 72071fe, which ran every state at both corners with the earlier time steps and fixed windows, 142 of the 148 ratios moved by at most 0.02. The capacitance of `C_N` of `ling_mand_1` at the typical corner went from 2.35 to 2.32. The previous decks with only the new time steps gave 2.346, so most of the move comes from the charge now ending at the settled end, which leaves out about 1% of the charge into our `C_N`. The other five are slow-corner figures that now cover only the slowest states. The capacitance of `B1` of `ling_h_1` went from 2.16 to 2.40, since the state that draws the most charge into the kit's `B1` is not among the slowest. For the same reason on our side, `B2` went from 2.12 to 2.00, and `E` and `T_N` of `ling_sumsel_1` from 1.62 to 1.36 and from 2.85 to 2.15. The energy ratio of `ling_sumsel_1` went from 1.41 to 1.49. The slowest states tend to be those that charge the most inner nodes, so the slow corner's energies are now well above a mean over every state. Ours of `ling_h_1` is 24.6 fJ against 20.4 fJ over every state in a run of the same decks before this change, near the typical corner's 25.5 fJ despite the lower supply. Read the slow corner's energy and capacitance as figures of the slowest states, and the typical corner's as those of the whole cell.

### Outputs

| Cell | Output | Corner | Delay, fanout (ps) | Kit | Ratio | Delay, 20 fF (ps) | Kit | Ratio | Transition, 20 fF (ps) | Kit | Ratio | Energy, fanout (fJ) | Kit | Ratio |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| `ling_h_1` | `H_N` | typ_1p20V_25C | 327 | 300 | 1.09 | 392 | 394 | 0.99 | 331 | 321 | 1.03 | 25.5 | 19.5 | 1.31 |
| `ling_h_1` | `H_N` | slow_1p08V_125C | 496 | 458 | 1.08 | 603 | 612 | 0.99 | 507 | 498 | 1.02 | 24.6 | 18.8 | 1.31 |
| `ling_mand_1` | `Y` | typ_1p20V_25C | 198 | 271 | 0.73 | 252 | 397 | 0.64 | 201 | 392 | 0.51 | 21.2 | 15.8 | 1.34 |
| `ling_mand_1` | `Y` | slow_1p08V_125C | 296 | 409 | 0.72 | 383 | 615 | 0.62 | 312 | 608 | 0.51 | 17.0 | 12.6 | 1.35 |
| `ling_pg_1` | `G_N` | typ_1p20V_25C | 74 | 81 | 0.92 | 110 | 126 | 0.87 | 107 | 123 | 0.87 | 26.2 | 24.3 | 1.08 |
| `ling_pg_1` | `G_N` | slow_1p08V_125C | 106 | 118 | 0.90 | 167 | 195 | 0.86 | 165 | 203 | 0.81 | 20.9 | 19.2 | 1.09 |
| `ling_pg_1` | `T_N` | typ_1p20V_25C | 85 | 100 | 0.86 | 137 | 163 | 0.84 | 149 | 181 | 0.83 | 29.8 | 27.5 | 1.08 |
| `ling_pg_1` | `T_N` | slow_1p08V_125C | 123 | 144 | 0.86 | 208 | 247 | 0.84 | 232 | 281 | 0.82 | 23.7 | 21.9 | 1.08 |
| `ling_pg_1` | `P` | typ_1p20V_25C | 125 | 136 | 0.92 | 180 | 198 | 0.91 | 173 | 189 | 0.92 | 28.0 | 25.9 | 1.08 |
| `ling_pg_1` | `P` | slow_1p08V_125C | 183 | 200 | 0.91 | 272 | 301 | 0.90 | 268 | 293 | 0.91 | 22.3 | 20.5 | 1.08 |
| `ling_sumsel_1` | `S` | typ_1p20V_25C | 239 | 222 | 1.08 | 301 | 260 | 1.16 | 280 | 131 | 2.14 | 24.7 | 18.0 | 1.37 |
| `ling_sumsel_1` | `S` | slow_1p08V_125C | 362 | 340 | 1.07 | 464 | 410 | 1.13 | 437 | 215 | 2.03 | 26.0 | 17.5 | 1.49 |

### Arcs, at the fanout load

| Cell | Arc | Corner | Delay (ps) | Kit | Ratio |
| --- | --- | --- | ---: | ---: | ---: |
| `ling_h_1` | A0 to H_N | typ_1p20V_25C | 308 | 280 | 1.10 |
| `ling_h_1` | A0 to H_N | slow_1p08V_125C | 465 | 426 | 1.09 |
| `ling_h_1` | A1 to H_N | typ_1p20V_25C | 323 | 295 | 1.10 |
| `ling_h_1` | A1 to H_N | slow_1p08V_125C | 489 | 451 | 1.09 |
| `ling_h_1` | A2 to H_N | typ_1p20V_25C | 286 | 231 | 1.24 |
| `ling_h_1` | A2 to H_N | slow_1p08V_125C | 433 | 352 | 1.23 |
| `ling_h_1` | A3 to H_N | typ_1p20V_25C | 194 | 193 | 1.01 |
| `ling_h_1` | A3 to H_N | slow_1p08V_125C | 291 | 287 | 1.01 |
| `ling_h_1` | B0 to H_N | typ_1p20V_25C | 320 | 287 | 1.11 |
| `ling_h_1` | B0 to H_N | slow_1p08V_125C | 483 | 437 | 1.10 |
| `ling_h_1` | B1 to H_N | typ_1p20V_25C | 327 | 300 | 1.09 |
| `ling_h_1` | B1 to H_N | slow_1p08V_125C | 496 | 458 | 1.08 |
| `ling_h_1` | B2 to H_N | typ_1p20V_25C | 276 | 227 | 1.22 |
| `ling_h_1` | B2 to H_N | slow_1p08V_125C | 418 | 344 | 1.22 |
| `ling_h_1` | B3 to H_N | typ_1p20V_25C | 200 | 205 | 0.97 |
| `ling_h_1` | B3 to H_N | slow_1p08V_125C | 299 | 305 | 0.98 |
| `ling_mand_1` | A to Y | typ_1p20V_25C | 198 | 240 | 0.83 |
| `ling_mand_1` | A to Y | slow_1p08V_125C | 296 | 364 | 0.81 |
| `ling_mand_1` | B_N to Y | typ_1p20V_25C | 162 | 206 | 0.78 |
| `ling_mand_1` | B_N to Y | slow_1p08V_125C | 242 | 309 | 0.78 |
| `ling_mand_1` | C_N to Y | typ_1p20V_25C | 150 | 271 | 0.56 |
| `ling_mand_1` | C_N to Y | slow_1p08V_125C | 226 | 409 | 0.55 |
| `ling_mand_1` | D_N to Y | typ_1p20V_25C | 132 | 218 | 0.61 |
| `ling_mand_1` | D_N to Y | slow_1p08V_125C | 199 | 326 | 0.61 |
| `ling_mand_1` | E_N to Y | typ_1p20V_25C | 105 | 221 | 0.48 |
| `ling_mand_1` | E_N to Y | slow_1p08V_125C | 158 | 330 | 0.48 |
| `ling_pg_1` | A to G_N | typ_1p20V_25C | 67 | 78 | 0.86 |
| `ling_pg_1` | A to G_N | slow_1p08V_125C | 93 | 112 | 0.83 |
| `ling_pg_1` | A to P | typ_1p20V_25C | 124 | 134 | 0.92 |
| `ling_pg_1` | A to P | slow_1p08V_125C | 181 | 197 | 0.92 |
| `ling_pg_1` | A to T_N | typ_1p20V_25C | 83 | 100 | 0.84 |
| `ling_pg_1` | A to T_N | slow_1p08V_125C | 116 | 144 | 0.81 |
| `ling_pg_1` | B to G_N | typ_1p20V_25C | 74 | 81 | 0.92 |
| `ling_pg_1` | B to G_N | slow_1p08V_125C | 106 | 118 | 0.90 |
| `ling_pg_1` | B to P | typ_1p20V_25C | 125 | 136 | 0.92 |
| `ling_pg_1` | B to P | slow_1p08V_125C | 183 | 200 | 0.91 |
| `ling_pg_1` | B to T_N | typ_1p20V_25C | 85 | 96 | 0.89 |
| `ling_pg_1` | B to T_N | slow_1p08V_125C | 123 | 137 | 0.90 |
| `ling_sumsel_1` | C to S | typ_1p20V_25C | 215 | 192 | 1.12 |
| `ling_sumsel_1` | C to S | slow_1p08V_125C | 325 | 294 | 1.11 |
| `ling_sumsel_1` | E to S | typ_1p20V_25C | 209 | 120 | 1.74 |
| `ling_sumsel_1` | E to S | slow_1p08V_125C | 315 | 176 | 1.79 |
| `ling_sumsel_1` | G to S | typ_1p20V_25C | 239 | 190 | 1.26 |
| `ling_sumsel_1` | G to S | slow_1p08V_125C | 362 | 290 | 1.25 |
| `ling_sumsel_1` | T_N to S | typ_1p20V_25C | 234 | 222 | 1.06 |
| `ling_sumsel_1` | T_N to S | slow_1p08V_125C | 355 | 340 | 1.05 |

### Input pins, at the fanout load

| Cell | Pin | Corner | Capacitance (fF) | Kit | Ratio |
| --- | --- | --- | ---: | ---: | ---: |
| `ling_h_1` | `A0` | typ_1p20V_25C | 5.6 | 3.6 | 1.56 |
| `ling_h_1` | `A0` | slow_1p08V_125C | 5.3 | 3.4 | 1.54 |
| `ling_h_1` | `B0` | typ_1p20V_25C | 5.5 | 3.2 | 1.71 |
| `ling_h_1` | `B0` | slow_1p08V_125C | 5.3 | 3.1 | 1.68 |
| `ling_h_1` | `A1` | typ_1p20V_25C | 10.6 | 6.7 | 1.58 |
| `ling_h_1` | `A1` | slow_1p08V_125C | 10.1 | 6.5 | 1.56 |
| `ling_h_1` | `B1` | typ_1p20V_25C | 12.3 | 5.7 | 2.16 |
| `ling_h_1` | `B1` | slow_1p08V_125C | 11.5 | 4.8 | 2.40 |
| `ling_h_1` | `A2` | typ_1p20V_25C | 10.4 | 5.9 | 1.76 |
| `ling_h_1` | `A2` | slow_1p08V_125C | 9.8 | 5.7 | 1.74 |
| `ling_h_1` | `B2` | typ_1p20V_25C | 12.2 | 5.8 | 2.11 |
| `ling_h_1` | `B2` | slow_1p08V_125C | 11.2 | 5.6 | 2.00 |
| `ling_h_1` | `A3` | typ_1p20V_25C | 4.8 | 3.1 | 1.52 |
| `ling_h_1` | `A3` | slow_1p08V_125C | 4.6 | 3.0 | 1.52 |
| `ling_h_1` | `B3` | typ_1p20V_25C | 4.5 | 3.2 | 1.38 |
| `ling_h_1` | `B3` | slow_1p08V_125C | 4.3 | 3.1 | 1.38 |
| `ling_mand_1` | `A` | typ_1p20V_25C | 3.2 | 3.1 | 1.03 |
| `ling_mand_1` | `A` | slow_1p08V_125C | 3.1 | 2.9 | 1.04 |
| `ling_mand_1` | `B_N` | typ_1p20V_25C | 6.0 | 3.2 | 1.87 |
| `ling_mand_1` | `B_N` | slow_1p08V_125C | 5.7 | 3.1 | 1.87 |
| `ling_mand_1` | `C_N` | typ_1p20V_25C | 6.1 | 2.5 | 2.42 |
| `ling_mand_1` | `C_N` | slow_1p08V_125C | 5.8 | 2.4 | 2.40 |
| `ling_mand_1` | `D_N` | typ_1p20V_25C | 6.0 | 3.1 | 1.93 |
| `ling_mand_1` | `D_N` | slow_1p08V_125C | 5.8 | 3.0 | 1.92 |
| `ling_mand_1` | `E_N` | typ_1p20V_25C | 6.4 | 3.0 | 2.14 |
| `ling_mand_1` | `E_N` | slow_1p08V_125C | 6.2 | 2.9 | 2.16 |
| `ling_pg_1` | `A` | typ_1p20V_25C | 12.7 | 10.6 | 1.19 |
| `ling_pg_1` | `A` | slow_1p08V_125C | 12.2 | 10.2 | 1.20 |
| `ling_pg_1` | `B` | typ_1p20V_25C | 13.0 | 10.1 | 1.28 |
| `ling_pg_1` | `B` | slow_1p08V_125C | 12.4 | 9.7 | 1.28 |
| `ling_sumsel_1` | `E` | typ_1p20V_25C | 8.1 | 5.0 | 1.62 |
| `ling_sumsel_1` | `E` | slow_1p08V_125C | 6.6 | 4.8 | 1.36 |
| `ling_sumsel_1` | `G` | typ_1p20V_25C | 8.5 | 3.3 | 2.60 |
| `ling_sumsel_1` | `G` | slow_1p08V_125C | 8.1 | 3.1 | 2.59 |
| `ling_sumsel_1` | `T_N` | typ_1p20V_25C | 8.7 | 3.1 | 2.82 |
| `ling_sumsel_1` | `T_N` | slow_1p08V_125C | 6.4 | 3.0 | 2.15 |
| `ling_sumsel_1` | `C` | typ_1p20V_25C | 6.3 | 3.2 | 2.00 |
| `ling_sumsel_1` | `C` | slow_1p08V_125C | 6.1 | 3.0 | 2.00 |
| `ling_sumsel_1` | `C_N` | typ_1p20V_25C | 5.3 |  |  |
| `ling_sumsel_1` | `C_N` | slow_1p08V_125C | 1.9 |  |  |

### Cells

| Cell | Corner | Kit cells | Area (um2) | Kit | Ratio | Leakage (nW) | Kit | Ratio |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: |
| `ling_h_1` | typ_1p20V_25C | `sg13g2_a22oi_1`, `sg13g2_nor2_1`, `sg13g2_nor2_1`, `sg13g2_nor3_1`, `sg13g2_a221oi_1` | 56.2 | 49.0 | 1.15 | 0.325 | 0.376 | 0.86 |
| `ling_h_1` | slow_1p08V_125C | `sg13g2_a22oi_1`, `sg13g2_nor2_1`, `sg13g2_nor2_1`, `sg13g2_nor3_1`, `sg13g2_a221oi_1` | 56.2 | 49.0 | 1.15 | 1.787 | 2.449 | 0.73 |
| `ling_mand_1` | typ_1p20V_25C | `sg13g2_nand2b_1`, `sg13g2_nor4_1` | 36.3 | 20.0 | 1.82 | 0.168 | 0.153 | 1.10 |
| `ling_mand_1` | slow_1p08V_125C | `sg13g2_nand2b_1`, `sg13g2_nor4_1` | 36.3 | 20.0 | 1.82 | 1.554 | 0.881 | 1.76 |
| `ling_pg_1` | typ_1p20V_25C | `sg13g2_nor2_1`, `sg13g2_nand2_1`, `sg13g2_xor2_1` | 34.5 | 29.0 | 1.19 | 0.300 | 0.240 | 1.25 |
| `ling_pg_1` | slow_1p08V_125C | `sg13g2_nor2_1`, `sg13g2_nand2_1`, `sg13g2_xor2_1` | 34.5 | 29.0 | 1.19 | 1.910 | 1.554 | 1.23 |
| `ling_sumsel_1` | typ_1p20V_25C | `sg13g2_inv_1`, `sg13g2_a21oi_1`, `sg13g2_xnor2_1` | 68.9 | 29.0 | 2.38 | 0.300 | 0.278 | 1.08 |
| `ling_sumsel_1` | slow_1p08V_125C | `sg13g2_inv_1`, `sg13g2_a21oi_1`, `sg13g2_xnor2_1` | 68.9 | 29.0 | 2.38 | 2.013 | 1.548 | 1.30 |

## What the ratios mean for the adder

`ling_pg_1` earns its place. It is 8 to 19% faster than the three kit cells on every arc, at both corners and both loads, for 19% more area, 19 to 28% more input capacitance, 8 to 9% more energy and about a quarter more leakage. The cost is the XOR's own first stage, four transistors that keep `P` as fast with 20 fF on `G_N` and `T_N` as with nothing there (the spec row `pg_load`).

`ling_mand_1` is 17 to 52% faster than `sg13g2_nand2b_1` and `sg13g2_nor4_1` on every arc. Every path of the kit's pair has two stages, and the output of `sg13g2_nor4_1` rises through a four-high stack of single fingers, so its transition is twice ours. Our cell pays with 1.8 times the area, up to 2.4 times the capacitance on the `_N` inputs and a third more energy.

`ling_h_1` is no faster than the kit's three stages. At the fanout it is 8 to 9% slower, and `A2` and `B2` lose by 22 to 24%. At 20 fF the two sides are even. One stage saves two gate delays, but its pull-up is five devices high with two fingers a device, sized only to the rule's limit of twice the resistance of `sg13g2_inv_1`, and its inner nodes charge through that stack. The kit's stages are at most three high. On the path from the operands to the lookahead, `ling_h_1` gives no gain at X1, and its inputs load the operand nets with 1.4 to 2.2 times the kit's capacitance at the typical corner.

`ling_sumsel_1` loses on every arc. The carry arc `C` to `S` is 11 to 12% slower than the kit's `sg13g2_a21oi_1` and `sg13g2_xnor2_1` at the fanout and 18 to 20% slower at 20 fF, `E` to `S` 1.6 to 1.8 times, and the output transition is 1.6 to 2.2 times the kit's. The cell's single stage folds the select and the XOR into four-high PMOS and three-high NMOS paths at the sizing rule's limit, so it drives like a gate of half the strength of the kit's XNOR, and it is 2.4 times the area. Its dual-rail carry saves the inverter that a single-rail XOR would need, but the kit's mapping needs none either, and its two small stages beat our one large one at X1.

For the adder this means that the bit cells (`ling_pg_1`) and the carry AND (`ling_mand_1`) are ahead of the kit, while the group generate and the sum select, the two cells that carry Ling's idea, are not yet. The X2 drives that the generator will give (release 4) are where a single stage should pay, since a kit mapping needs a larger cell at every one of its stages.

## Resizing

We resize a cell where it loses to its kit equivalent on an arc and a larger stage pays for its larger inputs in the adder. No resize passed that test, so the four cells stay as they were drawn. These are the trials.

### ling_mand_1

A first probe, against `sg13g2_nor4_1` alone, found the fall of `Y` from `B_N` 1.55 times slower than the kit's. We drew a trial layout in the same 20 sites with two 0.74 um NMOS fingers for each NOR5 input and a two-finger inverter on `A`. The Verilog delays that `make views` wrote on the trial's tree (typical corner, 0.06 ns, 15 fF) show what it did to the two edges.

| Arc | Kept, rise (ps) | Kept, fall (ps) | Trial, rise (ps) | Trial, fall (ps) |
|---|---:|---:|---:|---:|
| `A` to `Y` | 225 | 146 | 222 | 90 |
| `B_N` to `Y` | 188 | 104 | 194 | 65 |
| `C_N` to `Y` | 177 | 100 | 183 | 64 |
| `D_N` to `Y` | 159 | 93 | 165 | 62 |
| `E_N` to `Y` | 132 | 85 | 137 | 58 |

The falls gained a third, but every arc's worst edge is the rise through the five-high PMOS stack, which the wider NMOS drains slowed by 3%. The comparison bench, run by `signoff run` on the trial's tree and by `make comparison` on the kept cell, gave these worst delays at the fanout load.

| Arc | Corner | Kept (ps) | Trial (ps) | Kit (ps) |
|---|---|---:|---:|---:|
| `A` to `Y` | typical | 196 | 193 | 240 |
| `B_N` to `Y` | typical | 159 | 165 | 206 |
| `E_N` to `Y` | typical | 103 | 108 | 221 |
| `A` to `Y` | slow | 292 | 286 | 364 |
| `B_N` to `Y` | slow | 238 | 246 | 309 |
| `E_N` to `Y` | slow | 155 | 161 | 330 |

The trial raised the capacitance of `A` from 3.3 to 6.2 fF and of `B_N` to `E_N` from 5.9 to 7.2 fF, and the leakage by 21 to 36%. `A` carries the late carry `D`, so 2.9 fF more on that net would cost its driver more than the 3 to 6 ps that the `A` arc gained. We kept the cell as it was. The cell already beats its kit equivalent on every arc.

### ling_h_1 and ling_sumsel_1

Both lose, and neither has a free diffusion column, so a resize means more fingers and more sites. Before drawing one, we modelled it on the extracted netlist: `python -m ling.compare scaled CELL STAGE FACTOR` makes every device of one stage that many times as wide, diffusion included, and runs the same bench at the typical corner. The wiring stays as drawn, so this is a lower bound on the cost.

| Cell and stage | Factor | Worst arc, fanout (ps) | Worst arc, 20 fF (ps) | Carry or late input (fF) |
|---|---:|---:|---:|---:|
| `ling_h_1`, `H_N` | 1 | 327 | 392 | `B1` 12.3 |
| `ling_h_1`, `H_N` | 1.5 | 300 | 345 | `B1` 17.3 |
| kit | | 300 | 394 | `B1` 5.6 |
| `ling_sumsel_1`, `S`, arc `C` to `S` | 1 | 215 | 276 | `C` 6.4 |
| `ling_sumsel_1`, `S`, arc `C` to `S` | 1.5 | 186 | 228 | `C` 8.7 |
| `ling_sumsel_1`, `S`, arc `C` to `S` | 2 | 172 | 204 | `C` 11.0 |
| kit, arc `C` to `S` | | 192 | 230 | `C` 3.1 |

Our X1 outputs slow by 4 to 8 ps for each fF between the fanout and the 20 fF load (the outputs table, taking the fanout as 11.5 fF, four times the kit's Liberty figure for `sg13g2_inv_1`). The carry pair of a slice drives three or four `ling_sumsel` cells, so a 1.5 times `S` stage adds at least 7 fF to it, 28 to 55 ps at its driver, against 29 ps gained in the cell. Twice the stage adds 14 fF against 43 ps. A 1.5 times `ling_h_1` adds about 5 fF on each of `A1`, `B1`, `A2` and `B2`, operand nets that also feed `ling_pg_1`, for 27 ps at the fanout. Neither pays at X1. The generator's drive factor (release 4) will give both cells at X2, where the comparison is made again against the kit's X2 mappings (the pending row `compare:cells`).
