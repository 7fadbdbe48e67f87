# The c4m-flexcell trial

Our cells must abut the kit's `sg13g2_stdcell` in any order, so every cell sits on the kit's 3.78 um row and is a multiple of its 0.48 um site wide. Before writing our own generator we tried `c4m-flexcell`, the standard-cell generator built on the PDKMaster technology of `c4m-pdk-ihpsg13g2`. The plan, "Ling adder cells for SG13G2", records that its inverter breaks the kit's DRC deck on that row and that its generators cover only plain gates. This note repeats the trial with `doc/flexcell_trial.py` and keeps the result.

## The canvas

c4m-flexcell draws every cell on a `StdCellCanvas`, and `StdCellFactory` generates the cells on it. The canvas that `c4m-pdk-ihpsg13g2` ships, `stdcellcanvas`, has a cell height of 5.31 um on a 0.80 um grid, with 1.12 um Metal1 rails, the well edge at 2.66 um and a minimum device width of 0.78 um. That row does not abut the kit's cells, so we built our own canvas from the same class.

| Parameter | Value | Taken from |
|---|---|---|
| `cell_height` | 3.78 um | kit row |
| `cell_horplacement_grid` | 0.48 um | kit site |
| `well_edge_height` | 1.75 um | bottom of the kit's NWell |
| `m1_vssrail_width`, `m1_vddrail_width` | 0.22 um (half rail) or 0.44 um (full rail) | kit rail, see below |
| `nmos_min_w`, `pmos_min_w` | 0.74 um, 1.12 um | devices of `sg13g2_inv_1` |
| `nmos`, `pmos` | `sg13g2_lv_nmos`, `sg13g2_lv_pmos` | kit core devices |

`l`, the implants and `min_m1_space` stay at the defaults that the canvas derives from the technology (L is 0.13 um), and no `inside` layer is set.

Part of the kit's template has no parameter. The canvas draws each rail from the cell edge inward, while the kit's 0.44 um rail straddles the edge, so no value reproduces it. We therefore ran two canvases, one with 0.22 um rails, which matches the rail inside the cell, and one with 0.44 um rails, which matches its width. The taps and the NWell and pSD extents are derived by the canvas and cannot be set. The minimum widths size only drive-0 cells. `inv_x1` takes the widest devices that fit the row, 1.45 um (N) and 1.73 um (P) with the half rail and 1.23 um and 1.51 um with the full rail, against 0.74 um and 1.12 um in `sg13g2_inv_1`, and no parameter caps the finger width. The PDKMaster export writes no `prBoundary` shape. Keeping the stock canvas's rails and well edge with the 3.78 um height leaves no room for the PMOS, and the generator stops on an assertion in PDKMaster's MOSFET layouter.

Both inverters are 1.44 um wide, three sites, as `sg13g2_inv_1` is.

## What was run

| Package | Version |
|---|---|
| `c4m-flexcell` | 0.4.7 |
| `c4m-pdk-ihpsg13g2` | 0.1.3 |
| `PDKMaster` | 0.12.1 |
| `pdkmaster-io-klayout` | 0.1.8 |
| `klayout` (Python module and binary) | 0.30.12 |

The venv lies outside the repository.

```
python3.11 -m venv /tmp/flexcell-venv
/tmp/flexcell-venv/bin/pip install c4m-flexcell c4m-pdk-ihpsg13g2
/tmp/flexcell-venv/bin/python doc/flexcell_trial.py /tmp/flexcell-out
```

For each canvas the script generates `inv_x1`, exports it as the PDKMaster GDS task does (`merge`, then `export2db` with the `gds_layers` of `c4m-pdk-ihpsg13g2`) and runs the kit's KLayout deck on it twice with the venv's `python3`, once with default options and once with `--disable_extra_rules`. The half-rail runs were these, and the full-rail runs differ only in the folder.

```
python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=/tmp/flexcell-out/half_rail/inv_x1.gds --topcell=inv_x1 --run_dir=/tmp/flexcell-out/half_rail/drc_default --mp=8
python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=/tmp/flexcell-out/half_rail/inv_x1.gds --topcell=inv_x1 --run_dir=/tmp/flexcell-out/half_rail/drc_main --mp=8 --disable_extra_rules
```

The script sets `--mp` to the machine's core count, at most 8. As a control it runs the deck with default options on `sg13g2_inv_1`, cut from the kit's GDS. It counts the markers per rule in each merged `.lyrdb` with `klayout.rdb`, and it stops with an error when a run leaves no fresh report or a rule table fails. The default options include the kit's extra rules, and `--disable_extra_rules` leaves the main set.

On our 8-core machine the venv took 51 s to install. The script took 3 min 30 s in one run and 2 min 30 s in the next, with the same counts, and each of its five DRC runs took 28 to 46 s.

## Results

The table gives the violations per rule from the default runs. Every main-set rule gave the same count with `--disable_extra_rules`, and every extra rule gave none, so those runs are not shown as columns. The rule texts are from the kit's DRC docs, except that of `CntB.d`, which the docs do not list and which is the deck's own message.

| Rule | Half rail | Full rail | `sg13g2_inv_1` | Set | What the rule says |
|---|---|---|---|---|---|
| `Cnt.b` | 1 | 0 | 0 | main | Min. Cont space, 0.18 um |
| `Cnt.f` | 2 | 2 | 0 | extra | Min. Cont on Activ space to GatPoly, 0.11 um |
| `Cnt.g1` | 1 | 0 | 0 | main | Min. pSD space to Cont on nSD-Activ, 0.09 um |
| `Cnt.g2` | 1 | 0 | 0 | main | Min. pSD overlap of Cont on pSD-Activ, 0.09 um |
| `CntB.a` | 4 | 4 | 0 | extra | Min. and max. ContBar width, 0.16 um |
| `CntB.a1` | 2 | 2 | 0 | extra | Min. ContBar length, 0.34 um |
| `CntB.b2` | 2 | 2 | 0 | extra | Min. ContBar space to Cont, 0.22 um |
| `CntB.d` | 4 | 4 | 0 | extra | Min. GatPoly enclosure of ContBar, 0.07 um |
| `CntB.h1` | 4 | 2 | 0 | main | Min. Metal1 enclosure of ContBar, 0.05 um |
| `CntB.j` | 2 | 2 | 0 | extra | ContBar on GatPoly over Activ is not allowed |
| `Gat.c` | 0 | 2 | 0 | extra | Min. GatPoly extension over Activ (end cap), 0.18 um |
| `LU.a` | 1 | 1 | 0 | extra | Max. space from any portion of P+Activ inside NWell to an nSD-NWell tie, 20 um |
| `M1.b` | 4 | 0 | 0 | main | Min. Metal1 space or notch, 0.18 um |
| `M1.c1` | 2 | 2 | 0 | extra | Min. Metal1 endcap enclosure of Cont, 0.05 um |
| `pSD.i` | 0 | 1 | 0 | extra | Min. pSD enclosure of PFET gate not inside ThickGateOx, 0.3 um |
| `AFil.g`, `GFil.g`, `M1.j` to `M5.j`, `TM1.c`, `TM2.c` | 1 each | 1 each | 1 each | main | Min. global density of Activ (35 %), GatPoly (15 %), Metal1 to Metal5 (35 %), TopMetal1 and TopMetal2 (25 %) |

The density rules are chip-level rules and fire on any lone cell, the kit's inverter included. That inverter breaks no other rule, so every other line of the table comes from the flexcell drawing.

The full-rail inverter broke exactly the six rules that the plan names and, besides the density rules, nothing else. The earlier trial most likely drew its rails at the kit's full width. On the half-rail inverter the contact bars, `Cnt.f`, `M1.c1` and `LU.a` fired, `Gat.c` and `pSD.i` did not, and `Cnt.b`, `Cnt.g1`, `Cnt.g2` and `M1.b` fired instead. `CntB.h1` is a contact-bar rule from the main set and fired on both. Of the plan's six, only this contact-bar rule survives `--disable_extra_rules`.

The markers show one cause behind most of the list. On the 3.78 um row the canvas draws the substrate and well taps as Activ strips under the rails that merge with the source diffusions, and the gate poly crosses them. The tap contact and the source contact beside it overlap into one L-shaped contact, which the deck takes as a contact bar (`CntB.*`), and its Metal1 end cap fails `M1.c1`. The tap contacts next to the gate sit 0.065 um from GatPoly (`Cnt.f`). The well tap lies under the PMOS pSD, so it is P+ joined to the PMOS source and the cell has no N-well tie (`LU.a`). With the full rail the gate ends 0.075 um past the tap Activ (`Gat.c`) and the pSD encloses the PMOS gate by 0.195 um (`pSD.i`). With the half rail the lowest NMOS drain contact is 0.175 um from a tap contact (`Cnt.b`), the edge of the substrate tap's pSD crosses that contact (`Cnt.g1`, `Cnt.g2`), and the tap straps come within 0.055 um of the pin columns in Metal1 (`M1.b`).

Two more canvases were run outside the script, with its functions and a changed `CANVAS`. A well edge at 1.89 um with the half rail gave the same rules and counts as the half-rail run. The stock canvas's values scaled by 3.78/5.31 (rails 0.80 um, well edge 1.89 um, minimum widths 0.78 um) broke `Act.b`, `Cnt.f`, `Cnt.g1`, `Cnt.g2`, `pSD.e`, `pSD.f`, `pSD.i` and `LU.c1` besides the density rules. No canvas we tried gave a clean inverter.

## Generators

`StdCellFactory` offers `fill` (also as a well tie), `diode`, `zero`, `one`, `zeroone`, `decap`, `inv`, `buf`, `nand`, `and_`, `nor`, `or_`, `mux`, `and21nor`, `or21nand`, `xor`, `nsnrlatch`, `dff` and `dffnr`. Besides plain gates it has AOI21 and OAI21, a two-input mux and XOR, a latch and two flip-flops, so "only plain gates" in the plan is too narrow. `nand` and `nor` take any input count. The default library stops at four, but `nor(inputs=5)` draws a five-high stack (`nor5_x1`, 3.36 um wide on our canvas) with one finger per device.

What the generators lack for our library is this.

| Need | What c4m-flexcell gives |
|---|---|
| X1 and X2 of every logic cell | `nand`, `and_`, `nor`, `or_`, `and21nor`, `or21nand`, `mux` and `dff` stop at drive 1 and `xor` at drive 0. `nand2_x2` and `and21nor_x2` raise `NotImplementedError`. Only `inv` and `buf` go higher. |
| Complex gates such as `ling_h` and the sum select | No AOI or OAI beyond the 2-1 forms |
| Cells described as series-parallel networks | No generator takes a network. A new cell is a subclass of `ActiveColumnsCell` that lists its diffusion columns, poly rows and Metal1 rows and columns by hand, as the built-in generators do. |
| Folded devices, as in the five-high pull-up of our NOR5 | At drive 1 the gates draw one finger per device, as wide as the row allows |

## Conclusion

No canvas we tried on the kit's row gave a clean inverter. In both canvases of the script the taps merged with the transistor diffusions, and the inverter broke contact, contact-bar, Metal1 and latch-up rules, some of them in the kit's main set. The canvas cannot express the kit's rail, pSD and NWell template, and its generators give neither our drives nor our complex networks. Fixing both would mean reworking the canvas inside a package we do not maintain. Our own cell descriptions also list diffusion columns and Metal1 tracks, but they sit on the kit's template and beside the networks from which the schematic is written. So we draw with `klayout.db`, which the specification names as the fallback, and read the rule values from the PDKMaster technology, as the plan says. Our generator draws single 0.16 um contacts only, takes the Metal1 end cap from the technology's contact enclosure, and keeps `NW.d`, `Cnt.g1` and `Cnt.g2`, which the technology lacks or states more loosely, in its own rule table.

## What was not done

We ran only `inv_x1` through the deck. The NOR5 and the drive-2 requests were generated or refused but not checked. We ran neither LVS nor extraction on the flexcell inverter, nor the deck's antenna or pre-check options. The script was timed on this 8-core machine only, with `--mp=8`, and not on a 2-core one. We do not know which canvas values the earlier trial used, so the full-rail run is our closest repeat of it, not a copy. The GDS files and DRC reports stay in the output folder and are not kept in the repository.
