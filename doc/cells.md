# Cells

## ling_pg_1

`ling_pg_1` forms the bit generate `G_N = !(A&B)`, the bit transmit `T_N = !(A|B)` and the propagate `P = A^B` of one operand bit, as gates 10 to 13 of figure 6 in "Approaching a Nanosecond", section 3. The XOR has its own first stage, an inner NOR2 that drives only the AOI21 of `P`, so a load on `G_N` or `T_N` does not slow `P`.

The four stages share both inputs, and three outputs must cross them between the rows. So the rows leave a poly channel under the NMOS row and one over the PMOS row, where the router runs `A` and `B`, and the middle of the cell is left to Metal1. The channels shorten the fingers to 0.73 um (N) and 1.01 um (P). One device of each two-high stack takes a second finger, which brings every network back within twice the series resistance of `sg13g2_inv_1`. The cell has 18 transistors in 23 fingers. The generator places its pins and routes it (see Generated routing).

![ling_pg_1](pictures/ling_pg_1.png)

The `VDD` rail runs over the PMOS row in the n-well and the `VSS` rail under the NMOS row, with the Metal1 pins `A`, `B`, `G_N`, `T_N` and `P` between the rows.

## ling_h_1

`ling_h_1` forms `H_N = !(A3&B3 | A2&B2 | (A2|B2)&(A1&B1 | (A1|B1)&A0&B0))`, the complement of Ling's H of a 4-bit slice, in one stage straight from the eight operand bits ("Approaching a Nanosecond", section 2.1). The paper builds H from NOR gates 1 to 8 and their WIRE-OR; the CMOS cell is one complex stage.

The pull-down nests the terms. `A3&B3` and `A2&B2` are single-finger stacks from `H_N` to `VSS`, and `(A2|B2)` leads to the inner node that feeds `A1&B1` (one and two fingers) and the chain `(A1|B1)&A0&B0` (two fingers each). The pull-up is the mirror ladder, four devices high, every device in two fingers. Each network's worst series resistance is twice that of `sg13g2_inv_1` at most, which `tests/test_sizing.py` checks. The cell has 24 devices in 43 fingers and is 31 sites wide.

Every input's fingers stand side by side, with one exception each for `B2` and `B1`: their series and parallel devices share no node, so each comes in two groups that a Metal1 wire in the middle of the cell joins. Empty N columns let the N row start a new strip without a break (`Rows` allows a net change across a gate column that one row leaves empty). The N row has only two contact tracks, so the order of the columns was chosen for routability: a maze search over diffusion orders, run while the cell was designed and not kept in the project, found orders in which every N and P net fits on the contact tracks and one middle track. The `B2` and `B1` joins run above the inputs `A2` and `A1`, and the N row's contact wires below them, so their pins are the shortest, about 0.6 um and 0.29 um. A 0.29 um bar holds one Via1 and reached one access point, so `A1` has three such bars on the Metal2 tracks 18 to 20, joined by its Metal1 wire. They gave three points in the old count, which took points at any y (Pin access, Results), but no Via1 pad on them is centred on a Metal1 track, so `A1` reaches no point that is on-grid in both directions. `B3` reaches down to 1.115 um, and `B2` and `B1` stand on the Metal2 tracks 14 and 15, clear of the P contact wires, and run up to 2.245 um, so each of the three holds a Via1 pad on two Metal1 tracks. `A3`, `A2`, `A0` and `B0` hold one, between wires of other nets.

![ling_h_1](pictures/ling_h_1.png)

The eight input pins and `H_N` lie between the PMOS row under `VDD` and the NMOS row over `VSS`, with `A1` drawn as three bars.

## ling_sumsel_1

`ling_sumsel_1` selects the sum of bit 3, `S = E ^ (G | !T_N & C)`, with the slice carry in both polarities, as gates 20 to 23 of figure 2 do ("Approaching a Nanosecond", section 2.3). The last stage is one complex gate on `E`, `G`, `T`, `C`, `NEG`, `T_N` and `C_N`. An inner inverter gives `T = !T_N`, and an inner NOR2 gives `NEG = !(E|G)` in place of the two inverters `EN` and `GN`. The carry pair reaches `S` through one stage, and `E`, `G` and `T_N` through two. The pull-down is three devices high and the pull-up four. Signoff is told `legal = "C ^ C_N"`, and the Verilog model gives X where `C` equals `C_N`. The Liberty has arcs from `C` alone and holds only while `C_N` switches with `C`. `C_N` must reach the cell no later than `C`, since `S` waits for the later of the pair and STA sees no arc from `C_N`.

`T_N` runs in poly under the NMOS row, from the inverter at the left end to the complex gate, which narrows the NMOS row to 0.64 um. `E` and `NEG` take two fingers there, and every network stays within twice the series resistance of `sg13g2_inv_1`. Each column keeps 0.4 um from the one before, so that a Metal1 track passes beside every contact, and Metal1 also runs under the NMOS row and just under the PMOS row. For this cell the generator learnt two things: a column left free for routing, where both rows break (`-` in both rows), and gate contacts with their Metal1 end caps across the wire.

The column order and the routing come from a search that we ran while the cell was designed and did not keep in the project: random column orders of the complex gate, with the inverter at the left end and the NOR2 between its two halves, each routed by a negotiated-congestion router on a grid of columns and Metal1 tracks. The best orders still left two or three crossings. With a routing track beside every diffusion column, four of the nine best routed completely, and we drew the one in which the router also found room for every pin. The cell has 20 devices in 29 fingers and is 38 sites wide, wider than `ling_h_1` because of that routing room. Its pins `E`, `G` and `C` are 0.59 to 0.63 um long and hold a Via1 pad on one Metal1 track each, between wires of other nets. They gave five access points each in the old count, which took points at any y (Pin access, Results). `C_N` stands at the end of its wire, on Metal2 track 37, and holds pads on two Metal1 tracks.

![ling_sumsel_1](pictures/ling_sumsel_1.png)

The inverter on `T_N` stands at the left end of both rows and the output `S` at the right, with `C`, `G` and `E` between the rows.

## ling_mand_1

`ling_mand_1` is the special AND of section 3, `Y = A & !B_N & !C_N & !D_N & !E_N`. An inverter on `A` feeds a NOR5, so `A` is the slow input, as the level-shifted input is in the paper.

The NOR5 pull-up is a five-high stack. Each of its devices folds into three 1.12 um fingers that share their nodes, and Metal1 over the PMOS row joins the shared nodes. The router joins the three fingers of each input in poly just below the PMOS row, and the middle finger carries on down as the input's NMOS gate. The generator places its pins and routes it (see Generated routing).

![ling_mand_1](pictures/ling_mand_1.png)

The PMOS row under `VDD` holds the folded stack of the NOR5, and the pins `A`, `B_N` to `E_N` and `Y` sit between the rows over the NMOS row and `VSS`.

## Generated routing

The generator places the pins and routes `ling_pg_1` and `ling_mand_1` from their stages and column orders, with `ling/router.py`. `ling_h_1` and `ling_sumsel_1` keep their hand-drawn wires and their own tracks until the next step of release 4.

The horizontal Metal1 tracks lie at k times 0.42 um from the cell's origin, the Metal1 pitch of the technology LEF, so the grid holds in an MX flip. The tracks at 0.42 um and 3.36 um are left out, since a wire there would be too close to a rail. Vertical wires run at every site and every column. The NMOS row is raised until its top contact sits on a track. Where a row's edge stops a contact short of a track, the contact may sit up to 0.05 um off it, so that its Metal1 pad still covers the track's wire. In `ling_pg_1` the contacts beside the two poly channels sit 0.02 um off their tracks. Poly runs on the gate columns, on a bar beside each row, on the gate-contact track at 1.68 um, and in the channels under the NMOS row and over the PMOS row where the rows leave them.

Each signal pin is placed first, as a Metal1 bar that holds a Via1 pad at two crossings of a Metal2 track with a Metal1 track. A bar across two sites comes before one up two tracks, and a place that takes another net's contact places comes last. The router then routes every net with negotiated congestion (PathFinder). Each iteration rips up and routes all nets again, and a grid node that two nets share, or that lies closer than the kit's space to another net's node, costs more each time. It stops after 60 iterations. Where it fails, the pin nearest the collision moves, up to four placements, and then a free column goes in beside the diffusion with the most collisions, up to four columns. A cell that still does not route fails with the nets that collide and where, and no layout is written. The pin bars take the Metal1 pin purpose over all of their net's Metal1, as the kit's pins do.

| Cell | Sites by hand | Sites routed | Free columns | Iterations | Generation time on 2 cores |
|---|---|---|---|---|---|
| `ling_pg_1` | 21 | 19 | none | 7 | 1.0 to 1.2 s |
| `ling_mand_1` | 20 | 20 | none | 2 | 0.75 to 0.81 s |

Every pin reaches two on-grid points on two Metal2 tracks. Metal2 track k lies at k times 0.48 um and Metal1 track k at k times 0.42 um from the cell's origin.

| Cell | Pin | Metal2 tracks | Metal1 track |
|---|---|---|---|
| `ling_pg_1` | `A` | 5, 6 | 5 (2.10 um) |
| `ling_pg_1` | `B` | 17, 18 | 4 (1.68 um) |
| `ling_pg_1` | `G_N` | 1, 2 | 5 |
| `ling_pg_1` | `T_N` | 3, 4 | 5 |
| `ling_pg_1` | `P` | 7, 8 | 5 |
| `ling_mand_1` | `A` | 1, 2 | 4 |
| `ling_mand_1` | `B_N` | 7, 8 | 4 |
| `ling_mand_1` | `C_N` | 9, 10 | 5 |
| `ling_mand_1` | `D_N` | 13, 14 | 4 |
| `ling_mand_1` | `E_N` | 18, 19 | 4 |
| `ling_mand_1` | `Y` | 18, 19 | 5 |

`make cells` prints these points for each routed pin. The widths, iterations and points are from `make cells` of the change that brought the router. Each time is the range of three runs of `draw` for the cell, from the stages to the finished layout, in one Python process under `taskset -c 0,1` on an otherwise idle machine. Python's start and the reading of the PDKMaster technology come on top, once for all cells, and took 2.8 to 4.7 s in eight runs of that part alone.

## Pictures

The cell pictures are drawn by `make doc-pictures` (`python -m ling.pictures doc`) from the GDS of `make cells`, at 30 pixels per um, in the layer colours of the kit's KLayout technology. The cell boundary is the dashed purple frame. The PNG files are committed in `doc/pictures/`, and each names its generator in a text chunk. When a layout changes, `make doc-pictures` writes them anew. `make pictures` draws the same cells at 100 pixels per um, where the pin labels can be read, and the routed test block into `build/pictures/`.

## Figures

Areas are the cells' boundaries. Pin capacitances are those of the committed Liberty at `typ_1p20V_25C`, the largest charge over swing among the side states that the pin's arcs use (see `doc/characterisation.md`). signoff's `arcs` check simulates each of them again, at both corners.

| Cell | Sites | Area (um2) | Pin capacitance (fF) |
|---|---|---|---|
| `ling_pg_1` | 19 | 34.47 | A 12.6, B 12.8 |
| `ling_mand_1` | 20 | 36.29 | A 3.2, B_N 5.8, C_N 5.9, D_N 5.9, E_N 6.4 |
| `ling_h_1` | 31 | 56.25 | A0 5.6, B0 5.5, A1 10.6, B1 12.2, A2 10.3, B2 12.0, A3 4.8, B3 4.5 |
| `ling_sumsel_1` | 38 | 68.95 | E 8.1, G 8.4, T_N 8.7, C 6.3, C_N 5.3 |

On `A` of `ling_pg_1` the side state decides. The Liberty's `rise_capacitance_range` runs from 10.4 fF with `B` low to 12.7 fF with `B` high. Release 1 measured the state with `B` low only, and signoff's runs, which met the other, were 18% above it.
