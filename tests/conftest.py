import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def drawn(tmp_path_factory):
    """Every library cell drawn into a scratch folder: name -> (cell, layout, gds path)."""
    from ling.generate import draw
    from ling.library import CELLS, cell

    folder = tmp_path_factory.mktemp("gds")
    result = {}
    for name in sorted(CELLS):
        description = cell(name)
        layout = draw(description)
        path = folder / f"{name}.gds"
        layout.to_gds(path)
        result[name] = (description, layout, path)
    return result


@pytest.fixture(scope="session")
def built():
    """A file that make test builds before the tests, or a failure that says so."""
    def path_of(relative):
        path = ROOT / relative
        if not path.exists():
            pytest.fail(f"{relative} is missing; make test builds it (make views, make block)", pytrace=False)
        return path
    return path_of
