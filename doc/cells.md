# Cells of the first release

## ling_pg_1

`ling_pg_1` forms the bit generate `G_N = !(A&B)`, the bit transmit `T_N = !(A|B)` and the propagate `P = A^B` of one operand bit, as gates 10 to 13 of figure 6 in "Approaching a Nanosecond", section 3. The XOR has its own first stage, an inner NOR2 that drives only the AOI21 of `P`, so a load on `G_N` or `T_N` does not slow `P`.

The four stages share both inputs, and three outputs must cross them between the rows. So `A` runs in poly under the NMOS row and `B` in poly over the PMOS row, and the middle of the cell is left to Metal1. The channels shorten the fingers to 0.73 um (N) and 1.01 um (P). One device of each two-high stack takes a second finger, which brings every network back within twice the series resistance of `sg13g2_inv_1`. The cell has 18 transistors in 23 fingers.

## ling_mand_1

`ling_mand_1` is the special AND of section 3, `Y = A & !B_N & !C_N & !D_N & !E_N`. An inverter on `A` feeds a NOR5, so `A` is the slow input, as the level-shifted input is in the paper.

The NOR5 pull-up is a five-high stack. Each of its devices folds into three 1.12 um fingers that share their nodes, and Metal1 over the PMOS row joins the shared nodes. The three fingers of each input are joined in poly just below the PMOS row, and the middle finger carries on down as the input's NMOS gate.

## Figures

Areas are the cells' boundaries. Pin capacitances are from `make views` on the netlists that `signoff extract` writes, at `typ_1p20V_25C`, by charge over swing with one sensitising side state. signoff's `arcs` check simulated the same pins again in the CI run of this release and found each within its factor of 1.35.

| Cell | Sites | Area (um2) | Pin capacitance (fF) |
|---|---|---|---|
| `ling_pg_1` | 21 | 38.10 | A 10.4, B 12.9 |
| `ling_mand_1` | 20 | 36.29 | A 3.2, B_N 5.7, C_N 5.7, D_N 5.7, E_N 6.1 |

For `ling_pg_1`, signoff's own runs gave 12.5 to 12.8 fF on `A`, 18% above our figure, where ours uses the state `B = 0` only. The characterisation release measures the side states as signoff does.
