"""Cell groups and table entries read from Liberty text, for tests that check
Liberty files against a second source."""

import re


def cell_group(liberty, name):
    start = liberty.index(f"  cell ({name}) {{")
    end = liberty.find("\n  cell (", start + 1)
    return liberty[start:end if end > 0 else len(liberty)]


def table_entry(group, kind, row, column):
    """Entry (row, column) of the first table of this kind in the group."""
    body = group[group.index(f"{kind} ("):]
    values = re.search(r"values \((.*?)\);", body, re.S).group(1)
    rows = [[float(value) for value in line.split(",")] for line in re.findall(r'"([^"]+)"', values)]
    return rows[row][column]


def timing_group(liberty, name, pin):
    """The first timing group of the cell whose related pin is this one."""
    group = cell_group(liberty, name)
    start = group.index(f'related_pin : "{pin}";')
    end = group.find("timing () {", start)
    return group[start:end if end > 0 else len(group)]
