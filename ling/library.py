"""The cells of the ling library."""

from .cell import Cell
from .layout import Rows, contact, gate_contact, pin, poly, track, wire
from .network import DescriptionError, Stage, fet, parallel, series


def right(column):
    return (column, "right")


def ling_mand_1():
    # Approaching a Nanosecond, section 3: the special AND. A is inverted and
    # feeds a NOR5, so A is the slow input.
    stages = [
        Stage("AN", pulldown="A", pullup="A"),
        Stage("Y",
              pulldown=parallel("AN", "B_N", "C_N", "D_N", "E_N"),
              pullup=series(fet("E_N", 3), fet("D_N", 3), fet("C_N", 3), fet("B_N", 3), fet("AN", 3))),
    ]

    # Each P device folds into three fingers that share their nodes, with the
    # middle finger of each input beside its NMOS gate.
    rows = Rows(
        n="VSS A AN|VSS . VSS AN Y . Y . Y B_N VSS . VSS . VSS C_N Y . Y . Y "
          "D_N VSS . VSS . VSS E_N Y . Y",
        p="VDD A AN|VDD AN Y_p4 AN VDD AN Y_p4 B_N Y_p3 B_N Y_p4 B_N Y_p3 C_N Y_p2 C_N Y_p3 C_N Y_p2 "
          "D_N Y_p1 D_N Y_p2 D_N Y_p1 E_N Y E_N Y_p1 E_N Y",
    )
    return Cell(
        name="ling_mand_1",
        inputs=["A", "B_N", "C_N", "D_N", "E_N"],
        outputs={"Y": "A&!B_N&!C_N&!D_N&!E_N"},
        stages=stages,
        nmos_width=0.74,
        pmos_width=1.12,
        rows=rows,
        about="special AND, A inverted into a NOR5",
    )


def ling_pg_1():
    # Approaching a Nanosecond, section 3, figure 6: the bit generate and
    # transmit, and the propagate from an XOR with its own first stage, so that
    # the load on G_N and T_N does not slow P.
    stages = [
        Stage("G_N", pulldown=series(fet("A", 2), "B"), pullup=parallel("A", "B")),
        Stage("T_N", pulldown=parallel("A", "B"), pullup=series("A", fet("B", 2))),
        Stage("TN", pulldown=parallel("A", "B"), pullup=series("A", fet("B", 2))),
        Stage("P",
              pulldown=parallel(series(fet("A", 2), "B"), "TN"),
              pullup=series(fet("TN", 2), parallel("A", "B"))),
    ]

    # A runs in poly under the NMOS row and B over the PMOS row, so the
    # outputs cross both inputs in Metal1.
    rows = Rows(
        n="G_N_n1 A G_N A G_N_n1 B VSS A T_N B VSS . VSS|P A P_n1 A P TN VSS B P_n1|VSS A TN B VSS . VSS",
        p="VDD A G_N . G_N B VDD|T_N A T_N_p1 B VDD B T_N_p1|VDD A P_p1 TN P TN P_p1 B VDD|TN A TN_p1 B VDD B TN_p1",
        channel_n=True,
        channel_p=True,
    )
    return Cell(
        name="ling_pg_1",
        inputs=["A", "B"],
        outputs={"G_N": "!(A&B)", "T_N": "!(A|B)", "P": "A^B"},
        stages=stages,
        nmos_width=0.73,
        pmos_width=1.01,
        rows=rows,
        about="bit generate, transmit and propagate",
    )


def ling_h_1():
    # Approaching a Nanosecond, section 2.1: H = G3 + G2 + P2G1 + P2P1G0 in one
    # stage, straight from the operand bits. The pull-down nests the terms as
    # (A2|B2)&(A1&B1 | (A1|B1)&A0&B0); the pull-up is the mirror ladder, four
    # high, every device in two fingers.
    carry_in = parallel(series(parallel(fet("B1", 2), fet("A1", 2)), fet("A0", 2), fet("B0", 2)),
                        series("A1", fet("B1", 2)))
    pulldown = parallel(series("A3", "B3"), series("B2", "A2"),
                        series(parallel(fet("A2", 2), fet("B2", 2)), carry_in))
    pullup = series(parallel(fet("A3", 2), fet("B3", 2)),
                    parallel(series(fet("A2", 2), fet("B2", 2)),
                             series(parallel(fet("A2", 2), fet("B2", 2)),
                                    parallel(series(fet("A1", 2), fet("B1", 2)),
                                             series(parallel(fet("B1", 2), fet("A1", 2)),
                                                    parallel(fet("A0", 2), fet("B0", 2)))))))
    stages = [Stage("H_N", pulldown=pulldown, pullup=pullup)]

    # Each input's fingers sit side by side. B2 and B1 each come in two groups,
    # because their series and parallel devices share no node; Metal1 in the
    # middle of the cell joins the groups. Empty N columns let the N row start
    # a new strip without a break.
    rows = Rows(
        n=". . VSS B3 a A3 H_N . H_N B2 b . b A2 VSS . c A2 H_N A2 c B2 H_N B2 c B1 e B1 c A1 e A1 c "
          "A1 d . d B1 VSS B1 d|f A0 e A0 f B0 VSS B0 f",
        p="u B3 H_N B3 u A3 H_N A3 u|q B2 VDD B2 q A2 u A2 q|r A2 u A2 r B2 u B2 r B1 t B1 r A1 t A1 r|s "
          "A1 r A1 s B1 VDD B1 s|t A0 VDD A0 t B0 VDD B0 t",
    )
    rows.routing = [
        # supplies
        *[wire("VSS", contact(column, "n_low"), (column, "vss")) for column in (2, 14, 38, 46)],
        *[wire("VDD", contact(column, "p3", across=True), (column, "vdd")) for column in (10, 38, 42, 46)],

        # output
        wire("H_N", contact(2, "p1"), contact(6, "p1")),
        wire("H_N", (track(3), "n_high"), contact(6, "n_high"), contact(18, "n_high"), contact(22, "n_high")),
        pin("H_N", 3, "n_high", "p1"),

        # pull-down nodes
        wire("c", contact(16, "n_low"), contact(20, "n_low"), contact(24, "n_low"), contact(28, "n_low"),
             contact(32, "n_low")),
        wire("d", contact(36, "n_high"), contact(40, "n_high")),
        wire("e", contact(26, "n_high"), contact(30, "n_high"), (33, "n_high"), (33, "m_low"), (42, "m_low"),
             contact(42, "n_high")),
        wire("f", contact(right(40), "n_low"), contact(44, "n_low"), contact(44, "n_high"), contact(48, "n_high")),

        # pull-up nodes
        wire("u", contact(0, "p3"), contact(4, "p3"), contact(8, "p3"), (8, "p2"), contact(14, "p2"),
             contact(18, "p2"), contact(22, "p2")),
        wire("q", contact(right(8), "p1"), contact(12, "p1"), contact(16, "p1")),
        wire("r", contact(right(16), "p3"), contact(20, "p3"), contact(24, "p3"), contact(28, "p3"),
             contact(32, "p3"), contact(34, "p3")),
        wire("s", contact(right(32), "p2"), contact(36, "p2"), contact(40, "p2")),
        wire("t", contact(26, "p1"), contact(30, "p1"), contact(right(40), "p1"), contact(44, "p1"),
             contact(48, "p1")),

        # inputs in poly
        poly("B3", (1, "bar_p"), (3, "bar_p")),
        poly("A3", (5, "bar_p"), (7, "bar_p")),
        poly("B2", (9, "bar_p"), (11, "bar_p")),
        poly("A2", (13, "bar_p"), (19, "bar_p")),
        poly("B2", (21, "bar_p"), (23, "bar_p")),
        poly("B1", (25, "bar_p"), (27, "bar_p")),
        poly("A1", (29, "bar_p"), (35, "bar_p")),
        poly("B1", (37, "bar_p"), (39, "bar_p")),
        poly("A0", (41, "bar_p"), (43, "bar_p")),
        poly("B0", (45, "bar_p"), (47, "bar_p")),

        # gate contacts; the second groups of B2 and B1 join over A2 and A1
        wire("B3", gate_contact(1, "m_low"), (track(1), "m_low")),
        wire("A3", gate_contact(7, "m_low"), (track(4), "m_low")),
        wire("B2", gate_contact(11, "m_low"), gate_contact(21, "m_low")),
        wire("A2", gate_contact(17, "m_high")),
        wire("B1", (track(15), "m_high"), gate_contact(27, "m_high"), gate_contact(37, "m_high")),
        wire("A1", (track(18), "m_low"), gate_contact(31, "m_low"), (track(20), "m_low")),
        wire("A0", gate_contact(43, "m_high")),
        wire("B0", gate_contact(47, "m_low"), (track(30), "m_low")),
        wire("A0", (43, "m_high"), (track(28), "m_high")),

        # pins on the Metal2 tracks
        pin("B3", 1, "pad_low", "m_high"),
        pin("A3", 4, "m_pin", "m_high"),
        pin("B2", 14, "m_pin", "pad_high"),
        pin("A2", 12, "mid", "p1"),
        pin("B1", 15, "m_pin", "pad_high"),
        # A1 has no room above or below, so it takes three tracks
        pin("A1", 18, "m_pin", 1.62),
        pin("A1", 19, "m_pin", 1.62),
        pin("A1", 20, "m_pin", 1.62),
        pin("A0", 28, "m_pin", "m_high"),
        pin("B0", 30, "m_pin", "m_high"),
    ]
    return Cell(
        name="ling_h_1",
        inputs=["A0", "B0", "A1", "B1", "A2", "B2", "A3", "B3"],
        outputs={"H_N": "!(A3&B3 | A2&B2 | (A2|B2)&(A1&B1 | (A1|B1)&A0&B0))"},
        stages=stages,
        nmos_width=0.74,
        pmos_width=1.12,
        rows=rows,
        about="Ling H of a 4-bit slice in one stage",
    )


def ling_sumsel_1():
    # Approaching a Nanosecond, section 2.3, equation 5: S = E ^ (G | T & C),
    # with the carry in both polarities so that no carry edge passes an
    # inverter. NEG = !(E|G) stands for EN & GN, and T = !T_N; both are formed
    # inside from the early inputs.
    stages = [
        Stage("T", pulldown="T_N", pullup="T_N"),
        Stage("NEG", pulldown=parallel("G", "E"), pullup=series("E", "G")),
        Stage("S",
              pulldown=parallel(series(fet("E", 2), parallel("G", series(fet("T", 2), fet("C", 2)))),
                                series(fet("NEG", 2), parallel("T_N", "C_N"))),
              pullup=series(parallel("NEG", series(fet("C_N", 2), fet("T_N", 2))),
                            parallel("E", series(parallel(fet("T", 2), fet("C", 2)), fet("G", 2))))),
    ]

    # T_N runs in poly under the NMOS row, from the inverter at the left end to
    # the complex gate. That narrows the NMOS row to 0.64 um, so E and NEG take
    # two fingers. Every column keeps 0.4 um from the previous one, which leaves
    # a Metal1 track beside each contact. Two tracks are not named ones: one
    # under the NMOS row, and one 0.34 um above m_low, since m_high would come
    # too close to it.
    under = 0.52
    upper = 1.91
    rows = Rows(
        n="VSS T_N T - VSS C y T x T y C VSS G x . x E S E x - VSS G NEG E VSS|S NEG z|VSS T_N z . z NEG S "
          ". . . VSS C_N z",
        p="VDD T_N T - m C g|m T g T m C g G VDD G g . VDD E m - VDD G pn E NEG|m NEG S|m T_N h T_N m . S "
          "C_N h C_N S . .",
        channel_n=True,
        space={column: 0.40 for column in range(1, 41)},
    )
    rows.routing = [
        # supplies
        *[wire("VSS", contact(column, "n_low", across=True), (column, "vss"))
          for column in (0, 4, 12, 22, 26, right(28), 38)],
        *[wire("VDD", contact(column, "p3", across=True), (column, "vdd")) for column in (0, 14, 18, 22)],

        # inputs
        poly("T_N", (1, "channel_n"), (29, "channel_n")),
        poly("T_N", (29, "bar_p"), (31, "bar_p")),
        wire("T_N", gate_contact(1, "m_low", across=True)),
        wire("C", gate_contact(5, "m_low", across=True), gate_contact(11, "m_low", across=True)),
        poly("G", (13, "bar_p"), (15, "bar_p")),
        wire("G", gate_contact(13, "m_low", across=True), gate_contact(15, "m_low", across=True),
             gate_contact(23, "m_low", across=True)),
        poly("E", (17, "bar_n"), (19, "bar_n")),
        wire("E", gate_contact(17, upper, across=True), gate_contact(19, upper, across=True),
             gate_contact(25, upper, across=True)),
        poly("C_N", (35, "bar_p"), (37, "bar_p")),
        wire("C_N", gate_contact(35, "m_low", across=True), gate_contact(37, "m_low", across=True),
             gate_contact(39, "m_low", across=True), (track(37), "m_low")),

        # inner inverter, T
        poly("T", (7, "bar_p"), (9, "bar_p")),
        wire("T", contact(2, "p1", across=True), (3, "p1"), (3, upper), gate_contact(7, upper, across=True)),
        wire("T", contact(2, "n_low", across=True), (3, "n_low"), (3, "n_high"), (4, "n_high"), (4, upper)),

        # inner NOR, NEG
        wire("NEG", contact(24, "n_low", across=True), contact(24, "n_high", across=True), (24, "m_low"),
             (26, "m_low"), contact(26, "p1", across=True)),
        wire("NEG", (26, upper), gate_contact(27, upper, across=True), (27, "p2"), (right(28), "p2"),
             (right(28), "p1"), (29, "p1"), (29, upper), gate_contact(33, upper, across=True)),

        # output
        wire("S", contact(18, "n_low", across=True), (21, "n_low"), (21, "n_high"), (23, "n_high"), (23, under),
             (25, under), (25, "n_high"), contact(right(26), "n_high", across=True), (27, "n_high"),
             (27, "m_low"), (34, "m_low")),
        wire("S", (28, "m_low"), contact(28, "p1", across=True)),
        wire("S", contact(34, "n_high", across=True), contact(34, "p1", across=True), contact(38, "p1", across=True)),
        pin("S", 35, 1.84, 3.37),

        # pull-down nodes
        wire("x", contact(8, "n_high", across=True), contact(14, "n_high", across=True),
             contact(16, "n_high", across=True), contact(20, "n_high", across=True)),
        wire("y", contact(6, "n_low", across=True), contact(10, "n_low", across=True)),
        wire("z", contact(28, "n_low", across=True), contact(28, "n_high", across=True),
             contact(30, "n_high", across=True), (31, "n_high"), (31, "n_low"), contact(32, "n_low", across=True),
             (37, "n_low"), (37, "n_high"), contact(40, "n_high", across=True)),

        # pull-up nodes
        wire("g", contact(6, "p1", across=True), contact(8, "p1", across=True), contact(12, "p1", across=True),
             contact(16, "p1", across=True)),
        wire("h", contact(30, "p1", across=True), (33, "p1"), (33, "p2"), contact(36, "p2", across=True)),
        wire("m", contact(4, "p1", across=True), (5, "p1"), (5, "p2"), contact(right(6), "p2", across=True),
             contact(10, "p2", across=True), contact(20, "p2", across=True), contact(right(26), "p2", across=True),
             contact(right(26), "p3", across=True), contact(right(28), "p3", across=True),
             contact(32, "p3", across=True)),

        # pins on the Metal2 tracks
        pin("E", 16, 1.84, 2.47),
        pin("G", 12, 1.47, 2.06),
        pin("T_N", 1, 1.13, 2.88),
        pin("C", 9, 1.47, 2.06),
        pin("C_N", 37, "m_pin", "pad_high"),
    ]
    return Cell(
        name="ling_sumsel_1",
        inputs=["E", "G", "T_N", "C", "C_N"],
        outputs={"S": "E^(G|!T_N&C)"},
        stages=stages,
        nmos_width=0.64,
        pmos_width=1.12,
        rows=rows,
        legal="C^C_N",
        about="sum select of bit 3, carry in both polarities",
    )


CELLS = {
    "ling_pg_1": ling_pg_1,
    "ling_mand_1": ling_mand_1,
    "ling_h_1": ling_h_1,
    "ling_sumsel_1": ling_sumsel_1,
}


def cell(name):
    try:
        factory = CELLS[name]
    except KeyError:
        raise DescriptionError(f"unknown cell {name!r}; the library has {', '.join(sorted(CELLS))}") from None
    return factory()
