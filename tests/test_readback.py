# ---------------------------------------------------------------------------
# test_readback.py : read-back and template check of cell layouts
# ---------------------------------------------------------------------------
import json
import random
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "readback.py"
RULES = ROOT / "rules" / "jutick.toml"
CASES = ROOT / "tests" / "cases" / "readback"

with open(RULES, "rb") as handle:
    RULE_DATA = tomllib.load(handle)
LAYERS = {name: tuple(pair) for name, pair in RULE_DATA["layers"].items()}


def rule_nm(section, key):
    item = RULE_DATA[section][key]
    return round((item["value"] if isinstance(item, dict) else item) * 1000)


# ===========================================================================
# Writers of the read-back inputs
# ===========================================================================
def baseline(name):
    with open(CASES / f"{name}.json", encoding="utf-8") as handle:
        return json.load(handle)


def write_gds(listing, path, extra=(), tops=()):
    """GDS of a listing, with each port net's Metal1 repeated on Metal1_pin."""
    layout = kdb.Layout()
    layout.dbu = RULE_DATA["units"]["dbu_um"]
    top = layout.create_cell(listing["cell"])
    ports = {port["name"] for port in listing["ports"]}

    for shape in list(listing["shapes"]) + list(extra):
        box = kdb.Box(*shape["rect"])
        top.shapes(layout.layer(*LAYERS[shape["layer"]])).insert(box)
        if shape["layer"] == "Metal1" and shape.get("net") in ports:
            top.shapes(layout.layer(*LAYERS["Metal1_pin"])).insert(box)

    for label in listing["labels"]:
        text = kdb.Text(label["text"], kdb.Trans(kdb.Vector(label["x"], label["y"])))
        top.shapes(layout.layer(*LAYERS[label["layer"]])).insert(text)

    for name in tops:
        layout.create_cell(name)
    layout.write(str(path))


def obstruction_lines(obstructions):
    """OBS section of (layer, rect in nm) pairs, or of raw lines."""
    lines = []
    layer = None
    for item in obstructions:
        if isinstance(item, str):
            lines.append(f"    {item}\n")
            continue
        if item[0] != layer:
            layer = item[0]
            lines.append(f"    LAYER {layer} ;\n")
        lines.append("      RECT {:.3f} {:.3f} {:.3f} {:.3f} ;\n".format(*(number / 1000 for number in item[1])))
    return "  OBS\n" + "".join(lines) + "  END\n" if lines else ""


# As the generator's LEF writer does, every Metal2 shape of the listing is
# an obstruction unless obstructions are given.
def write_lef(listing, path, size=None, cell_class=None, obstructions=None):
    width, height = size or (listing["width_nm"] / 1000, listing["height_nm"] / 1000)
    name = listing["cell"]
    if obstructions is None:
        obstructions = [("Metal2", shape["rect"]) for shape in listing["shapes"] if shape["layer"] == "Metal2"]
    path.write_text(
        "VERSION 5.8 ;\n"
        f"MACRO {name}\n"
        f"  CLASS {cell_class or listing['class']} ;\n"
        "  ORIGIN 0 0 ;\n"
        f"  SIZE {width:.3f} BY {height:.3f} ;\n"
        "  SYMMETRY X Y ;\n"
        f"  SITE {RULE_DATA['site']['name']} ;\n"
        + obstruction_lines(obstructions) +
        f"END {name}\n"
        "END LIBRARY\n")


def run_readback(tmp_path, listing, gds_extra=(), lef_size=None, tops=(), rules=RULES, obstructions=None):
    listing_path = tmp_path / "cell.json"
    gds_path = tmp_path / "cell.gds"
    lef_path = tmp_path / "cell.lef"
    listing_path.write_text(json.dumps(listing, indent=1))
    write_gds(listing, gds_path, gds_extra, tops)
    write_lef(listing, lef_path, lef_size, obstructions=obstructions)
    return run_paths(listing_path, gds_path, lef_path, rules)


def run_paths(listing_path, gds_path, lef_path, rules=RULES):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--rules", str(rules), "--gds", str(gds_path),
         "--listing", str(listing_path), "--lef", str(lef_path)],
        capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def assert_fails(result, phrase):
    assert result.returncode == 1, result.stdout
    assert phrase in result.stdout
    assert not result.stdout.strip().endswith(": pass")


def assert_passes(result, cell):
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip().splitlines()[-1] == f"readback {cell}: pass"


# ===========================================================================
# Listing edits
# ===========================================================================
def move(listing, layer, old, new):
    hits = [shape for shape in listing["shapes"] if shape["layer"] == layer and shape["rect"] == old]
    assert len(hits) == 1, f"baseline has no single {layer} {old}"
    hits[0]["rect"] = new
    return listing


def add(listing, layer, rect, net=""):
    listing["shapes"].append({"layer": layer, "rect": rect, "net": net})
    return listing


def drop_label(listing, text):
    kept = [label for label in listing["labels"] if label["text"] != text]
    assert len(kept) == len(listing["labels"]) - 1
    listing["labels"] = kept
    return listing


def split_band(listing, left, right, top):
    """Replaces the pSD band of the upper half by three pieces around a window."""
    width, height = listing["width_nm"], listing["height_nm"]
    well_edge = rule_nm("template", "well_edge")
    listing["shapes"] = [shape for shape in listing["shapes"]
                         if not (shape["layer"] == "pSD" and shape["rect"][1] >= well_edge)]
    for rect in ([0, well_edge, left, height], [right, well_edge, width, height], [left, top, right, height]):
        add(listing, "pSD", rect)
    return listing


def core_pin_on_track(track):
    def edit(listing):
        y = track * rule_nm("site", "track_pitch")
        pads = [shape for shape in listing["shapes"] if shape["layer"] == "Metal1" and shape["net"] == "A"]
        assert len(pads) == 1
        pads[0]["rect"] = [615, y - 215, 825, y + 215]
        for label in listing["labels"]:
            if label["text"] == "A":
                label["y"] = y
        return listing
    return edit


def window_side_short(side):
    def edit(listing):
        width = listing["width_nm"]
        keep = rule_nm("taps", "window_side") - 5
        left, right = (keep, width - keep - 5) if side == "left" else (keep + 5, width - keep)
        return split_band(listing, left, right, listing["height_nm"] - rule_nm("taps", "window_top"))
    return edit


def nwell_short(listing):
    overhang = rule_nm("template", "nwell_overhang")
    well_edge = rule_nm("template", "well_edge")
    width, height = listing["width_nm"], listing["height_nm"]
    return move(listing, "NWell", [-overhang, well_edge, width + overhang, height + overhang],
                [-overhang, well_edge, width + overhang - 5, height + overhang])


def rail_short(net):
    def edit(listing):
        half = rule_nm("template", "rail_width") // 2
        centre = 0 if net == "VSS" else listing["height_nm"]
        width = listing["width_nm"]
        return move(listing, "Metal1", [0, centre - half, width, centre + half],
                    [0, centre - half, width - 5, centre + half])
    return edit


def psd_past_outline(listing):
    well_edge = rule_nm("template", "well_edge")
    width, height = listing["width_nm"], listing["height_nm"]
    return move(listing, "pSD", [0, well_edge, width, height], [0, well_edge, width + 5, height])


def remove_activ(rect):
    def edit(listing):
        listing["shapes"] = [shape for shape in listing["shapes"]
                             if not (shape["layer"] == "Activ" and shape["rect"] == rect)]
        return listing
    return edit


# ===========================================================================
# Baselines
# ===========================================================================
@pytest.mark.parametrize("name, cell", [("core", "JU_CASE_INV"), ("tap", "JU_CASE_TAP"),
                                        ("spacer", "JU_CASE_FILL1")])
def test_baseline_passes(tmp_path, name, cell):
    assert_passes(run_readback(tmp_path, baseline(name)), cell)


def test_listing_with_its_own_pin_shapes_passes(tmp_path):
    listing = baseline("core")
    ports = {port["name"] for port in listing["ports"]}
    for shape in list(listing["shapes"]):
        if shape["layer"] == "Metal1" and shape["net"] in ports:
            add(listing, "Metal1_pin", shape["rect"], shape["net"])
    assert_passes(run_readback(tmp_path, listing), "JU_CASE_INV")


def test_listing_pin_shape_off_its_net_fails(tmp_path):
    listing = baseline("core")
    ports = {port["name"] for port in listing["ports"]}
    for shape in list(listing["shapes"]):
        if shape["layer"] == "Metal1" and shape["net"] in ports:
            add(listing, "Metal1_pin", shape["rect"], shape["net"])
    add(listing, "Metal1_pin", [280, 1150, 440, 1370], "A")
    assert_fails(run_readback(tmp_path, listing), "listing Metal1_pin differs from the Metal1 "
                                                  "of its ports, first at (0.280, 1.150)-(0.440, 1.370) um")


# ===========================================================================
# Limits, each applied to the listing and the GDS alike
# ===========================================================================
@pytest.mark.parametrize("top, passes", [(2850, True), (2860, False)])
def test_gate_poly_top(tmp_path, top, passes):
    listing = move(baseline("core"), "GatPoly", [655, 120, 785, 2820], [655, 120, 785, top])
    result = run_readback(tmp_path, listing)
    if passes:
        assert_passes(result, "JU_CASE_INV")
    else:
        assert_fails(result, "GatPoly past the poly edge at (0.655, 2.850)-(0.785, 2.860) um")


# Other-net Metal1 beside the landing of pin A, near and far in both orders.
@pytest.mark.parametrize("gap, passes", [(180, True), (175, False)])
@pytest.mark.parametrize("near_first", [True, False])
def test_landing_space_to_other_metal(tmp_path, gap, passes, near_first):
    near = [615 - gap - 160, 980, 615 - gap, 1545]
    far = [95, 980, 255, 1545]
    listing = baseline("core")
    for rect in ([near, far] if near_first else [far, near]):
        add(listing, "Metal1", rect, "n1")
    result = run_readback(tmp_path, listing)
    if passes:
        assert_passes(result, "JU_CASE_INV")
    else:
        assert_fails(result, "pin A has no Via1 landing")
        assert "lies closer than 0.180 um to other Metal1 (0.280, 0.980)-(0.440, 1.545) um" in result.stdout


# Track 6 lies too near the VDD rail for a landing, so only its absence
# from the message shows that the track was never tried.
def test_pin_only_on_track_6_fails(tmp_path):
    result = run_readback(tmp_path, core_pin_on_track(6)(baseline("core")))
    assert_fails(result, "FAIL  landing      pin A has no Via1 landing on a Metal2 track and tracks 2 to 5, "
                         "Metal1 (0.615, 2.305)-(0.825, 2.735) um\n")


# Faults drawn into the listing and its GDS alike
FAULTS = [
    ("nwell overhang short", "core", nwell_short,
     "NWell differs from (-0.240, 1.470)-(1.680, 3.180) um, first at (1.675, 1.470)-(1.680, 3.180) um"),
    ("pSD past outline", "core", psd_past_outline,
     "pSD outside the cell outline at (1.440, 1.470)-(1.445, 2.940) um"),
    ("pin only on track 1", "core", core_pin_on_track(1),
     "pin A has no Via1 landing on a Metal2 track and tracks 2 to 5"),
    ("pSD window in core", "core", lambda listing: split_band(listing, 400, 1040, 2630),
     "pSD window outside a WELLTAP cell"),
    ("pSD window in spacer", "spacer", lambda listing: split_band(listing, 100, 380, 2630),
     "pSD window outside a WELLTAP cell"),
    ("tap window left short", "tap", window_side_short("left"), "0.395 um of band at the left"),
    ("tap window right short", "tap", window_side_short("right"), "0.395 um of band at the right"),
    ("tap window top short", "tap", lambda listing: split_band(listing, 400, 1040, 2635),
     "0.305 um of band above it"),
    ("VSS rail short", "core", rail_short("VSS"), "VSS rail (0.000, -0.150)-(1.440, 0.150) um not covered"),
    ("VDD rail short", "core", rail_short("VDD"), "VDD rail (0.000, 2.790)-(1.440, 3.090) um not covered"),
    ("label missing", "core", lambda listing: drop_label(listing, "Y"), "no Metal1 label for port Y"),
    ("off grid", "core", lambda listing: move(listing, "Metal1", [355, 0, 515, 650], [355, 0, 517, 650]),
     "GDS Metal1 point (0.517, 0.650) um is off the 0.005 um grid"),
    ("Metal2 pad on a pin", "core", lambda listing: add(listing, "Metal2", [1095, 1535, 1305, 1825], "Y"),
     "Metal2 strap (1.095, 1.535)-(1.305, 1.825) um is 0.210 um wide, routes.metal2_width is 0.200 um"),
    ("NMOS Activ above its band", "core",
     lambda listing: move(listing, "Activ", [285, 300, 1235, 740], [285, 300, 1235, 1045]),
     "NMOS Activ outside its band"),
    ("PMOS Activ at the side", "core",
     lambda listing: move(listing, "Activ", [285, 1960, 1235, 2640], [175, 1960, 1235, 2640]),
     "PMOS Activ outside its band"),
    ("Activ past the edge", "tap",
     lambda listing: move(listing, "Activ", [570, 300, 870, 1040], [100, 300, 870, 1040]),
     "Activ past the diffusion edge"),
    ("Metal1 past the edge", "core",
     lambda listing: move(listing, "Metal1", [1005, 1535, 1305, 1825], [1005, 1535, 1355, 1825]),
     "Metal1 past the metal edge"),
    ("tap without NWell tie", "tap", remove_activ([570, 1710, 870, 2600]), "no N+ Activ in NWell"),
    ("tap without substrate tie", "tap", remove_activ([570, 300, 870, 1040]), "no P+ Activ outside NWell"),
    ("substrate pSD too low", "tap",
     lambda listing: move(listing, "pSD", [540, 270, 900, 1070], [540, 150, 900, 1070]),
     "substrate tie pSD too close to the cell edge"),
    ("substrate pSD too high", "tap",
     lambda listing: move(listing, "pSD", [540, 270, 900, 1070], [540, 270, 900, 1165]),
     "substrate tie pSD too close to the cell edge or above its limit"),
    ("pSD below the well edge in core", "core", lambda listing: add(listing, "pSD", [285, 300, 1235, 740]),
     "pSD below the well edge in a non-tap cell"),
    ("Activ in spacer", "spacer", lambda listing: add(listing, "Activ", [150, 300, 330, 740]),
     "SPACER cell holds Activ"),
]


@pytest.mark.parametrize("name, fault, phrase", [(case[1], case[2], case[3]) for case in FAULTS],
                         ids=[case[0] for case in FAULTS])
def test_fault_in_listing_and_gds_fails(tmp_path, name, fault, phrase):
    assert_fails(run_readback(tmp_path, fault(baseline(name))), phrase)


def test_substrate_pSD_at_its_limits_passes(tmp_path):
    inset, top = rule_nm("taps", "substrate_inset"), rule_nm("taps", "substrate_top")
    listing = baseline("tap")
    move(listing, "pSD", [540, 270, 900, 1070], [inset, inset, listing["width_nm"] - inset, top])
    assert_passes(run_readback(tmp_path, listing), "JU_CASE_TAP")


def test_lef_size_off_by_5nm_fails(tmp_path):
    listing = baseline("core")
    result = run_readback(tmp_path, listing, lef_size=(1.445, 2.94))
    assert_fails(result, "LEF SIZE 1.445 BY 2.94, boundary 1.440 BY 2.940")


def test_lef_class_other_than_listing_fails(inputs):
    listing = baseline("core")
    write_lef(listing, inputs["lef"], cell_class="CORE SPACER")
    assert_fails(run_paths(inputs["listing"], inputs["gds"], inputs["lef"]),
                 "LEF CLASS CORE SPACER, listing class CORE")


def test_shape_only_in_gds_fails(tmp_path):
    extra = [{"layer": "Metal1", "rect": [100, 1000, 260, 1100], "net": ""}]
    result = run_readback(tmp_path, baseline("core"), gds_extra=extra)
    assert_fails(result, "Metal1 in GDS, not in listing, at (0.100, 1.000)-(0.260, 1.100) um")


def test_metal2_only_in_gds_fails(tmp_path):
    extra = [{"layer": "Metal2", "rect": [1095, 1535, 1305, 1825], "net": ""}]
    result = run_readback(tmp_path, baseline("core"), gds_extra=extra)
    assert_fails(result, "FAIL  xor          Metal2 in GDS, not in listing, at (1.095, 1.535)-(1.305, 1.825) um")
    assert "FAIL  lef          Metal2 at (1.095, 1.535)-(1.305, 1.825) um has no LEF OBS on Metal2" in result.stdout


def test_listing_only_shape_fails(tmp_path):
    listing = baseline("core")
    listing_path = tmp_path / "cell.json"
    write_gds(listing, tmp_path / "cell.gds")
    write_lef(listing, tmp_path / "cell.lef")
    add(listing, "Cont", [1005, 1600, 1165, 1760], "Y")
    listing_path.write_text(json.dumps(listing))
    result = run_paths(listing_path, tmp_path / "cell.gds", tmp_path / "cell.lef")
    assert_fails(result, "Cont in listing, not in GDS, at (1.005, 1.600)-(1.165, 1.760) um")


def write_gds_with_path(listing, path, points, width, gds_listing=None, pins=()):
    """GDS of a listing (or of gds_listing) with one Metal1 path and more Metal1_pin boxes."""
    write_gds(gds_listing or listing, path)
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    wire = kdb.Path([kdb.Point(x, y) for x, y in points], width, 0, 0)
    top.shapes(layout.layer(*LAYERS["Metal1"])).insert(wire)
    for rect in pins:
        top.shapes(layout.layer(*LAYERS["Metal1_pin"])).insert(kdb.Box(*rect))
    layout.write(str(path))


def test_metal1_path_only_in_gds_fails(inputs):
    write_gds_with_path(baseline("core"), inputs["gds"], [(200, 900), (200, 1400)], 100)
    assert_fails(run_paths(inputs["listing"], inputs["gds"], inputs["lef"]),
                 "Metal1 in GDS, not in listing, at (0.150, 0.900)-(0.250, 1.400) um")


# The output strap of Y drawn as a path in the GDS stands for its listed box.
def test_metal1_path_of_a_listed_box_passes(inputs):
    listing = baseline("core")
    strap = [1005, 390, 1165, 2430]
    drawn = json.loads(json.dumps(listing))
    drawn["shapes"] = [shape for shape in drawn["shapes"] if shape["rect"] != strap]
    assert len(drawn["shapes"]) == len(listing["shapes"]) - 1
    write_gds_with_path(listing, inputs["gds"], [(1085, 390), (1085, 2430)], 160, drawn, pins=[strap])
    assert_passes(run_paths(inputs["listing"], inputs["gds"], inputs["lef"]), "JU_CASE_INV")


# Metal1 of port A spans x from 0.615 to 0.825 um.
@pytest.mark.parametrize("x, passes", [(615, True), (610, False), (825, True), (830, False)])
def test_port_label_at_the_edge_of_its_metal(tmp_path, x, passes):
    listing = baseline("core")
    label = next(label for label in listing["labels"] if label["text"] == "A")
    label["x"] = x
    result = run_readback(tmp_path, listing)
    if passes:
        assert_passes(result, "JU_CASE_INV")
    else:
        assert_fails(result, f"label A at ({x / 1000:.3f}, 1.260) um is not on Metal1 of net A")


# pmos_activ_side is 0.18 um; the cell is 1.44 um wide.
@pytest.mark.parametrize("left, right, passes", [
    (180, 1235, True), (175, 1235, False),
    (285, 1260, True), (285, 1265, False), (285, 1290, False),
])
def test_pmos_activ_from_either_side(tmp_path, left, right, passes):
    listing = move(baseline("core"), "Activ", [285, 1960, 1235, 2640], [left, 1960, right, 2640])
    result = run_readback(tmp_path, listing)
    if passes:
        assert_passes(result, "JU_CASE_INV")
    else:
        assert_fails(result, "PMOS Activ outside its band")


# Of several labels missing from the GDS the lowest is named, then the
# leftmost, then the first by text.
LABEL_ORDER = [
    ("by height", [("M", "Metal1_text", 600, 1000), ("Z", "Metal1_text", 1200, 300),
                   ("A", "Metal1_text", 100, 2000), ("K", "Metal1_text", 900, 2500)],
     "label Z on Metal1_text at (1.200, 0.300) um"),
    ("by x", [("A", "Metal1_text", 1200, 500), ("Z", "Metal1_text", 100, 500),
              ("M", "Metal1_text", 600, 500)],
     "label Z on Metal1_text at (0.100, 0.500) um"),
    ("by text", [("D", "Metal1_pin", 300, 500), ("B", "Metal1_pin", 300, 500), ("F", "Metal1_pin", 300, 500),
                 ("A", "Metal1_text", 300, 500), ("C", "Metal1_pin", 300, 500), ("E", "Metal1_pin", 300, 500)],
     "label A on Metal1_text at (0.300, 0.500) um"),
]


@pytest.mark.parametrize("labels, phrase", [(case[1], case[2]) for case in LABEL_ORDER],
                         ids=[case[0] for case in LABEL_ORDER])
def test_first_of_several_listing_only_labels_named(inputs, labels, phrase):
    listing = baseline("core")
    for text, layer, x, y in labels:
        listing["labels"].append({"layer": layer, "text": text, "x": x, "y": y})
    inputs["listing"].write_text(json.dumps(listing))
    result = run_paths(inputs["listing"], inputs["gds"], inputs["lef"])
    assert_fails(result, f"FAIL  labels       {phrase} in listing, not in GDS\n")


# ===========================================================================
# Metal1 area
# ===========================================================================
# A free Metal1 piece beside the straps, drawn as rectangles from its lower
# left corner, and the part of it that must be named with its area.
AREA_CASES = [
    ("just under M1.d", [[0, 0, 295, 305]], ([0, 0, 295, 305], "0.089975")),
    ("exactly M1.d", [[0, 0, 300, 300]], None),
    ("two halves of one piece", [[0, 0, 300, 150], [0, 150, 300, 300]], None),
    ("halves meeting at a corner", [[0, 0, 150, 300], [150, 300, 300, 600]], ([0, 0, 150, 300], "0.045")),
]


@pytest.mark.parametrize("rects, small", [(case[1], case[2]) for case in AREA_CASES],
                         ids=[case[0] for case in AREA_CASES])
@pytest.mark.parametrize("name, cell, left", [("tap", "JU_CASE_TAP", 1000), ("spacer", "JU_CASE_FILL1", 90)])
def test_metal1_piece_area(tmp_path, name, cell, left, rects, small):
    bottom = 1000
    listing = baseline(name)
    for rect in rects:
        add(listing, "Metal1", [left + rect[0], bottom + rect[1], left + rect[2], bottom + rect[3]])
    result = run_readback(tmp_path, listing)
    if small is None:
        assert_passes(result, cell)
        return
    rect, area = small
    corners = [(offset + coordinate) / 1000 for offset, coordinate in zip([left, bottom] * 2, rect)]
    box = "({:.3f}, {:.3f})-({:.3f}, {:.3f}) um".format(*corners)
    assert_fails(result, f"FAIL  area         Metal1 piece {box} has {area} um2, below M1.d 0.09 um2\n")


# ===========================================================================
# Metal2 straps
# ===========================================================================
# The inverter case widened by two sites leaves the Metal2 track at 1.68 um
# free from rail to rail. A node of net n1 sits under each Via1, 0.38 by
# 0.24 um so that it meets M1.d alone, and nodes on neighbouring tracks
# keep M1.b. A node 5 nm to the left still keeps M1.b from Y.
STRAP_X = 1680
NODE = (190, 120)
STRAP = [1580, 690, 1780, 1830]
LOWER_VIA = [1585, 745, 1775, 935]
UPPER_VIA = [1585, 1585, 1775, 1775]


def widened(listing, sites):
    width = listing["width_nm"]
    extra = sites * rule_nm("site", "width")
    overhang = rule_nm("template", "nwell_overhang")
    for shape in listing["shapes"]:
        if shape["rect"][2] in (width, width + overhang):
            shape["rect"][2] += extra
    listing["width_nm"] = width + extra
    return listing


def strap_shapes(first, last, middle=(), x=STRAP_X):
    """Metal2, Via1 and Metal1 nodes of a strap drawn as the generator draws it."""
    pitch = rule_nm("site", "track_pitch")
    half_via = rule_nm("rules", "V1.a") // 2
    half_width = rule_nm("routes", "metal2_width") // 2
    overhang = half_via + rule_nm("routes", "metal2_end_cap")
    shapes = [("Metal2", [x - half_width, first * pitch - overhang, x + half_width, last * pitch + overhang])]
    for track in sorted({first, last, *middle}):
        y = track * pitch
        shapes.append(("Via1", [x - half_via, y - half_via, x + half_via, y + half_via]))
        shapes.append(("Metal1", node(track, x)))
    return shapes


def strap_cell(first=2, last=4, middle=(), net="n1"):
    listing = widened(baseline("core"), 2)
    for layer, rect in strap_shapes(first, last, middle):
        add(listing, layer, rect, net)
    return listing


def node(track, x=STRAP_X):
    y = track * rule_nm("site", "track_pitch")
    return [x - NODE[0], y - NODE[1], x + NODE[0], y + NODE[1]]


def shifted(listing, dx, net="n1"):
    for shape in listing["shapes"]:
        if shape["net"] == net:
            left, bottom, right, top = shape["rect"]
            shape["rect"] = [left + dx, bottom, right + dx, top]
    return listing


def drop(listing, layer, rect):
    kept = [shape for shape in listing["shapes"] if not (shape["layer"] == layer and shape["rect"] == rect)]
    assert len(kept) == len(listing["shapes"]) - 1
    listing["shapes"] = kept
    return listing


def rule_file(tmp_path, *edits):
    """Copy of the rule file with each (pattern, replacement) applied once."""
    text = RULES.read_text()
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        assert count == 1, pattern
    path = tmp_path / "rules.toml"
    path.write_text(text)
    return path


def layout_rule(name, value):
    return rf'^"{re.escape(name)}"(\s*)= [0-9.]+', rf'"{name}"\g<1>= {value}'


def chosen_value(key, value):
    return rf"^({key}\s*= \{{ value = )[0-9.]+", rf"\g<1>{value}"


def failures(result):
    return [line for line in result.stdout.splitlines() if line.startswith("FAIL")]


def messages(result):
    return [line[len("FAIL  ") + 13:] for line in failures(result)]


def assert_fails_with(result, expected):
    """Fails with exactly the expected messages, in order."""
    assert_fails(result, "")
    assert messages(result) == expected


def add_to_gds(path, pair, rect):
    layout = kdb.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(*pair)).insert(kdb.Box(*rect))
    layout.write(str(path))


def um_box(rect):
    return "({:.3f}, {:.3f})-({:.3f}, {:.3f}) um".format(*(number / 1000 for number in rect))


# ---- well-formed straps ---------------------------------------------------
GOOD_STRAPS = [
    ("tracks 2 to 4", dict(first=2, last=4)),
    ("tracks 3 to 5", dict(first=3, last=5)),
    ("tracks 2 to 5", dict(first=2, last=5)),
    ("tracks 2 to 4 with a Via1 on track 3", dict(first=2, last=4, middle=(3,))),
]


@pytest.mark.parametrize("options", [case[1] for case in GOOD_STRAPS], ids=[case[0] for case in GOOD_STRAPS])
def test_good_strap_passes(tmp_path, options):
    assert_passes(run_readback(tmp_path, strap_cell(**options)), "JU_CASE_INV")


# ---- track, width and ends ------------------------------------------------
@pytest.mark.parametrize("dx", [5, -5, 240], ids=["5 nm right", "5 nm left", "half a pitch"])
def test_strap_off_its_track_fails(tmp_path, dx):
    result = run_readback(tmp_path, shifted(strap_cell(), dx))
    moved = [STRAP[0] + dx, STRAP[1], STRAP[2] + dx, STRAP[3]]
    assert_fails_with(result, [f"Metal2 strap {um_box(moved)} is centred at x = {(STRAP_X + dx) / 1000:.3f} um, "
                               "off the Metal2 tracks (0.240 + k * 0.480 um)"])


@pytest.mark.parametrize("left, right", [(1575, 1785), (1585, 1775), (1580, 1785)])
def test_strap_of_the_wrong_width_fails(tmp_path, left, right):
    rect = [left, STRAP[1], right, STRAP[3]]
    result = run_readback(tmp_path, move(strap_cell(), "Metal2", STRAP, rect))
    assert_fails(result, f"FAIL  strap        Metal2 strap {um_box(rect)} is {(right - left) / 1000:.3f} um wide, "
                         "routes.metal2_width is 0.200 um\n")


@pytest.mark.parametrize("rect, end", [
    ([1580, 685, 1780, 1830], "lower"), ([1580, 695, 1780, 1830], "lower"),
    ([1580, 690, 1780, 1825], "upper"), ([1580, 690, 1780, 1835], "upper"),
])
def test_strap_end_cap_off_by_5nm_fails(tmp_path, rect, end):
    result = run_readback(tmp_path, move(strap_cell(), "Metal2", STRAP, rect))
    assert_fails_with(result, [f"Metal2 strap {um_box(rect)}: its {end} end is not "
                               "V1.a / 2 + routes.metal2_end_cap (0.150 um) past a Metal1 track"])


@pytest.mark.parametrize("first, last, track, edge, rect", [
    (1, 3, 1, "bottom", [1580, 270, 1780, 1410]),
    (4, 6, 6, "top", [1580, 1530, 1780, 2670]),
])
def test_strap_ending_on_track_1_or_6_fails(tmp_path, first, last, track, edge, rect):
    result = run_readback(tmp_path, strap_cell(first, last))
    assert_fails(result, f"Metal2 strap {um_box(rect)} ends on track {track}, outside tracks 2 to 5")
    assert f"ends 0.270 um from the {edge} edge, inside routes.metal2_edge_keepout 0.360 um" in result.stdout
    assert "is not centred on a Metal1 track from 2 to 5" in result.stdout


def test_strap_over_no_track_step_fails(tmp_path):
    result = run_readback(tmp_path, strap_cell(3, 3))
    assert_fails(result, "Metal2 strap (1.580, 1.110)-(1.780, 1.410) um spans no track step")


def test_metal2_piece_not_a_rectangle_fails(tmp_path):
    listing = add(strap_cell(), "Metal2", [1780, 1160, 2000, 1360], "n1")
    assert_fails(run_readback(tmp_path, listing),
                 "Metal2 piece (1.580, 0.690)-(2.000, 1.830) um is not one rectangle")


# ---- edge keep-out --------------------------------------------------------
# Strap ends on the tracks lie 0.69 um from the edges at the least, so the
# project's keep-out of 0.36 um is met exactly only by a Metal2 end that
# fails otherwise.
@pytest.mark.parametrize("first, last, old, new, edge, kept", [
    (2, 4, STRAP, [1580, 355, 1780, 1830], "bottom", 355),
    (3, 5, [1580, 1110, 1780, 2250], [1580, 1110, 1780, 2585], "top", 355),
    (2, 4, STRAP, [1580, 360, 1780, 1830], "bottom", None),
    (3, 5, [1580, 1110, 1780, 2250], [1580, 1110, 1780, 2580], "top", None),
])
def test_strap_end_in_the_edge_keepout(tmp_path, first, last, old, new, edge, kept):
    result = run_readback(tmp_path, move(strap_cell(first, last), "Metal2", old, new))
    if kept is None:
        assert_fails(result, "end is not V1.a / 2 + routes.metal2_end_cap")
        assert "metal2_edge_keepout" not in result.stdout
    else:
        assert_fails(result, f"FAIL  strap        Metal2 strap {um_box(new)} ends {kept / 1000:.3f} um from the "
                             f"{edge} edge, inside routes.metal2_edge_keepout 0.360 um\n")


# A keep-out raised to the distance of a track 2 or track 5 strap end puts
# a well-formed strap exactly at the limit and 5 nm inside it.
@pytest.mark.parametrize("keepout, passes", [("0.69", True), ("0.695", False)])
@pytest.mark.parametrize("first, last, edge, rect", [
    (2, 4, "bottom", STRAP), (3, 5, "top", [1580, 1110, 1780, 2250]),
])
def test_strap_at_the_raised_keepout(tmp_path, keepout, passes, first, last, edge, rect):
    rules = rule_file(tmp_path, chosen_value("metal2_edge_keepout", keepout))
    result = run_readback(tmp_path, strap_cell(first, last), rules=rules)
    if passes:
        assert_passes(result, "JU_CASE_INV")
    else:
        assert_fails_with(result, [f"Metal2 strap {um_box(rect)} ends 0.690 um from the {edge} edge, "
                                   "inside routes.metal2_edge_keepout 0.695 um"])


# ---- Via1 -----------------------------------------------------------------
@pytest.mark.parametrize("via, end, point", [(LOWER_VIA, "lower", "(1.680, 0.840)"),
                                             (UPPER_VIA, "upper", "(1.680, 1.680)")])
def test_strap_missing_its_via1_at_one_end_fails(tmp_path, via, end, point):
    result = run_readback(tmp_path, drop(strap_cell(), "Via1", via))
    assert_fails_with(result, [f"Metal2 strap {um_box(STRAP)} has no Via1 at its {end} end, {point} um"])


@pytest.mark.parametrize("rect", [[1580, 740, 1780, 940], [1585, 745, 1780, 940], [1590, 750, 1770, 930]],
                         ids=["large", "5 nm large", "small"])
def test_via1_of_the_wrong_size_fails(tmp_path, rect):
    result = run_readback(tmp_path, move(strap_cell(), "Via1", LOWER_VIA, rect))
    assert_fails(result, f"FAIL  via1         Via1 {um_box(rect)} is not a 0.190 um square (V1.a)\n")
    assert "has no Via1 at its lower end, (1.680, 0.840) um" in result.stdout


def test_via1_off_the_tracks_fails(tmp_path):
    rect = [1585, 955, 1775, 1145]
    result = run_readback(tmp_path, add(strap_cell(), "Via1", rect, "n1"))
    assert_fails(result, f"FAIL  via1         Via1 {um_box(rect)} is not centred on a Metal1 track from 2 to 5\n")


def test_via1_shifted_off_its_strap_centre_fails(tmp_path):
    rect = [1590, 745, 1780, 935]
    result = run_readback(tmp_path, move(strap_cell(), "Via1", LOWER_VIA, rect))
    assert_fails(result, f"FAIL  via1         Via1 {um_box(rect)} lacks its Metal2 enclosure, M2.c 0.005 um on "
                         "two sides and M2.c1 0.050 um on the other two\n")


def test_via1_without_metal2_fails(tmp_path):
    listing = widened(baseline("core"), 2)
    add(listing, "Via1", LOWER_VIA, "n1")
    add(listing, "Metal1", node(2), "n1")
    assert_fails(run_readback(tmp_path, listing), f"FAIL  via1         Via1 {um_box(LOWER_VIA)} lacks its "
                                                  "Metal2 enclosure")


def test_via1_without_metal1_fails(tmp_path):
    result = run_readback(tmp_path, drop(strap_cell(), "Metal1", node(4)))
    assert_fails_with(result, [f"Via1 {um_box(UPPER_VIA)} lacks its Metal1 enclosure, "
                               "V1.c 0.010 um on two sides and V1.c1 0.050 um on the other two"])


# The Metal1 node under the upper Via1 reaches exactly to the left end cap
# of its pad, or stops 5 nm short of it.
@pytest.mark.parametrize("left, passes", [(1535, True), (1540, False)])
def test_via1_metal1_end_cap(tmp_path, left, passes):
    listing = move(strap_cell(), "Metal1", node(4), [left, 1545, 1870, 1815])
    result = run_readback(tmp_path, listing)
    if passes:
        assert_passes(result, "JU_CASE_INV")
    else:
        assert_fails(result, f"Via1 {um_box(UPPER_VIA)} lacks its Metal1 enclosure")


# ---- pin landings ---------------------------------------------------------
def test_strap_on_its_own_pins_landings_fails(tmp_path):
    result = run_readback(tmp_path, strap_cell(net="Y"))
    assert_fails(result, f"FAIL  strap        Metal2 strap {um_box(STRAP)} covers the landing of pin Y "
                         "at (1.680, 0.840) um\n")
    assert f"Metal2 strap {um_box(STRAP)} covers the landing of pin Y at (1.680, 1.680) um" in result.stdout
    assert f"Via1 {um_box(LOWER_VIA)} sits on the landing of pin Y at (1.680, 0.840) um" in result.stdout


def test_strap_near_a_landing_on_each_side_fails(tmp_path):
    listing = strap_cell(3, 4)
    add(listing, "Metal1", node(2), "A")
    add(listing, "Metal1", node(5), "Y")
    result = run_readback(tmp_path, listing)
    strap = um_box([1580, 1110, 1780, 1830])
    assert_fails_with(result, [f"Metal2 strap {strap} is 0.125 um from the Metal2 of a router via on the landing "
                               f"of pin {name} at {point} um, below M2.b 0.210 um"
                               for name, point in (("A", "(1.680, 0.840)"), ("Y", "(1.680, 2.100)"))])


# A landing of Y on track 5 above a strap to track 4: Metal2 0.125 um and
# Via1 0.23 um apart, each checked against a rule file set to that gap and
# 5 nm above it.
@pytest.mark.parametrize("metal2_space, via1_space, phrase", [
    ("0.125", "0.22", None),
    ("0.13", "0.22", f"Metal2 strap {um_box(STRAP)} is 0.125 um from the Metal2 of a router via on the landing of "
                     "pin Y at (1.680, 2.100) um, below M2.b 0.130 um"),
    ("0.125", "0.23", None),
    ("0.125", "0.235", f"Via1 {um_box(UPPER_VIA)} is 0.230 um from a router Via1 on the landing of pin Y at "
                       "(1.680, 2.100) um, below V1.b 0.235 um"),
])
def test_strap_space_to_a_landing(tmp_path, metal2_space, via1_space, phrase):
    rules = rule_file(tmp_path, layout_rule("M2.b", metal2_space), layout_rule("V1.b", via1_space))
    listing = add(strap_cell(), "Metal1", node(5), "Y")
    result = run_readback(tmp_path, listing, rules=rules)
    if phrase is None:
        assert_passes(result, "JU_CASE_INV")
    else:
        assert_fails_with(result, [phrase])


# ---- LEF obstructions -----------------------------------------------------
@pytest.mark.parametrize("obstructions, expected", [
    ([], [f"Metal2 at {um_box(STRAP)} has no LEF OBS on Metal2"]),
    ([("Metal2", [1580, 690, 1780, 1825])],
     ["Metal2 at (1.580, 1.825)-(1.780, 1.830) um has no LEF OBS on Metal2"]),
    ([("Metal2", [1585, 690, 1785, 1830])],
     ["Metal2 at (1.580, 0.690)-(1.585, 1.830) um has no LEF OBS on Metal2",
      "LEF OBS on Metal2 at (1.780, 0.690)-(1.785, 1.830) um covers no drawn Metal2"]),
    ([("Metal2", STRAP), ("Metal2", [240, 690, 440, 1830])],
     ["LEF OBS on Metal2 at (0.240, 0.690)-(0.440, 1.830) um covers no drawn Metal2"]),
    ([("Metal2", STRAP), ("Metal3", STRAP)], ["LEF LAYER Metal3, which a cell must not use"]),
    (["LAYER Metal2 ;", "RECT 1.58 0.69 1.78 ;"], ["garbled OBS line 'RECT 1.58 0.69 1.78 ;'"]),
    (["RECT 1.58 0.69 1.78 1.83 ;"], ["OBS line 'RECT 1.58 0.69 1.78 1.83 ;' comes before any LAYER"]),
    (["LAYER Metal2 ;", "RECT 1.78 0.69 1.58 1.83 ;"],
     ["OBS rectangle 'RECT 1.78 0.69 1.58 1.83 ;' is empty or inverted"]),
    (["LAYER Metal2 ;", "RECT 1.5805 0.69 1.78 1.83 ;"],
     ["LEF OBS RECT 1.5805 0.69 1.78 1.83 on Metal2 is off the database unit",
      f"Metal2 at {um_box(STRAP)} has no LEF OBS on Metal2"]),
], ids=["none", "5 nm short", "5 nm aside", "one more", "on Metal3", "three numbers", "no layer", "inverted",
        "off the unit"])
def test_strap_obstruction_in_the_lef(tmp_path, obstructions, expected):
    assert_fails_with(run_readback(tmp_path, strap_cell(), obstructions=obstructions), expected)


def test_lef_obstruction_without_end_fails(tmp_path):
    run_readback(tmp_path, strap_cell())
    lef = tmp_path / "cell.lef"
    text = lef.read_text()
    assert text.count("  END\n") == 1
    lef.write_text(text.replace("  END\n", ""))
    result = run_paths(tmp_path / "cell.json", tmp_path / "cell.gds", lef)
    assert_fails(result, "FAIL  lef          OBS has no END\n")


def test_metal2_obstruction_in_a_cell_without_metal2_fails(tmp_path):
    result = run_readback(tmp_path, baseline("core"), obstructions=[("Metal2", [1100, 690, 1300, 1830])])
    assert_fails(result, "LEF OBS on Metal2 at (1.100, 0.690)-(1.300, 1.830) um covers no drawn Metal2")


# ---- nothing above Metal2 -------------------------------------------------
def test_metal3_shape_in_gds_fails(tmp_path):
    run_readback(tmp_path, strap_cell())
    add_to_gds(tmp_path / "cell.gds", (30, 0), STRAP)
    result = run_paths(tmp_path / "cell.json", tmp_path / "cell.gds", tmp_path / "cell.lef")
    assert_fails(result, "FAIL  layers       GDS layer 30/0 is not in the rule file\n")


def test_metal3_named_in_the_rule_file_fails(tmp_path):
    rules = rule_file(tmp_path, (r"^(Metal2\s*= \[10, 0\])$", r"\1\nMetal3      = [30, 0]"))
    run_readback(tmp_path, strap_cell())
    add_to_gds(tmp_path / "cell.gds", (30, 0), STRAP)
    listing = add(strap_cell(), "Metal3", STRAP, "n1")
    (tmp_path / "cell.json").write_text(json.dumps(listing))
    result = run_paths(tmp_path / "cell.json", tmp_path / "cell.gds", tmp_path / "cell.lef", rules)
    assert_fails(result, "FAIL  layer use    shapes on Metal3, which a cell must not use\n")


@pytest.mark.parametrize("key, line", [("routes.metal2_edge_keepout", r"^metal2_edge_keepout\s*=.*$"),
                                       ("M2.b", r'^"M2\.b"\s*=.*$'), ("V1.b", r'^"V1\.b"\s*=.*$')])
def test_rule_file_without_a_strap_number_fails(tmp_path, key, line):
    rules = rule_file(tmp_path, (line, ""))
    result = run_readback(tmp_path, strap_cell(), rules=rules)
    assert_fails(result, f"readback: unknown name {key}")


# ===========================================================================
# Missing and garbled inputs
# ===========================================================================
@pytest.fixture
def inputs(tmp_path):
    listing = baseline("core")
    paths = {"listing": tmp_path / "cell.json", "gds": tmp_path / "cell.gds", "lef": tmp_path / "cell.lef"}
    paths["listing"].write_text(json.dumps(listing))
    write_gds(listing, paths["gds"])
    write_lef(listing, paths["lef"])
    return paths


def test_missing_gds_fails(inputs):
    inputs["gds"].unlink()
    assert_fails(run_paths(inputs["listing"], inputs["gds"], inputs["lef"]), "no such GDS")


def test_random_bytes_gds_fails(inputs):
    inputs["gds"].write_bytes(random.Random(3).randbytes(4096))
    assert_fails(run_paths(inputs["listing"], inputs["gds"], inputs["lef"]), "not a GDS stream")


def test_truncated_gds_fails(inputs):
    data = inputs["gds"].read_bytes()
    inputs["gds"].write_bytes(data[:len(data) // 2] + random.Random(5).randbytes(64))
    assert_fails(run_paths(inputs["listing"], inputs["gds"], inputs["lef"]), "unreadable GDS")


def test_garbled_listing_fails(inputs):
    text = inputs["listing"].read_text()
    inputs["listing"].write_text(text[:len(text) // 2])
    assert_fails(run_paths(inputs["listing"], inputs["gds"], inputs["lef"]), "garbled JSON listing")


def test_listing_with_unknown_layer_fails(inputs):
    listing = add(baseline("core"), "Metal9", [0, 0, 100, 100])
    inputs["listing"].write_text(json.dumps(listing))
    assert_fails(run_paths(inputs["listing"], inputs["gds"], inputs["lef"]),
                 "layer Metal9 is not in the rule file")


@pytest.mark.parametrize("key", ["width_nm", "height_nm"])
def test_listing_with_zero_size_fails(inputs, key):
    listing = baseline("core")
    listing[key] = 0
    inputs["listing"].write_text(json.dumps(listing))
    assert_fails(run_paths(inputs["listing"], inputs["gds"], inputs["lef"]),
                 "width_nm and height_nm must be positive")


# JSON false equals 0 in Python, so the boundary would otherwise match the GDS.
def test_listing_with_boolean_coordinate_fails(inputs):
    listing = baseline("core")
    assert listing["shapes"][0]["rect"] == [0, 0, 1440, 2940]
    listing["shapes"][0]["rect"] = [False, False, 1440, 2940]
    inputs["listing"].write_text(json.dumps(listing))
    assert_fails(run_paths(inputs["listing"], inputs["gds"], inputs["lef"]),
                 "shapes[0]: rect is not four integers")


# An empty rectangle is refused in either direction alone, not only where
# both are empty.
@pytest.mark.parametrize("rect", [[0, 0, 0, 100], [0, 0, 100, 0], [100, 0, 0, 100], [0, 100, 100, 0]],
                         ids=["no width", "no height", "inverted in x", "inverted in y"])
def test_listing_rect_empty_in_one_direction_fails(inputs, rect):
    listing = add(baseline("core"), "Metal1", rect, "VSS")
    inputs["listing"].write_text(json.dumps(listing))
    index = len(listing["shapes"]) - 1
    assert_fails(run_paths(inputs["listing"], inputs["gds"], inputs["lef"]),
                 f"shapes[{index}]: rect {rect} is empty or inverted")


@pytest.mark.parametrize("edit, phrase", [
    (lambda listing: listing.update(width_nm="1440"), "listing: width_nm is not an integer"),
    (lambda listing: listing.update(height_nm=2940.0), "listing: height_nm is not an integer"),
    (lambda listing: listing.update(cell=7), "listing: cell is not a string"),
    (lambda listing: listing.update(shapes={}), "listing: shapes is not a list"),
    (lambda listing: listing["labels"][0].update(x="720"), "labels[0]: x is not an integer"),
    (lambda listing: listing["ports"][0].update(name=None), "ports[0]: name is not a string"),
    (lambda listing: listing["shapes"][3].update(net=5), "shapes[3]: net is not a string"),
])
def test_listing_field_of_the_wrong_type_fails(inputs, edit, phrase):
    listing = baseline("core")
    edit(listing)
    inputs["listing"].write_text(json.dumps(listing))
    result = run_paths(inputs["listing"], inputs["gds"], inputs["lef"])
    assert_fails(result, phrase)
    assert "Traceback" not in result.stderr


def test_missing_listing_fails(inputs):
    inputs["listing"].unlink()
    assert_fails(run_paths(inputs["listing"], inputs["gds"], inputs["lef"]), "no such listing")


def test_missing_lef_fails(inputs):
    inputs["lef"].unlink()
    assert_fails(run_paths(inputs["listing"], inputs["gds"], inputs["lef"]), "no such LEF")


def test_lef_without_macro_fails(inputs):
    inputs["lef"].write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    assert_fails(run_paths(inputs["listing"], inputs["gds"], inputs["lef"]), "LEF has no MACRO JU_CASE_INV")


def test_lef_without_size_fails(inputs):
    text = "".join(line for line in inputs["lef"].read_text().splitlines(True) if "SIZE" not in line)
    inputs["lef"].write_text(text)
    assert_fails(run_paths(inputs["listing"], inputs["gds"], inputs["lef"]), "MACRO JU_CASE_INV has no SIZE")


def test_missing_rule_file_fails(inputs, tmp_path):
    result = run_paths(inputs["listing"], inputs["gds"], inputs["lef"], rules=tmp_path / "none.toml")
    assert_fails(result, "no such rule file")


@pytest.mark.parametrize("entry, phrase", [
    ("", "unknown name M1.d"),
    ('"M1.d" = "0.09"', "M1.d is not a number"),
    ('"M1.d" = 0.0900005', "M1.d = 0.0900005 um2 is off the square database unit"),
])
def test_rule_file_metal1_area_garbled_fails(inputs, tmp_path, entry, phrase):
    rules, count = re.subn(r'^"M1\.d".*$', entry, RULES.read_text(), flags=re.M)
    assert count == 1
    (tmp_path / "rules.toml").write_text(rules)
    result = run_paths(inputs["listing"], inputs["gds"], inputs["lef"], rules=tmp_path / "rules.toml")
    assert_fails(result, f"readback: {phrase}")


@pytest.mark.parametrize("pair", ["[19, 0.5]", '[19, "0"]', "[19, true]"])
def test_rule_file_layer_pair_not_integers_fails(inputs, tmp_path, pair):
    rules, count = re.subn(r"^Via1(\s*)= \[19, 0\]$", rf"Via1\1= {pair}", RULES.read_text(), flags=re.M)
    assert count == 1
    (tmp_path / "rules.toml").write_text(rules)
    result = run_paths(inputs["listing"], inputs["gds"], inputs["lef"], rules=tmp_path / "rules.toml")
    assert_fails(result, "layers.Via1 is not [layer, datatype]")


def test_two_top_cells_fail(tmp_path):
    result = run_readback(tmp_path, baseline("core"), tops=["JU_STRAY"])
    assert_fails(result, "has 2 top cells")


def test_gds_without_cells_fails(inputs):
    layout = kdb.Layout()
    layout.dbu = RULE_DATA["units"]["dbu_um"]
    layout.write(str(inputs["gds"]))
    assert_fails(run_paths(inputs["listing"], inputs["gds"], inputs["lef"]), "has 0 top cells (none)")


def test_top_cell_named_otherwise_fails(inputs):
    listing = baseline("core")
    listing["cell"] = "JU_OTHER"
    write_gds(listing, inputs["gds"])
    assert_fails(run_paths(inputs["listing"], inputs["gds"], inputs["lef"]),
                 "top cell JU_OTHER, listing names JU_CASE_INV")
