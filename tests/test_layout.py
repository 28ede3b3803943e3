# ---------------------------------------------------------------------------
# tests/test_layout.py  layout width table against the schematics
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import ns_layout  # noqa: E402

DEVICE = re.compile(r"^X(\w+)\s.*\bsg13_lv_[np]mos\b.*?\bw=([\d.]+)u.*?\bl=([\d.]+)u", re.I | re.M)


def sizes(path, names):
    """{table name: {(w, l), ...}} of every sg13_lv MOSFET in a SPICE file; XPU1 and XPU2 both count as PU."""
    found = {}
    for name, width, length in DEVICE.findall(path.read_text()):
        name = name.upper() if name.upper() in names else name.upper().rstrip("0123456789")
        found.setdefault(name, set()).add((float(width), float(length)))
    if not found:
        raise ValueError(f"{path} holds no sg13_lv MOSFET")
    return found


def expect(table, length):
    return {name: {(width, length)} for name, width in table.items()}


# ---------------------------------------------------------------------------
# Bit cells
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell, file", [("ns_cell", "ns_cell.sp"), ("ns_cell", "ns_refcell.sp"),
                                        ("ns_conv6t", "ns_conv6t.sp")])
def test_width_table_matches_schematic(cell, file):
    table = ns_layout.WIDTHS[cell]
    assert sizes(ROOT / "spice" / file, table) == expect(table, ns_layout.LENGTH)


def test_width_sums_are_equal():
    cell, conv = ns_layout.WIDTHS["ns_cell"], ns_layout.WIDTHS["ns_conv6t"]
    asymmetric = max(cell["N1"], cell["NA"]) + cell["P1"] + cell["P2"] + max(cell["N2"], cell["NR"])
    conventional = 2 * (max(conv["PD"], conv["PG"]) + conv["PU"])
    assert asymmetric == pytest.approx(1.20) and conventional == pytest.approx(1.20)


def test_changed_width_is_caught(tmp_path):
    text = (ROOT / "spice" / "ns_cell.sp").read_text().replace("w=0.52u", "w=0.54u")
    (tmp_path / "ns_cell.sp").write_text(text)
    table = ns_layout.WIDTHS["ns_cell"]
    assert sizes(tmp_path / "ns_cell.sp", table) != expect(table, ns_layout.LENGTH)


def test_file_without_devices_fails(tmp_path):
    (tmp_path / "empty.sp").write_text("* no devices\n.subckt empty A B\n.ends empty\n")
    with pytest.raises(ValueError):
        sizes(tmp_path / "empty.sp", ns_layout.WIDTHS["ns_cell"])


# ---------------------------------------------------------------------------
# Cell frame
# ---------------------------------------------------------------------------

def test_frame_grows_with_a_wider_pull_down():
    roles = ns_layout.cell_roles("ns_cell")
    wider = dict(roles, DL=roles["DL"] + 0.1)
    assert ns_layout.cell_frame(wider)["width"] == pytest.approx(ns_layout.cell_frame(roles)["width"] + 0.1)
