# Pin access

The specification asks that every signal pin reach at least two on-grid Metal2 access points, measured and not assumed (architecture, Pin access). We count them on the routed test block, where each ling cell stands once in an R0 row and once in an MX row between an `sg13g2_buf_1` and an `sg13g2_inv_1`, and we count the two kit cells beside ours in the same way.

## How we count

`flow/pin_access.py` runs the detailed router's own analysis, `pin_access`, on the block's final database, with the flow's routing layers (Metal2 to Metal5). A point counts when its via goes up to Metal2, its x lies on a Metal2 track and its y on a Metal1 track. This is what OpenROAD calls on-grid in both directions. The tracks are read from the block's database, as the flow made them (`flow/make_tracks.tcl`, 0.48 um in x and 0.42 um in y), and the measurement fails if the Metal2 or the Metal1 grid is missing. Points at the same place count once.

For each pin and orientation the count gives four figures.

| Figure | Meaning |
|---|---|
| On-grid points | the specification's count |
| On-grid, default run | the same with `pin_access`'s default, which stops at about three points per pin |
| x on a Metal2 track | points whose x lies on a track, at any y, which is what this page counted before the on-grid rule |
| Metal2 tracks | distinct Metal2 tracks that the on-grid points reach, our goal being two |

`pin_access` runs with `-min_access_points 100`, above the largest set of any pin in the block, so that it goes through every kind of point. The measurement fails if a pin reaches 100 points, since the set could then be cut short. OpenROAD keeps each orientation's points apart in its database but gives no Tcl or Python call for that grouping, so the script runs each orientation alone, with the instances of the other orientation dropped from the database in memory. Each row of the block holds one orientation, so each instance kept still has its row neighbours.

## The result and the bench

`make block` makes the count once, after it has checked the routed block, with `python -m flow.pin_access measure`. It writes the figures of every pin of ours and of the kit cells beside them into `build/pin_access/result.txt`, keyed by the SHA-256 digest of `6_final.odb`, and the full table into `build/pin_access/report.md`.

| Record | Fields |
|---|---|
| `digest` | the SHA-256 digest of the database counted, in hex |
| `pin` | `library` or `kit`, cell, orientation, pin, on-grid points, x on a Metal2 track, Metal2 tracks, on-grid in the default run |
| `end` | the number of `pin` records |

signoff's bench `pins` of `signoff/ling.toml` runs `python -m flow.pin_access check`, which starts no OpenROAD. It reads the result, checks that its digest is that of the routed database now on disk, checks the pins against the ports of the netlist that signoff hands it, and prints every pin's figures and the pins below two, which CI prints too. The locked spec row `pin_access` holds the least on-grid count over all our pins and both orientations to at least two, and the stretch row `pin_access_goal` holds the least number of Metal2 tracks to two. A missing result, a line it cannot read, a missing record or a digest of another database fails the bench. `make pins` counts again and prints the bench's figures.

The bench used to run the count itself. signoff ran it once for each corner although the bench declares `no_corners`, at both corners in one `signoff run` of commit 6b93022, for 169 s and 263 s. In a `signoff sim` of the bench on the tree of this change the two corners' command logs started 2 ms apart, so signoff runs them at the same time. The bench now only reads, so two runs of it at once are safe.

## Results

From `make block` on the tree of the change that routes `ling_pg_1` and `ling_mand_1` with the generator, on this machine (OpenROAD 26Q2). The bench `pins` in `.ci/run` on a clean clone of commit 914a88f, with the block routed there, counted on a database with the same SHA-256 digest and wrote the same table. Both orientations gave the same figures for every pin.

| Cell | Pin | On-grid points | On-grid, default run | x on a Metal2 track | Metal2 tracks |
|---|---|---|---|---|---|
| `ling_pg_1` | A, B | 2 | 2 | 6 | 2 |
| `ling_pg_1` | G_N | 3 | 3 | 10 | 2 |
| `ling_pg_1` | P | 9 | 9 | 21 | 5 |
| `ling_pg_1` | T_N | 4 | 4 | 13 | 4 |
| `ling_mand_1` | A, B_N, D_N | 2 | 2 | 6 | 2 |
| `ling_mand_1` | C_N | 2 | 2 | 9 | 2 |
| `ling_mand_1` | E_N | 3 | 3 | 7 | 3 |
| `ling_mand_1` | Y | 16 | 16 | 24 | 12 |
| `ling_h_1` | A0, A3, B0 | 1 | 1 | 5 | 1 |
| `ling_h_1` | A1 | 0 | 0 | 3 | 0 |
| `ling_h_1` | A2 | 1 | 1 | 6 | 1 |
| `ling_h_1` | B1, B3 | 2 | 2 | 6 | 1 |
| `ling_h_1` | B2 | 2 | 2 | 5 | 1 |
| `ling_h_1` | H_N | 3 | 3 | 7 | 1 |
| `ling_sumsel_1` | C, E, G | 1 | 1 | 5 | 1 |
| `ling_sumsel_1` | C_N | 2 | 2 | 5 | 1 |
| `ling_sumsel_1` | S | 3 | 3 | 8 | 1 |
| `ling_sumsel_1` | T_N | 3 | 3 | 9 | 1 |
| `sg13g2_buf_1` | A | 1 | 1 | 6 | 1 |
| `sg13g2_buf_1` | X | 3 | 3 | 15 | 1 |
| `sg13g2_inv_1` | A | 1 | 1 | 6 | 1 |
| `sg13g2_inv_1` | Y | 6 | 6 | 15 | 1 |

Eighteen of our 26 pins reach two on-grid points or more, and eight do not. `A1` of `ling_h_1` reaches none, and the spec row fails on it. The eight stand on the pending row `ling:spec:pin_access` until the generator routes `ling_h_1` and `ling_sumsel_1`. Every pin of `ling_pg_1` and `ling_mand_1` reaches two Metal2 tracks or more, the goal, since the generator places each of their pins as a bar across two sites. The pins of the two hand-drawn cells reach one Metal2 track each. The kit's inputs reach one on-grid point. The outputs of the routed cells reach more points than their pin bars hold, since the pin covers all of the net's Metal1, and OpenROAD also takes points on its wires 0.16 um wide, with the Via1 pad over the wire's sides.

Before this count, pins were counted by x alone, and every pin of ours reached three points or more. On a 0.56 um input bar those five points were one on-grid point, one at a half track, two with the via pad flush with either end of the bar and one at the bar's centre. A pin reaches two on-grid points when its bar holds a whole Via1 pad (0.29 um along the bar) on two Metal1 tracks 0.42 um apart, so a bar of 0.71 um at least. We lengthened ten pins that way where the hand-drawn routing of the cells left room. The notes of `ling_h_1` and `ling_sumsel_1` say which of theirs and what blocks the others, and the generator has placed the pins of `ling_pg_1` and `ling_mand_1` since. OpenROAD also takes a pad that overhangs the end of a bar where the overhang meets no other shape, which gave the hand-drawn `A` of `ling_pg_1` its third point.

## Under the platform's track file

The ORFS platform's own track file puts Metal2 tracks 0.42 um apart in x and Metal1 tracks 0.48 um apart in y, while the site is 0.48 um wide and the row 3.78 um high. Under it, whether a pin lies on a track depends on where its cell is placed. Seven sites make eight Metal2 pitches, so a cell meets the Metal2 tracks at seven phases in x. Eight rows make 63 Metal1 pitches, so it meets the Metal1 tracks at eight phases in y. `make pins-platform` counts every cell of ours again at all 56 phases, in both orientations. For each cell and orientation it keeps the cell and its two kit neighbours in the database, replaces the block's tracks by the platform's file, and moves the three instances by whole sites and rows before each run. It fails unless each cell met the tracks at all 56 phases and the tracks of every run are those of the file.

From a run of `make pins-platform WORKERS=5` on the tree of the change that routes `ling_pg_1` and `ling_mand_1` with the generator, on the block of the table above. It took 66 minutes on this machine and 309 minutes of processor time, with the views and the block built again first. An earlier run (WORKERS=6), with the hand-drawn cells, took 23 minutes and 122 minutes of processor time, and we did not time the count of the routed cells' pins alone. Both orientations gave the same figures for every pin. The kit cells were counted beside each of our four cells, so at 224 placements each.

| Cell | Pin | Worst | Best | Placements with two or more | Block's tracks |
|---|---|---|---|---|---|
| `ling_pg_1` | A | 0 | 2 | 4 of 56 | 2 |
| `ling_pg_1` | B | 0 | 2 | 14 of 56 | 2 |
| `ling_pg_1` | G_N | 0 | 4 | 24 of 56 | 3 |
| `ling_pg_1` | P | 0 | 6 | 35 of 56 | 9 |
| `ling_pg_1` | T_N | 0 | 4 | 31 of 56 | 4 |
| `ling_mand_1` | A | 0 | 2 | 7 of 56 | 2 |
| `ling_mand_1` | B_N, C_N | 0 | 2 | 9 of 56 | 2 |
| `ling_mand_1` | D_N | 0 | 2 | 10 of 56 | 2 |
| `ling_mand_1` | E_N | 0 | 3 | 12 of 56 | 3 |
| `ling_mand_1` | Y | 0 | 14 | 49 of 56 | 16 |
| `ling_h_1` | A0, A2, A3, B0 | 0 | 1 | 0 of 56 | 1 |
| `ling_h_1` | A1 | 0 | 1 | 0 of 56 | 0 |
| `ling_h_1` | B1 | 0 | 2 | 7 of 56 | 2 |
| `ling_h_1` | B2 | 0 | 2 | 8 of 56 | 2 |
| `ling_h_1` | B3 | 0 | 2 | 10 of 56 | 2 |
| `ling_h_1` | H_N | 0 | 2 | 13 of 56 | 3 |
| `ling_sumsel_1` | C, E, G | 0 | 1 | 0 of 56 | 1 |
| `ling_sumsel_1` | C_N | 0 | 2 | 6 of 56 | 2 |
| `ling_sumsel_1` | S | 0 | 3 | 12 of 56 | 3 |
| `ling_sumsel_1` | T_N | 0 | 4 | 21 of 56 | 3 |
| `sg13g2_buf_1` | A | 0 | 1 | 0 of 224 | 1 |
| `sg13g2_buf_1` | X | 0 | 6 | 152 of 224 | 3 |
| `sg13g2_inv_1` | A | 0 | 1 | 0 of 224 | 1 |
| `sg13g2_inv_1` | Y | 0 | 6 | 128 of 224 | 6 |

Under the platform's file every pin, ours and the kit's, reaches no on-grid point at all in some placements, since a vertical pin bar lies on a 0.42 um Metal2 track in one x phase of seven at best. The pins that hold a pad on one 0.42 um Metal1 track never reach two points, the kit's inputs among them. The hand-drawn pins of `ling_h_1` and `ling_sumsel_1` that span two tracks or more reach two in 6 to 21 placements of 56. The routed pins of `ling_pg_1` and `ling_mand_1`, bars across two sites, reach two in 4 to 14 placements for the inputs and 24 to 49 for the outputs, which cover all of their nets' Metal1. A bar across two sites lies at one height, so it meets a Metal1 track of the file's 0.48 um pitch only in some row phases, and it holds pads on two of the file's 0.42 um Metal2 tracks only in some x phases. The hand-drawn `A` of `ling_pg_1`, an upright bar over three Metal1 tracks, reached two in 16 placements. The kit's outputs, with their wider Metal1, reach two in 57 to 68% of their placements, and the outputs of the two routed cells in 43 to 88%. A user who routes our cells with the platform's file as installed gets what the worst column says, and our flow's tracks (`flow/make_tracks.tcl`) avoid that. OpenROAD-flow-scripts has since changed the platform's file to 0.48 um in x and 0.42 um in y, the tracks we use (architecture, Pin access).

`make pins-platform` starts OpenROAD 56 times, once for each cell, orientation and x phase, and each session runs `pin_access` at the eight row phases, so CI leaves it out. Its own logic, the phases and the worst and best in either order, is held by `tests/test_pin_access.py`.

## The second count

For `ling_mand_1` a test counts the same points again by geometry, from the cell's LEF. It places a Via1 on a Metal2 track with its Metal1 pad inside the pin's rectangles, long side either way, and its Metal2 landing at the Metal2 spacing from every other pin. The y positions tried are those the router tries, on the Metal1 tracks and half tracks, flush with either end of the bar, and at its centre on the manufacturing grid. The on-grid rule with the block's tracks then picks the on-grid points of both counts. `tests/test_pin_access.py` runs OpenROAD on that cell in both orientations and fails if OpenROAD misses an on-grid point that geometry finds, or finds twice as many. The LEF writes a pin's polygon as horizontal slabs, so the pad is tested against their union, as OpenROAD tests it against the polygon.

Since the generator routes `ling_mand_1`, the test fails on `Y` in both orientations, and it stays in as a listed miss (`measure:pin-geometry-wires`). `Y`'s pin covers all of its Metal1, and OpenROAD finds 16 on-grid points on it, most on wires 0.16 um wide with the Via1 pad over their sides, where geometry takes only pads inside the pin and finds 2. A second test holds the five inputs to the same cross-check, and they pass.

## Not measured yet

The routed adder and its kit glue are measured again in release 7, on the row `measure:pin-access-adder`.
