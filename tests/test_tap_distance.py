# ---------------------------------------------------------------------------
# test_tap_distance.py : worst diffusion-to-tie distance of placed rows
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import tap_distance  # noqa: E402
from rulecheck import load, lookup  # noqa: E402

RULES = ROOT / "rules" / "jutick.toml"
PLACED = ROOT / "tests" / "cases" / "taps" / "core_fe_placed.def"
CELLS = ("JU_INV_X1", "JU_DLY_TDC_X1", "JU_TAP", "JU_FILL1")
LEF = [ROOT / "build" / "lef" / f"{cell}.lef" for cell in CELLS]
GDS = [ROOT / "build" / "gds" / f"{cell}.gds" for cell in CELLS]

DATA = load(RULES)
SITE = lookup(DATA, "site.width")
HEIGHT = lookup(DATA, "site.height")
LIMIT = min(lookup(DATA, "LU.a"), lookup(DATA, "LU.b"))
ACTIV_EDGE = lookup(DATA, "template.activ_edge")
TIE_LEFT = lookup(DATA, "taps.tie_left")
TIE_WIDTH = lookup(DATA, "taps.tie_width")


# ===========================================================================
# Helpers
# ===========================================================================
def run(tmp_path, def_file):
    report = tmp_path / "taps.txt"
    status = tap_distance.main(["--rules", str(RULES), "--def", str(def_file),
                                "--lef", *map(str, LEF), "--gds", *map(str, GDS),
                                "--report", str(report)])
    text = report.read_text() if report.exists() else ""
    return status, text


def worst_of(text):
    line = [item for item in text.splitlines() if item.startswith("worst ")][0]
    return float(line.split(" um")[0].split()[-1]), line


def write_def(tmp_path, rows, components, declared=None, name="case.def"):
    """A DEF of whole rows of the site; rows are (sites, orientation), components
    (name, master, site index, row index)."""
    lines = ["VERSION 5.8 ;", "DESIGN case ;", "UNITS DISTANCE MICRONS 1000 ;",
             f"DIEAREA ( 0 0 ) ( 100000 {int(round(len(rows) * HEIGHT * 1000))} ) ;"]
    for index, (sites, orient) in enumerate(rows):
        lines.append(f"ROW ROW_{index} jutick 0 {int(round(index * HEIGHT * 1000))} {orient} "
                     f"DO {sites} BY 1 STEP {int(round(SITE * 1000))} 0 ;")
    count = len(components) if declared is None else declared
    lines.append(f"COMPONENTS {count} ;")
    for name_, master, site, row in components:
        orient = rows[row][1] if row < len(rows) else "N"
        lines.append(f"    - {name_} {master} + PLACED ( {int(round(site * SITE * 1000))} "
                     f"{int(round(row * HEIGHT * 1000))} ) {orient} ;")
    lines += ["END COMPONENTS", "END DESIGN"]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


# ===========================================================================
# The placed block
# ===========================================================================
def test_placed_block_passes(tmp_path):
    status, text = run(tmp_path, PLACED)
    assert status == 0, text
    assert text.rstrip().endswith("PASS")


def test_placed_block_worst_against_hand_calculation(tmp_path):
    # ROW_1 (FS) starts at x = 2.40 with no tap of its own until 37.44 um in;
    # its NMOS band, 7.78 to 8.52 um, is nearest the substrate tie of the
    # ROW_2 tap at 21.12 um, whose tie Activ starts 0.30 um above that row.
    status, text = run(tmp_path, PLACED)
    distance, line = worst_of(text)
    dx = (21.12 + TIE_LEFT) - (2.40 + ACTIV_EDGE)
    dy = (3 * HEIGHT + lookup(DATA, "taps.substrate_tie_bottom")) - (3 * HEIGHT - lookup(DATA, "template.nmos_activ_top"))
    assert "ROW_1" in line and "ndiff" in line
    assert distance == pytest.approx(math.hypot(dx, dy), abs=0.01)
    assert distance == pytest.approx(19.232, abs=0.001)


# ===========================================================================
# Rows at the limit
# ===========================================================================
# A tap at the row start: the last diffusion, ACTIV_EDGE inside the row's
# end, is sites * SITE - ACTIV_EDGE - (TIE_LEFT + TIE_WIDTH) from the tie.
def longest_row():
    return math.floor((LIMIT + ACTIV_EDGE + TIE_LEFT + TIE_WIDTH) / SITE)


def fill_row(sites, taps, row=0):
    components = [(f"tap{row}_{site}", "JU_TAP", site, row) for site in taps]
    taken = {site + offset for site in taps for offset in range(3)}
    components += [(f"fill{row}_{site}", "JU_FILL1", site, row) for site in range(sites) if site not in taken]
    return components


def test_longest_row_is_the_hand_value():
    assert longest_row() == 43
    assert 43 * SITE - ACTIV_EDGE - (TIE_LEFT + TIE_WIDTH) == pytest.approx(19.665)


def test_row_as_long_as_the_distance_allows_passes(tmp_path):
    sites = longest_row()
    status, text = run(tmp_path, write_def(tmp_path, [(sites, "N")], fill_row(sites, [0])))
    distance, _ = worst_of(text)
    assert status == 0, text
    assert distance == pytest.approx(sites * SITE - ACTIV_EDGE - TIE_LEFT - TIE_WIDTH, abs=0.01)


def test_row_one_site_longer_fails(tmp_path):
    sites = longest_row() + 1
    status, text = run(tmp_path, write_def(tmp_path, [(sites, "N")], fill_row(sites, [0])))
    distance, _ = worst_of(text)
    assert status == 1
    assert distance == pytest.approx(20.145, abs=0.01)
    assert "FAIL" in text


def test_row_one_site_longer_fails_with_the_tap_at_its_end(tmp_path):
    sites = longest_row() + 1
    status, text = run(tmp_path, write_def(tmp_path, [(sites, "FS")], fill_row(sites, [sites - 3])))
    assert status == 1
    assert worst_of(text)[0] == pytest.approx(20.145, abs=0.01)


# ===========================================================================
# The worst of several rows, in both orders
# ===========================================================================
@pytest.mark.parametrize("order", [(30, 40), (40, 30)])
def test_worst_row_is_found_in_either_order(tmp_path, order):
    rows = [(order[0], "N"), (order[1], "FS")]
    components = fill_row(order[0], [0], 0) + fill_row(order[1], [0], 1)
    status, text = run(tmp_path, write_def(tmp_path, rows, components))
    distance, line = worst_of(text)
    longer = order.index(40)
    assert status == 0
    assert f"ROW_{longer}" in line
    assert distance == pytest.approx(40 * SITE - ACTIV_EDGE - TIE_LEFT - TIE_WIDTH, abs=0.01)


def test_neighbour_row_ties_count_only_across_a_shared_rail(tmp_path):
    # ROW_1 (FS) shares its VDD rail with ROW_0, so ROW_0's NWell tie serves
    # it; its NMOS band needs a substrate tie, which ROW_0's tap also gives.
    rows = [(40, "N"), (40, "FS")]
    components = fill_row(40, [0], 0) + fill_row(40, [], 1)
    status, text = run(tmp_path, write_def(tmp_path, rows, components))
    assert status == 0, text
    rows = [(40, "N"), (40, "FS"), (40, "N")]
    components = fill_row(40, [], 0) + fill_row(40, [], 1) + fill_row(40, [0], 2)
    status, text = run(tmp_path, write_def(tmp_path, rows, components, name="far.def"))
    assert status == 1
    assert "no tie" in text


# ===========================================================================
# Inputs that must fail
# ===========================================================================
def test_def_without_tap_fails(tmp_path):
    status, text = run(tmp_path, write_def(tmp_path, [(20, "N")], fill_row(20, [])))
    assert status == 1
    assert "no tie" in text


def test_missing_def_fails(tmp_path, capsys):
    status, _ = run(tmp_path, tmp_path / "none.def")
    assert status == 1
    assert "no such DEF" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("END COMPONENTS\n", "", 1), "component not understood"),
    (lambda text: text.replace("+ PLACED ( 0 0 ) N ;", "+ PLACED ( 0 0 N ;", 1), "placement"),
    (lambda text: text.replace("+ PLACED ( 0 0 ) N", "+ UNPLACED", 1), "not placed"),
    (lambda text: text.replace("+ PLACED ( 0 0 ) N", "+ PLACED ( 0 0 ) E", 1), "orientation"),
    (lambda text: text.replace("COMPONENTS 18 ;", "COMPONENTS 19 ;", 1), "declares 19"),
    (lambda text: text.replace("UNITS DISTANCE MICRONS 1000 ;", "", 1), "UNITS"),
    (lambda text: text.replace("JU_TAP", "JU_NOCELL", 1), "no LEF"),
    (lambda text: text.replace("DO 20 BY 1", "DO x BY 1", 1), "whole number"),
    (lambda text: text.replace("ROW ROW_0", "ROW", 1), "ROW not understood"),
    (lambda text: text.replace("END DESIGN", "END", 1), "END with no name"),
    (lambda text: text.replace(" ;\nEND COMPONENTS", "\nEND COMPONENTS", 1), "not closed"),
])
def test_garbled_def_fails(tmp_path, capsys, change, message):
    path = write_def(tmp_path, [(20, "N")], fill_row(20, [0]))
    path.write_text(change(path.read_text()))
    status, _ = run(tmp_path, path)
    assert status == 1
    assert message in capsys.readouterr().err


def test_component_in_no_row_fails(tmp_path, capsys):
    path = write_def(tmp_path, [(20, "N")], fill_row(20, [0]) + [("stray", "JU_INV_X1", 0, 3)])
    status, _ = run(tmp_path, path)
    assert status == 1
    assert "in no row" in capsys.readouterr().err


# ===========================================================================
# Wells and placements that must fail
# ===========================================================================
def test_cell_in_an_unfilled_gap_has_no_tie(tmp_path):
    # the inverter's NWell is an island of its own, away from the tap's
    components = [("tap", "JU_TAP", 0, 0), ("lone", "JU_INV_X1", 30, 0)]
    status, text = run(tmp_path, write_def(tmp_path, [(40, "N")], components))
    assert status == 1
    assert "lone pdiff" in text and "no tie" in text


def test_cell_flipped_against_its_row_fails(tmp_path, capsys):
    path = write_def(tmp_path, [(20, "FS")], fill_row(20, [0]))
    path.write_text(path.read_text().replace(") FS ;", ") N ;", 1))
    status, _ = run(tmp_path, path)
    assert status == 1
    assert "a row of FS" in capsys.readouterr().err


@pytest.mark.parametrize("old, new", [("( 0 0 ) N", "( 0 960 ) N"), ("( 0 0 ) N", "( 90000 0 ) N")])
def test_cell_off_its_row_fails(tmp_path, capsys, old, new):
    path = write_def(tmp_path, [(20, "N")], fill_row(20, [0]))
    path.write_text(path.read_text().replace(old, new, 1))
    status, _ = run(tmp_path, path)
    assert status == 1
    assert "is in no row" in capsys.readouterr().err


def test_row_of_another_orientation_fails(tmp_path, capsys):
    path = write_def(tmp_path, [(20, "S")], fill_row(20, [0]))
    status, _ = run(tmp_path, path)
    assert status == 1
    assert "rows are N or FS" in capsys.readouterr().err


@pytest.mark.parametrize("orient, expected", [
    ("N", (10.1, 20.2, 10.5, 20.9)),
    ("FN", (10.94, 20.2, 11.34, 20.9)),
    ("FS", (10.1, 22.04, 10.5, 22.74)),
    ("S", (10.94, 22.04, 11.34, 22.74)),
])
def test_placement_mirrors_a_shape(orient, expected):
    placed = tap_distance.place((0.1, 0.2, 0.5, 0.9), {"x": 10.0, "y": 20.0, "orient": orient}, (1.44, 2.94))
    assert placed == pytest.approx(expected)


# ===========================================================================
# Views that must fail
# ===========================================================================
def test_garbled_lef_size_fails(tmp_path, capsys):
    lef = tmp_path / "JU_TAP.lef"
    lef.write_text((ROOT / "build" / "lef" / "JU_TAP.lef").read_text().replace("SIZE 1.44 BY", "SIZE 1.44x BY"))
    with pytest.raises(tap_distance.InputError, match="SIZE not understood"):
        tap_distance.read_sizes([lef])


def test_site_after_a_macro_keeps_its_size(tmp_path):
    lef = tmp_path / "JU_TAP.lef"
    text = (ROOT / "build" / "lef" / "JU_TAP.lef").read_text().replace(
        "END LIBRARY", "SITE other\n  SIZE 9.99 BY 2.94 ;\nEND other\n\nEND LIBRARY")
    lef.write_text(text)
    assert tap_distance.read_sizes([lef]) == {"JU_TAP": (1.44, 2.94)}


def test_empty_statement_in_def_fails(tmp_path, capsys):
    path = write_def(tmp_path, [(20, "N")], fill_row(20, [0]))
    path.write_text(path.read_text().replace("DESIGN case ;", "DESIGN case ;;", 1))
    status, _ = run(tmp_path, path)
    assert status == 1
    assert "empty statement" in capsys.readouterr().err


@pytest.mark.parametrize("content", [None, b"not a GDS file"])
def test_missing_or_garbled_gds_fails(tmp_path, content):
    gds = tmp_path / "JU_TAP.gds"
    if content is not None:
        gds.write_bytes(content)
    layers = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0)}
    with pytest.raises(tap_distance.InputError, match="no such GDS|unreadable GDS"):
        tap_distance.read_cells([gds], layers)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(tap_distance.InputError, match="no such LEF"):
        tap_distance.read_sizes([tmp_path / "none.lef"])
