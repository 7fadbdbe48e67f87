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

    # Each P device folds into three fingers that share their nodes. The
    # middle finger of each input carries its NMOS gate and its pin.
    rows = Rows(
        n="VSS A AN|VSS . VSS AN Y . Y . Y B_N VSS . VSS . VSS C_N Y . Y . Y "
          "D_N VSS . VSS . VSS E_N Y . Y",
        p="VDD A AN|VDD AN Y_p4 AN VDD AN Y_p4 B_N Y_p3 B_N Y_p4 B_N Y_p3 C_N Y_p2 C_N Y_p3 C_N Y_p2 "
          "D_N Y_p1 D_N Y_p2 D_N Y_p1 E_N Y E_N Y_p1 E_N Y",
        at={32: 19},
        space={2: 0.34},
    )
    rows.routing = [
        # supplies
        wire("VSS", contact(0, "n_low"), (0, "vss")),
        wire("VSS", contact(right(2), "n_low"), (right(2), "vss")),
        wire("VSS", contact(12, "n_low"), (12, "vss")),
        wire("VSS", contact(24, "n_low"), (24, "vss")),
        wire("VDD", contact(0, "p3", across=True), (0, "vdd")),
        wire("VDD", contact(right(2), "p3", across=True), (right(2), "vdd")),
        wire("VDD", contact(6, "p3", across=True), (6, "vdd")),

        # inverter on A
        wire("A", gate_contact(1, "m_low")),
        pin("A", 1, "m_pin", "m_high"),
        wire("AN", contact(2, "n_high"), contact(2, "p1")),
        wire("AN", (2, "m_high"), gate_contact(3, "m_high")),
        poly("AN", (3, "bar_p"), (7, "bar_p")),

        # NOR5 inputs
        poly("B_N", (9, "bar_p"), (13, "bar_p")),
        poly("C_N", (15, "bar_p"), (19, "bar_p")),
        poly("D_N", (21, "bar_p"), (25, "bar_p")),
        poly("E_N", (27, "bar_p"), (31, "bar_p")),
        wire("B_N", gate_contact(11, "m_high"), (track(8), "m_high")),
        wire("C_N", gate_contact(17, "m_high"), (track(11), "m_high")),
        wire("D_N", gate_contact(23, "m_high"), (track(14), "m_high")),
        wire("E_N", gate_contact(29, "m_high"), (track(17), "m_high")),
        pin("B_N", 8, "m_pin", "m_high"),
        pin("C_N", 11, "m_pin", "m_high"),
        pin("D_N", 14, "m_pin", "m_high"),
        pin("E_N", 17, "m_pin", "m_high"),

        # PMOS stack nodes
        wire("Y_p4", contact(4, "p1"), contact(8, "p1"), contact(12, "p1")),
        wire("Y_p3", contact(10, "p2"), contact(14, "p2"), contact(18, "p2")),
        wire("Y_p2", contact(16, "p1"), contact(20, "p1"), contact(24, "p1")),
        wire("Y_p1", contact(22, "p2"), contact(26, "p2"), contact(30, "p2")),

        # output
        wire("Y", contact(6, "n_high"), contact(18, "n_high"), contact(30, "n_high"), contact(32, "n_high")),
        wire("Y", contact(28, "p1"), contact(32, "p1")),
        wire("Y", contact(32, "n_high"), contact(32, "p1")),
        pin("Y", 19, "n_high", "p1"),
    ]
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
    # outputs cross both inputs in Metal1. That costs a little width per
    # finger, and the second fingers bring the stacks back within the rule.
    rows = Rows(
        n="G_N_n1 A G_N A G_N_n1 B VSS A T_N B VSS . VSS|P A P_n1 A P TN VSS B P_n1|VSS A TN B VSS . VSS",
        p="VDD A G_N . G_N B VDD|T_N A T_N_p1 B VDD B T_N_p1|VDD A P_p1 TN P TN P_p1 B VDD|TN A TN_p1 B VDD B TN_p1",
        channel_n=True,
        channel_p=True,
        at={2: 2, 8: 7, (12, "right"): 11},
        space={2: 0.40, 17: 0.39},
    )
    rows.routing = [
        # inputs in poly
        poly("A", *[(column, "channel_n") for column in (1, 3, 7, 13, 15, 21)]),
        poly("B", *[(column, "channel_p") for column in (5, 9, 11, 19, 23, 25)]),
        poly("TN", (15, "bar_p"), (17, "bar_p")),
        wire("A", gate_contact(1, "mid")),
        wire("B", gate_contact(5, "mid"), (track(4), "mid")),
        pin("A", 1, "pin_low", "pin_high"),
        pin("B", 4, "pin_low", "pin_high"),

        # supplies
        wire("VSS", contact(6, "n_low"), (6, "vss")),
        wire("VSS", contact(10, "n_low"), (10, "vss")),
        wire("VSS", contact(18, "n_low"), (18, "vss")),
        wire("VSS", contact(right(20), "n_low"), (right(20), "vss")),
        wire("VSS", contact(24, "n_low"), (24, "vss")),
        wire("VDD", contact(0, "p3", across=True), (0, "vdd")),
        wire("VDD", contact(6, "p3", across=True), (6, "vdd")),
        wire("VDD", contact(10, "p3", across=True), (10, "vdd")),
        wire("VDD", contact(right(12), "p3", across=True), (right(12), "vdd")),
        wire("VDD", contact(20, "p3", across=True), (20, "vdd")),
        wire("VDD", contact(24, "p3", across=True), (24, "vdd")),

        # generate
        wire("G_N_n1", contact(0, "n_low"), contact(4, "n_low")),
        wire("G_N", contact(2, "n_high"), contact(2, "p1")),
        pin("G_N", 2, "n_high", "p1"),

        # transmit
        wire("T_N", contact(8, "n_low"), contact(8, "n_high"), (8, "mid"), (right(6), "mid"), contact(right(6), "p1")),
        wire("T_N_p1", contact(8, "p1"), contact(12, "p1")),
        pin("T_N", 7, "n_low", "mid"),

        # inner transmit for the XOR
        wire("TN", contact(22, "n_high"), (22, "mid"), gate_contact(17, "mid")),
        wire("TN", contact(right(20), "p1"), (right(20), "mid")),
        wire("TN_p1", contact(22, "p1"), contact(26, "p1")),

        # propagate
        wire("P", contact(right(12), "n_low"), contact(16, "n_low")),
        wire("P", contact(right(12), "n_low"), (right(12), "mid"), (16, "mid"), contact(16, "p1", across=True)),
        pin("P", 11, "n_low", "mid"),
        wire("P_n1", contact(14, "n_high"), contact(20, "n_high")),
        wire("P_p1", contact(14, "p2"), contact(18, "p2")),
    ]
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


CELLS = {
    "ling_pg_1": ling_pg_1,
    "ling_mand_1": ling_mand_1,
}


def cell(name):
    try:
        factory = CELLS[name]
    except KeyError:
        raise DescriptionError(f"unknown cell {name!r}; the library has {', '.join(sorted(CELLS))}") from None
    return factory()
