import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("ldi_cells", ROOT / "scripts" / "ldi_cells.py")
ldi_cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ldi_cells)


@pytest.mark.parametrize("name", sorted(ldi_cells.ROWS))
def test_committed_cell_is_generated(name):
    lines = ldi_cells.read_source(ldi_cells.SOURCE)
    assert (ROOT / "cells" / f"{name}.spice").read_text() == ldi_cells.cell_text(name, ldi_cells.ROWS[name], lines)


def test_capacitor_units_keep_the_area():
    lines = ldi_cells.read_source(ldi_cells.SOURCE)
    text = ldi_cells.cell_text("ldi1", ldi_cells.ROWS["ldi1"], lines)
    units = [line for line in text.splitlines() if line.startswith("xcs")]
    side = float(units[0].split("w=")[1].split()[0])
    area = len(units) * side ** 2
    row = ldi_cells.ROWS["ldi1"]
    assert abs(area / (row["cap_w"] * row["cap_l"]) - 1) < 0.005
    assert side <= 30


def test_misspelt_parameter_fails():
    lines = ldi_cells.read_source(ldi_cells.SOURCE)
    with pytest.raises(ValueError):
        ldi_cells.cell_text("ldi1", {"cap_w": 181.1, "capl": 181.1}, lines)
