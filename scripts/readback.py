#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# readback.py : GDS read-back and template check of one cell
# ---------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import sys

import klayout.db as kdb

from rulecheck import RuleFileError, load, lookup

CLASSES = ("CORE", "CORE WELLTAP", "CORE SPACER")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "POWER", "GROUND")
CELL_LAYERS = ("Activ", "GatPoly", "Cont", "nSD", "Metal1", "Metal1_pin",
               "Metal1_text", "Via1", "Metal2", "pSD", "NWell", "prBoundary")
GDS_HEADER = b"\x00\x06\x00\x02"
KIND_NAMES = {int: "an integer", str: "a string", list: "a list"}


class InputError(Exception):
    pass


# ===========================================================================
# Rule numbers in database units
# ===========================================================================
class Template:
    LENGTHS = {
        "grid":              "units.grid_um",
        "site_width":        "site.width",
        "site_height":       "site.height",
        "track_pitch":       "site.track_pitch",
        "metal2_offset":     "site.tracks.Metal2.x_offset",
        "metal2_pitch":      "site.tracks.Metal2.x_pitch",
        "rail_width":        "template.rail_width",
        "well_edge":         "template.well_edge",
        "nwell_overhang":    "template.nwell_overhang",
        "poly_edge":         "template.poly_edge",
        "activ_edge":        "template.activ_edge",
        "metal1_edge":       "template.metal1_edge",
        "nmos_activ_bottom": "template.nmos_activ_bottom",
        "nmos_activ_top":    "template.nmos_activ_top",
        "pmos_activ_bottom": "template.pmos_activ_bottom",
        "pmos_activ_top":    "template.pmos_activ_top",
        "pmos_activ_side":   "template.pmos_activ_side",
        "landing_long":      "pitch.landing_long",
        "landing_short":     "pitch.landing_short",
        "metal1_space":      "M1.b",
        "metal2_width":      "routes.metal2_width",
        "metal2_end_cap":    "routes.metal2_end_cap",
        "metal2_keepout":    "routes.metal2_edge_keepout",
        "metal2_space":      "M2.b",
        "metal2_side":       "M2.c",
        "metal2_end":        "M2.c1",
        "via1_size":         "V1.a",
        "via1_space":        "V1.b",
        "via1_side":         "V1.c",
        "via1_end":          "V1.c1",
        "window_side":       "taps.window_side",
        "window_top":        "taps.window_top",
        "substrate_inset":   "taps.substrate_inset",
        "substrate_top":     "taps.substrate_top",
    }
    HALVED = ("rail_width", "landing_long", "landing_short", "metal2_width", "via1_size")
    AREAS = {
        "metal1_area":       "M1.d",
    }
    COUNTS = {
        "pin_track_first": "template.pin_track_first",
        "pin_track_last":  "template.pin_track_last",
    }

    def __init__(self, data):
        self.dbu = lookup(data, "units.dbu_um")
        if self.dbu <= 0:
            raise RuleFileError("units.dbu_um is not positive")
        for attribute, key in self.LENGTHS.items():
            setattr(self, attribute, self.units(key, lookup(data, key)))
        for attribute in self.HALVED:
            if getattr(self, attribute) % 2:
                raise RuleFileError(f"{self.LENGTHS[attribute]}: half of it is off the database unit")
        for attribute, key in self.COUNTS.items():
            count = lookup(data, key)
            if count != int(count):
                raise RuleFileError(f"{key} = {count} is not a whole track number")
            setattr(self, attribute, int(count))
        for attribute, key in self.AREAS.items():
            setattr(self, attribute, self.square_units(key, lookup(data, key)))
        self.layers = read_layers(data)

    def units(self, key, value):
        scaled = value / self.dbu
        if abs(scaled - round(scaled)) > 1e-6:
            raise RuleFileError(f"{key} = {value} is off the database unit")
        return round(scaled)

    def square_units(self, key, value):
        scaled = value / self.dbu ** 2
        if abs(scaled - round(scaled)) > 1e-6:
            raise RuleFileError(f"{key} = {value} um2 is off the square database unit")
        return round(scaled)

    def um(self, units):
        return f"{units * self.dbu:.3f}"

    def um2(self, units):
        return f"{units * self.dbu ** 2:.6g}"

    def point(self, x, y):
        return f"({self.um(x)}, {self.um(y)})"

    def box(self, box):
        return f"{self.point(box.left, box.bottom)}-{self.point(box.right, box.top)} um"


def is_integer(item):
    return isinstance(item, int) and not isinstance(item, bool)


def read_layers(data):
    table = data.get("layers")
    if not isinstance(table, dict) or not table:
        raise RuleFileError("[layers] missing")
    layers = {}
    for name, pair in table.items():
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(is_integer(number) for number in pair)):
            raise RuleFileError(f"layers.{name} is not [layer, datatype]")
        layers[name] = tuple(pair)
    return layers


# ===========================================================================
# Inputs
# ===========================================================================
class Listing:
    def __init__(self, path, layers):
        try:
            with open(path, encoding="utf-8") as handle:
                data = json.load(handle)
        except FileNotFoundError:
            raise InputError(f"{path}: no such listing") from None
        except OSError as error:
            raise InputError(f"{path}: cannot read listing ({error.strerror})") from None
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise InputError(f"{path}: garbled JSON listing ({error})") from None
        self.path = path
        self.parse(data, layers)

    def fail(self, message):
        raise InputError(f"{self.path}: {message}")

    def field(self, record, key, kind, where):
        if not isinstance(record, dict) or key not in record:
            self.fail(f"{where} has no {key}")
        item = record[key]
        if kind is int and not is_integer(item) or kind is not int and not isinstance(item, kind):
            self.fail(f"{where}: {key} is not {KIND_NAMES[kind]}")
        return item

    def parse(self, data, layers):
        self.cell = self.field(data, "cell", str, "listing")
        self.cell_class = self.field(data, "class", str, "listing")
        if self.cell_class not in CLASSES:
            self.fail(f"class {self.cell_class!r} is not one of {', '.join(CLASSES)}")
        self.width = self.field(data, "width_nm", int, "listing")
        self.height = self.field(data, "height_nm", int, "listing")
        if self.width <= 0 or self.height <= 0:
            self.fail("width_nm and height_nm must be positive")

        # ports
        self.ports = []
        for index, port in enumerate(self.field(data, "ports", list, "listing")):
            where = f"ports[{index}]"
            name = self.field(port, "name", str, where)
            direction = self.field(port, "direction", str, where)
            use = self.field(port, "use", str, where)
            if direction not in DIRECTIONS or use not in USES:
                self.fail(f"{where}: direction {direction} or use {use} unknown")
            if any(name == other[0] for other in self.ports):
                self.fail(f"{where}: port {name} listed twice")
            self.ports.append((name, direction, use))

        # shapes
        self.shapes = []
        for index, shape in enumerate(self.field(data, "shapes", list, "listing")):
            where = f"shapes[{index}]"
            layer = self.field(shape, "layer", str, where)
            if layer not in layers:
                self.fail(f"{where}: layer {layer} is not in the rule file")
            rect = self.field(shape, "rect", list, where)
            if len(rect) != 4 or not all(is_integer(number) for number in rect):
                self.fail(f"{where}: rect is not four integers")
            if rect[0] >= rect[2] or rect[1] >= rect[3]:
                self.fail(f"{where}: rect {rect} is empty or inverted")
            net = shape.get("net", "")
            if not isinstance(net, str):
                self.fail(f"{where}: net is not a string")
            self.shapes.append((layer, kdb.Box(*rect), net))

        # labels
        self.labels = []
        for index, label in enumerate(self.field(data, "labels", list, "listing")):
            where = f"labels[{index}]"
            layer = self.field(label, "layer", str, where)
            if layer not in layers:
                self.fail(f"{where}: layer {layer} is not in the rule file")
            self.labels.append((self.field(label, "text", str, where), layer,
                                self.field(label, "x", int, where), self.field(label, "y", int, where)))

    def boxes(self, layer, net=None):
        return [box for shape_layer, box, shape_net in self.shapes
                if shape_layer == layer and (net is None or shape_net == net)]

    def region(self, layer, net=None):
        region = kdb.Region()
        for box in self.boxes(layer, net):
            region.insert(box)
        return region


def is_area(shape):
    return shape.is_box() or shape.is_polygon() or shape.is_simple_polygon() or shape.is_path()


class Stream:
    def __init__(self, path, template):
        if not os.path.isfile(path):
            raise InputError(f"{path}: no such GDS")
        try:
            with open(path, "rb") as handle:
                head = handle.read(len(GDS_HEADER))
        except OSError as error:
            raise InputError(f"{path}: cannot read GDS ({error.strerror})") from None
        if head != GDS_HEADER:
            raise InputError(f"{path}: not a GDS stream (no HEADER record)")

        self.layout = kdb.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise InputError(f"{path}: unreadable GDS ({error})") from None
        if abs(self.layout.dbu - template.dbu) > 1e-12:
            raise InputError(f"{path}: database unit {self.layout.dbu} um, "
                             f"rule file has {template.dbu} um")

        self.tops = self.layout.top_cells()
        self.top = self.tops[0] if len(self.tops) == 1 else None
        self.layer_names = {pair: name for name, pair in template.layers.items()}

    # A Region built straight from a shape iterator counts a layer holding
    # only texts as non-empty, so the polygons are collected one by one.
    def region(self, name, template):
        region = kdb.Region()
        index = self.layout.find_layer(*template.layers[name])
        if index is None:
            return region
        iterator = self.top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if is_area(shape):
                region.insert(shape.polygon.transformed(iterator.trans()))
            iterator.next()
        return region

    def shapes(self):
        """Every shape below the top cell as (layer, datatype, shape, transformation)."""
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            iterator = self.top.begin_shapes_rec(index)
            while not iterator.at_end():
                yield info.layer, info.datatype, iterator.shape(), iterator.trans()
                iterator.next()

    def labels(self):
        found = []
        for layer, datatype, shape, trans in self.shapes():
            if shape.is_text():
                text = shape.text.transformed(trans)
                name = self.layer_names.get((layer, datatype), f"{layer}/{datatype}")
                found.append((text.string, name, text.x, text.y))
        return found


def read_macro(path, cell):
    """SIZE, CLASS, layers and OBS rectangles of one MACRO of a LEF file, None for what is absent."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise InputError(f"{path}: no such LEF") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read LEF ({error})") from None

    lines = [line.split("#", 1)[0].strip() for line in text.splitlines()]
    start = next((number for number, line in enumerate(lines)
                  if line.split()[:2] == ["MACRO", cell]), None)
    if start is None:
        return None
    end = next((number for number in range(start + 1, len(lines))
                if lines[number].split()[:2] == ["END", cell]), None)
    if end is None:
        return {"error": f"MACRO {cell} has no END {cell}"}

    macro = {"size": None, "class": None, "layers": set(), "obstructions": [], "garbled": []}
    header = True
    obstruction = False
    layer = None
    for line in lines[start + 1:end]:
        words = line.split()
        if not words:
            continue
        if words[0] in ("PIN", "OBS"):
            header = False
        if words[0] == "LAYER" and len(words) > 1:
            macro["layers"].add(words[1].rstrip(";"))

        # header
        if header and words[0] == "SIZE":
            match = re.fullmatch(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", line)
            try:
                macro["size"] = (float(match.group(1)), float(match.group(2)))
            except (AttributeError, ValueError):
                return {"error": f"garbled SIZE line '{line}'"}
        if header and words[0] == "CLASS":
            macro["class"] = " ".join(line.rstrip(";").split()[1:])

        # obstructions
        if words == ["OBS"]:
            obstruction, layer = True, None
            continue
        if not obstruction:
            continue
        if words == ["END"]:
            obstruction = False
            continue
        match = re.fullmatch(r"LAYER\s+(\S+)\s*;", line)
        if match:
            layer = match.group(1)
            continue
        match = re.fullmatch(r"RECT" + r"\s+(\S+)" * 4 + r"\s*;", line)
        try:
            corners = tuple(float(match.group(index)) for index in range(1, 5))
        except (AttributeError, ValueError):
            macro["garbled"].append(f"garbled OBS line '{line}'")
            continue
        if layer is None:
            macro["garbled"].append(f"OBS line '{line}' comes before any LAYER")
        elif corners[0] >= corners[2] or corners[1] >= corners[3]:
            macro["garbled"].append(f"OBS rectangle '{line}' is empty or inverted")
        else:
            macro["obstructions"].append((layer, corners))
    if obstruction:
        macro["garbled"].append("OBS has no END")
    return macro


# ===========================================================================
# Geometry helpers
# ===========================================================================
def first_box(region):
    boxes = [polygon.bbox() for polygon in region.each_merged()]
    return min(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def band(left, bottom, right, top):
    return kdb.Region(kdb.Box(left, bottom, right, top))


def distance(first, second):
    dx = max(0, first.left - second.right, second.left - first.right)
    dy = max(0, first.bottom - second.top, second.bottom - first.top)
    return math.hypot(dx, dy)


def inside(point, box):
    return box.left <= point[0] <= box.right and box.bottom <= point[1] <= box.top


def by_position(polygons):
    """Polygons from left to right, then from the bottom up."""
    return sorted(polygons, key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))


# ===========================================================================
# Checks
# ===========================================================================
class Readback:
    def __init__(self, template, listing, stream, macro):
        self.rules = template
        self.listing = listing
        self.stream = stream
        self.macro = macro
        self.failures = []
        self.width = listing.width
        self.height = listing.height
        self.gds = {name: stream.region(name, template) for name in template.layers}

        extent = stream.top.bbox() + kdb.Box(0, 0, self.width, self.height)
        for _, box, _ in listing.shapes:
            extent += box
        self.extent = extent.enlarged(1, 1)

    def fail(self, check, message):
        self.failures.append((check, message))

    def outside(self, check, what, region, limit):
        """Fails when region reaches past limit, naming the first overshoot."""
        past = region - limit
        if not past.is_empty():
            self.fail(check, f"{what} at {self.rules.box(first_box(past))}")

    def tall(self, left, right):
        return band(left, self.extent.bottom, right, self.extent.top)

    def wide(self, bottom, top):
        return band(self.extent.left, bottom, self.extent.right, top)

    def run(self):
        self.check_top_cell()
        self.check_layers()
        self.check_grid()
        self.check_against_listing()
        self.check_boundary()
        self.check_port_labels()
        self.check_rails()
        self.check_nwell()
        self.check_psd()
        self.check_template()
        self.check_landings()
        self.check_layer_use()
        self.check_ties()
        self.check_metal1_area()
        self.check_straps()
        self.check_vias()
        self.check_strap_clearance()
        self.check_strap_obstructions()
        return self.failures

    # ---- 1 top cell ---------------------------------------------------------
    def check_top_cell(self):
        name = self.stream.top.name
        if name != self.listing.cell:
            self.fail("top cell", f"top cell {name}, listing names {self.listing.cell}")

    # ---- 2 layers -----------------------------------------------------------
    def check_layers(self):
        unknown = sorted({(layer, datatype) for layer, datatype, _, _ in self.stream.shapes()
                          if (layer, datatype) not in self.stream.layer_names})
        for layer, datatype in unknown:
            self.fail("layers", f"GDS layer {layer}/{datatype} is not in the rule file")

    # ---- 3 grid -------------------------------------------------------------
    def points(self):
        """Every vertex and label position in the GDS, with its layer name."""
        for layer, datatype, shape, trans in self.stream.shapes():
            name = self.stream.layer_names.get((layer, datatype), f"{layer}/{datatype}")
            if shape.is_text():
                text = shape.text.transformed(trans)
                yield name, text.x, text.y
                continue
            if not is_area(shape):
                continue
            polygon = shape.polygon.transformed(trans)
            for point in polygon.each_point_hull():
                yield name, point.x, point.y
            for hole in range(polygon.holes()):
                for point in polygon.each_point_hole(hole):
                    yield name, point.x, point.y

    def check_grid(self):
        grid = self.rules.grid
        step = f"the {self.rules.um(grid)} um grid"
        for name, x, y in self.points():
            if x % grid or y % grid:
                self.fail("grid", f"GDS {name} point {self.rules.point(x, y)} um is off {step}")
                break

        for layer, box, _ in self.listing.shapes:
            if any(coordinate % grid for coordinate in (box.left, box.bottom, box.right, box.top)):
                self.fail("grid", f"listing {layer} rectangle {self.rules.box(box)} is off {step}")
                break

    # ---- 4 GDS against listing ---------------------------------------------
    def expected_pins(self):
        pins = kdb.Region()
        for name, _, _ in self.listing.ports:
            pins += self.listing.region("Metal1", name)
        return pins

    def check_against_listing(self):
        pins = self.expected_pins()
        listed_pins = self.listing.region("Metal1_pin")
        if not listed_pins.is_empty() and not (listed_pins ^ pins).is_empty():
            self.fail("xor", "listing Metal1_pin differs from the Metal1 of its ports, first at "
                             + self.rules.box(first_box(listed_pins ^ pins)))

        # Metal1_pin is compared with the port nets' Metal1, which it must
        # equal, so a listing may leave the pin shapes out.
        for name in self.rules.layers:
            expected = pins if name == "Metal1_pin" else self.listing.region(name)
            drawn = self.gds[name]
            extra = drawn - expected
            missing = expected - drawn
            if not extra.is_empty():
                self.fail("xor", f"{name} in GDS, not in listing, at {self.rules.box(first_box(extra))}")
            if not missing.is_empty():
                self.fail("xor", f"{name} in listing, not in GDS, at {self.rules.box(first_box(missing))}")

        drawn = set(self.stream.labels())
        listed = set(self.listing.labels)
        for where, labels in (("GDS", drawn - listed), ("listing", listed - drawn)):
            if labels:
                text, layer, x, y = sorted(labels, key=lambda label: (label[3], label[2], label[0]))[0]
                other = "listing" if where == "GDS" else "GDS"
                self.fail("labels", f"label {text} on {layer} at {self.rules.point(x, y)} um "
                                    f"in {where}, not in {other}")

    # ---- 5 boundary and LEF SIZE -------------------------------------------
    def check_boundary(self):
        outline = kdb.Box(0, 0, self.width, self.height)
        boundary = self.gds["prBoundary"]
        count = sum(1 for layer, datatype, shape, _ in self.stream.shapes()
                    if (layer, datatype) == self.rules.layers["prBoundary"] and is_area(shape))
        if count != 1:
            self.fail("boundary", f"{count} prBoundary shapes, expected one")
        elif not boundary.is_box() or boundary.bbox() != outline:
            self.fail("boundary", f"prBoundary {self.rules.box(boundary.bbox())}, "
                                  f"listing size gives {self.rules.box(outline)}")

        if self.height != self.rules.site_height:
            self.fail("boundary", f"height {self.rules.um(self.height)} um, "
                                  f"site height {self.rules.um(self.rules.site_height)} um")
        if self.width % self.rules.site_width:
            self.fail("boundary", f"width {self.rules.um(self.width)} um is not a whole number of sites")

        if self.macro is None:
            self.fail("lef", f"LEF has no MACRO {self.listing.cell}")
            return
        if "error" in self.macro:
            self.fail("lef", self.macro["error"])
            return
        if self.macro["class"] != self.listing.cell_class:
            self.fail("lef", f"LEF CLASS {self.macro['class']}, listing class {self.listing.cell_class}")
        if self.macro["size"] is None:
            self.fail("lef", f"MACRO {self.listing.cell} has no SIZE")
            return
        size = []
        for number in self.macro["size"]:
            scaled = number / self.rules.dbu
            size.append(round(scaled) if abs(scaled - round(scaled)) < 1e-6 else None)
        if size != [self.width, self.height]:
            width, height = self.macro["size"]
            self.fail("lef", f"LEF SIZE {width} BY {height}, boundary "
                             f"{self.rules.um(self.width)} BY {self.rules.um(self.height)}")

    # ---- 6 port labels ------------------------------------------------------
    def check_port_labels(self):
        labels = self.stream.labels()
        ports = {name for name, _, _ in self.listing.ports}
        for text, layer, x, y in labels:
            if layer != "Metal1_text":
                self.fail("port labels", f"label {text} at {self.rules.point(x, y)} um "
                                         f"is on {layer}, not Metal1_text")
            elif text not in ports:
                self.fail("port labels", f"label {text} at {self.rules.point(x, y)} um names no port")

        for name, _, _ in self.listing.ports:
            placed = [(x, y) for text, layer, x, y in labels if text == name and layer == "Metal1_text"]
            if not placed:
                self.fail("port labels", f"no Metal1 label for port {name}")
                continue
            metal = self.listing.boxes("Metal1", name)
            for point in placed:
                if not any(inside(point, box) for box in metal):
                    self.fail("port labels", f"label {name} at {self.rules.point(*point)} um "
                                             f"is not on Metal1 of net {name}")

    # ---- 7 rails ------------------------------------------------------------
    def supply(self, use):
        names = [name for name, _, port_use in self.listing.ports if port_use == use]
        if len(names) != 1:
            self.fail("rails", f"{len(names)} {use} ports, expected one")
            return None
        return names[0]

    def check_rails(self):
        half = self.rules.rail_width // 2
        for use, centre in (("GROUND", 0), ("POWER", self.height)):
            net = self.supply(use)
            if net is None:
                continue
            rail = band(0, centre - half, self.width, centre + half)
            gap = rail - self.listing.region("Metal1", net)
            if not gap.is_empty():
                self.fail("rails", f"{net} rail {self.rules.box(rail.bbox())} "
                                   f"not covered by Metal1 of {net}, gap at {self.rules.box(first_box(gap))}")

    # ---- 8 NWell ------------------------------------------------------------
    def check_nwell(self):
        overhang = self.rules.nwell_overhang
        well = band(-overhang, self.rules.well_edge, self.width + overhang, self.height + overhang)
        difference = self.gds["NWell"] ^ well
        if not difference.is_empty():
            self.fail("nwell", f"NWell differs from {self.rules.box(well.bbox())}, "
                               f"first at {self.rules.box(first_box(difference))}")

    # ---- 9 pSD --------------------------------------------------------------
    def check_psd(self):
        psd = self.gds["pSD"]
        well_edge = self.rules.well_edge
        is_tap = self.listing.cell_class == "CORE WELLTAP"
        self.outside("psd", "pSD outside the cell outline", psd, band(0, 0, self.width, self.height))

        # upper band
        upper = band(0, well_edge, self.width, self.height)
        window = (upper - psd).merged()
        if not is_tap:
            if not window.is_empty():
                self.fail("psd", f"pSD window outside a WELLTAP cell at {self.rules.box(first_box(window))}")
        else:
            self.check_tap_window(window)

        # lower edge of the band
        for polygon in (psd & upper).each_merged():
            if polygon.bbox().bottom != well_edge:
                self.fail("psd", f"pSD band starts at y = {self.rules.um(polygon.bbox().bottom)} um, "
                                 f"not at the well edge {self.rules.um(well_edge)} um")
                break

        # below the well edge
        lower = psd & self.wide(self.extent.bottom, well_edge)
        if lower.is_empty():
            return
        if not is_tap:
            self.fail("psd", "pSD below the well edge in a non-tap cell at "
                             + self.rules.box(first_box(lower)))
            return
        inset = self.rules.substrate_inset
        self.outside("psd", "substrate tie pSD too close to the cell edge or above its limit",
                     lower, band(inset, inset, self.width - inset, self.rules.substrate_top))

    def check_tap_window(self, window):
        polygons = list(window.each_merged())
        if len(polygons) != 1 or not polygons[0].is_box():
            self.fail("psd", f"pSD band of a WELLTAP cell has {len(polygons)} openings, "
                             "expected one rectangular window")
            return
        box = polygons[0].bbox()
        window = f"tap window {self.rules.box(box)}"
        if box.bottom != self.rules.well_edge:
            self.fail("psd", f"{window} does not start at the well edge")
        above = self.height - box.top
        if above < self.rules.window_top:
            self.fail("psd", f"{window} leaves {self.rules.um(above)} um of band above it, "
                             f"at least {self.rules.um(self.rules.window_top)} um needed")
        for side, kept in (("left", box.left), ("right", self.width - box.right)):
            if kept < self.rules.window_side:
                self.fail("psd", f"{window} leaves {self.rules.um(kept)} um of band at the {side}, "
                                 f"at least {self.rules.um(self.rules.window_side)} um needed")

    # ---- 10 template edges and device bands --------------------------------
    def check_template(self):
        edge = self.rules.poly_edge
        self.outside("template", "GatPoly past the poly edge", self.gds["GatPoly"],
                     band(edge, edge, self.width - edge, self.height - edge))

        edge = self.rules.activ_edge
        activ = self.gds["Activ"]
        self.outside("template", "Activ past the diffusion edge", activ, self.tall(edge, self.width - edge))

        half = self.rules.rail_width // 2
        rails = band(0, -half, self.width, half) + band(0, self.height - half, self.width, self.height + half)
        edge = self.rules.metal1_edge
        self.outside("template", "Metal1 past the metal edge", self.gds["Metal1"] - rails,
                     self.tall(edge, self.width - edge))

        if self.listing.cell_class != "CORE":
            return
        nwell = self.gds["NWell"]
        self.outside("template", "NMOS Activ outside its band", activ - nwell,
                     self.wide(self.rules.nmos_activ_bottom, self.rules.nmos_activ_top))
        side = self.rules.pmos_activ_side
        self.outside("template", "PMOS Activ outside its band", activ & nwell,
                     band(side, self.rules.pmos_activ_bottom, self.width - side, self.rules.pmos_activ_top))

    # ---- 11 Via1 landings of signal pins -----------------------------------
    def track_columns(self):
        offset, pitch = self.rules.metal2_offset, self.rules.metal2_pitch
        step = -(offset // pitch)
        columns = []
        while offset + step * pitch < self.width:
            x = offset + step * pitch
            if x > 0:
                columns.append(x)
            step += 1
        return columns

    def pin_rows(self):
        first, last = self.rules.pin_track_first, self.rules.pin_track_last
        return [track * self.rules.track_pitch for track in range(first, last + 1)]

    def landing_pads(self, x, y):
        """The Metal1 pad of a Via1 landing at (x, y), long side across and along."""
        long, short = self.rules.landing_long // 2, self.rules.landing_short // 2
        pads = [kdb.Box(x - long, y - short, x + long, y + short)]
        if long != short:
            pads.append(kdb.Box(x - short, y - long, x + short, y + long))
        return pads

    def find_landing(self, name, columns, rows):
        """Whether a pin holds a landing, and the first landing that was too close to other Metal1."""
        metal = self.listing.region("Metal1", name)
        others = [box for layer, box, net in self.listing.shapes if layer == "Metal1" and net != name]

        blocked = None
        for x in columns:
            for y in rows:
                for landing in self.landing_pads(x, y):
                    if not (kdb.Region(landing) - metal).is_empty():
                        continue
                    near = [box for box in others if distance(landing, box) < self.rules.metal1_space]
                    if not near:
                        return True, None
                    blocked = blocked or (landing, near[0])
        return False, blocked

    def check_landings(self):
        first, last = self.rules.pin_track_first, self.rules.pin_track_last
        rows = self.pin_rows()
        columns = self.track_columns()

        for name, _, use in self.listing.ports:
            if use != "SIGNAL":
                continue
            found, blocked = self.find_landing(name, columns, rows)
            if found:
                continue
            metal = self.listing.region("Metal1", name)
            where = f"Metal1 {self.rules.box(metal.bbox())}" if not metal.is_empty() else "no Metal1"
            message = (f"pin {name} has no Via1 landing on a Metal2 track and tracks "
                       f"{first} to {last}, {where}")
            if blocked:
                landing, box = blocked
                space = self.rules.um(self.rules.metal1_space)
                message += (f"; landing {self.rules.box(landing)} lies closer than {space} um "
                            f"to other Metal1 {self.rules.box(box)}")
            self.fail("landing", message)

    # ---- 12 layers a cell may use ------------------------------------------
    def check_layer_use(self):
        listed = {layer for layer, _, _ in self.listing.shapes} | {label[1] for label in self.listing.labels}
        labelled = {label[1] for label in self.stream.labels()}
        for name in self.rules.layers:
            if name in CELL_LAYERS:
                continue
            if not self.gds[name].is_empty() or name in labelled or name in listed:
                self.fail("layer use", f"shapes on {name}, which a cell must not use")

    # ---- 13 well ties and spacer contents ----------------------------------
    def check_ties(self):
        activ, nwell, psd = self.gds["Activ"], self.gds["NWell"], self.gds["pSD"]
        if self.listing.cell_class == "CORE WELLTAP":
            if ((activ & nwell) - psd).is_empty():
                self.fail("ties", "WELLTAP cell has no N+ Activ in NWell (NWell tie)")
            if ((activ - nwell) & psd).is_empty():
                self.fail("ties", "WELLTAP cell has no P+ Activ outside NWell (substrate tie)")
        if self.listing.cell_class == "CORE SPACER":
            for name in ("Activ", "GatPoly", "Cont"):
                if not self.gds[name].is_empty():
                    where = self.rules.box(first_box(self.gds[name]))
                    self.fail("ties", f"SPACER cell holds {name} at {where}")

    # ---- 14 Metal1 area -----------------------------------------------------
    # Pieces that meet only at a corner are measured apart, as the generator
    # does, so the merge keeps minimum coherence.
    def check_metal1_area(self):
        least = self.rules.metal1_area
        pieces = sorted(self.gds["Metal1"].merged(True, 0).each(),
                        key=lambda piece: (piece.bbox().bottom, piece.bbox().left))
        for piece in pieces:
            area = piece.area()
            if area < least:
                where = self.rules.box(piece.bbox())
                self.fail("area", f"Metal1 piece {where} has {self.rules.um2(area)} um2, "
                                  f"below M1.d {self.rules.um2(least)} um2")

    # ---- 15 Metal2 straps ---------------------------------------------------
    def metal2_pieces(self):
        return by_position(self.gds["Metal2"].each_merged())

    def via1_boxes(self):
        return {polygon.bbox() for polygon in self.gds["Via1"].each_merged() if polygon.is_box()}

    def track_of(self, y):
        """The Metal1 track centred at y, or None off the tracks."""
        return None if y % self.rules.track_pitch else y // self.rules.track_pitch

    def check_straps(self):
        rules = self.rules
        columns = self.track_columns()
        first, last = rules.pin_track_first, rules.pin_track_last
        half_via = rules.via1_size // 2
        overhang = half_via + rules.metal2_end_cap
        keepout = rules.metal2_keepout
        vias = self.via1_boxes()

        for piece in self.metal2_pieces():
            box = piece.bbox()
            name = f"Metal2 strap {rules.box(box)}"

            # edge keep-out
            for edge, kept in (("bottom", box.bottom), ("top", self.height - box.top)):
                if kept < keepout:
                    self.fail("strap", f"{name} ends {rules.um(kept)} um from the {edge} edge, inside "
                                       f"routes.metal2_edge_keepout {rules.um(keepout)} um")

            if not piece.is_box():
                self.fail("strap", f"Metal2 piece {rules.box(box)} is not one rectangle")
                continue

            # width and track
            if box.width() != rules.metal2_width:
                self.fail("strap", f"{name} is {rules.um(box.width())} um wide, "
                                   f"routes.metal2_width is {rules.um(rules.metal2_width)} um")
            centre, half_unit = divmod(box.left + box.right, 2)
            if half_unit or centre not in columns:
                where = f"{(centre + half_unit / 2) * rules.dbu:.4f}" if half_unit else rules.um(centre)
                self.fail("strap", f"{name} is centred at x = {where} um, off the Metal2 tracks "
                                   f"({rules.um(rules.metal2_offset)} + k * {rules.um(rules.metal2_pitch)} um)")

            # ends on tracks, each with its Via1
            tracks = []
            for end, y in (("lower", box.bottom + overhang), ("upper", box.top - overhang)):
                track = self.track_of(y)
                if track is None:
                    self.fail("strap", f"{name}: its {end} end is not V1.a / 2 + routes.metal2_end_cap "
                                       f"({rules.um(overhang)} um) past a Metal1 track")
                    continue
                tracks.append(track)
                if not first <= track <= last:
                    self.fail("strap", f"{name} ends on track {track}, outside tracks {first} to {last}")
                via = kdb.Box(centre - half_via, y - half_via, centre + half_via, y + half_via)
                if not half_unit and via not in vias:
                    self.fail("strap", f"{name} has no Via1 at its {end} end, {rules.point(centre, y)} um")
            if len(tracks) == 2 and tracks[0] >= tracks[1]:
                self.fail("strap", f"{name} spans no track step")

    # ---- 16 Via1 ------------------------------------------------------------
    def encloses(self, metal, box, side, end):
        """Whether metal covers box by side on two opposite edges and end on the other two."""
        for across, along in ((side, end), (end, side)):
            pad = kdb.Box(box.left - across, box.bottom - along, box.right + across, box.top + along)
            if (kdb.Region(pad) - metal).is_empty():
                return True
        return False

    def check_vias(self):
        rules = self.rules
        size = rules.via1_size
        first, last = rules.pin_track_first, rules.pin_track_last
        for piece in by_position(self.gds["Via1"].each_merged()):
            box = piece.bbox()
            name = f"Via1 {rules.box(box)}"
            if not piece.is_box() or box.width() != size or box.height() != size:
                self.fail("via1", f"{name} is not a {rules.um(size)} um square (V1.a)")
            middle = box.bottom + box.top
            track = self.track_of(middle // 2) if middle % 2 == 0 else None
            if track is None or not first <= track <= last:
                self.fail("via1", f"{name} is not centred on a Metal1 track from {first} to {last}")
            if not self.encloses(self.gds["Metal2"], box, rules.metal2_side, rules.metal2_end):
                self.fail("via1", f"{name} lacks its Metal2 enclosure, M2.c {rules.um(rules.metal2_side)} um "
                                  f"on two sides and M2.c1 {rules.um(rules.metal2_end)} um on the other two")
            if not self.encloses(self.gds["Metal1"], box, rules.via1_side, rules.via1_end):
                self.fail("via1", f"{name} lacks its Metal1 enclosure, V1.c {rules.um(rules.via1_side)} um "
                                  f"on two sides and V1.c1 {rules.um(rules.via1_end)} um on the other two")

    # ---- 17 straps against pin landings ------------------------------------
    # Every landing of a signal pin counts, its own net's included, and also
    # one that other Metal1 crowds, because the block router may still drop
    # its smallest Via1 there and the strap is an obstruction to it.
    def pin_landings(self):
        columns = self.track_columns()
        for name, _, use in self.listing.ports:
            if use != "SIGNAL":
                continue
            metal = self.listing.region("Metal1", name)
            for y in self.pin_rows():
                for x in columns:
                    if any((kdb.Region(pad) - metal).is_empty() for pad in self.landing_pads(x, y)):
                        yield name, x, y

    def check_strap_clearance(self):
        rules = self.rules
        half_via = rules.via1_size // 2
        straps = [(piece.bbox(), [trapezoid.bbox() for trapezoid in piece.decompose_trapezoids()])
                  for piece in self.metal2_pieces()]
        vias = [piece.bbox() for piece in by_position(self.gds["Via1"].each_merged())]

        for name, x, y in self.pin_landings():
            landing = f"the landing of pin {name} at {rules.point(x, y)} um"
            via = kdb.Box(x - half_via, y - half_via, x + half_via, y + half_via)
            metal2 = via.enlarged(rules.metal2_side, rules.metal2_end)

            for outline, parts in straps:
                strap = f"Metal2 strap {rules.box(outline)}"
                if any(part.overlaps(metal2) for part in parts):
                    self.fail("strap", f"{strap} covers {landing}")
                    continue
                gap = min(distance(part, metal2) for part in parts)
                if gap < rules.metal2_space:
                    self.fail("strap", f"{strap} is {rules.um(gap)} um from the Metal2 of a router via on "
                                       f"{landing}, below M2.b {rules.um(rules.metal2_space)} um")

            for box in vias:
                if box.overlaps(via):
                    self.fail("via1", f"Via1 {rules.box(box)} sits on {landing}")
                    continue
                gap = distance(box, via)
                if gap < rules.via1_space:
                    self.fail("via1", f"Via1 {rules.box(box)} is {rules.um(gap)} um from a router Via1 on "
                                      f"{landing}, below V1.b {rules.um(rules.via1_space)} um")

    # ---- 18 strap obstructions in the LEF ----------------------------------
    def check_strap_obstructions(self):
        if self.macro is None or "error" in self.macro:
            return
        for layer in sorted(self.macro["layers"] - set(CELL_LAYERS)):
            self.fail("lef", f"LEF LAYER {layer}, which a cell must not use")
        for message in self.macro["garbled"]:
            self.fail("lef", message)
        if self.macro["garbled"]:
            return

        obstruction = kdb.Region()
        for layer, corners in self.macro["obstructions"]:
            if layer != "Metal2":
                continue
            scaled = [number / self.rules.dbu for number in corners]
            if any(abs(number - round(number)) > 1e-6 for number in scaled):
                self.fail("lef", "LEF OBS RECT {} {} {} {} on Metal2 is off the database unit".format(*corners))
                continue
            obstruction.insert(kdb.Box(*(round(number) for number in scaled)))

        drawn = self.gds["Metal2"]
        for piece in by_position((drawn - obstruction).each_merged()):
            self.fail("lef", f"Metal2 at {self.rules.box(piece.bbox())} has no LEF OBS on Metal2")
        for piece in by_position((obstruction - drawn).each_merged()):
            self.fail("lef", f"LEF OBS on Metal2 at {self.rules.box(piece.bbox())} covers no drawn Metal2")


# ===========================================================================
# Command line
# ===========================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="Read back a generated cell and check its template.")
    parser.add_argument("--rules", required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--listing", required=True)
    parser.add_argument("--lef", required=True)
    arguments = parser.parse_args(argv)

    try:
        template = Template(load(arguments.rules))
        listing = Listing(arguments.listing, template.layers)
        stream = Stream(arguments.gds, template)
        macro = read_macro(arguments.lef, listing.cell)
    except (RuleFileError, InputError) as error:
        print(f"readback: {error}")
        return 1

    if stream.top is None:
        names = ", ".join(cell.name for cell in stream.tops) or "none"
        count = len(stream.tops)
        print(f"FAIL  {'top cell':<12} {arguments.gds} has {count} top cells ({names}), expected one")
        print(f"readback {listing.cell}: fail")
        return 1

    failures = Readback(template, listing, stream, macro).run()
    for check, message in failures:
        print(f"FAIL  {check:<12} {message}")
    if failures:
        count = len(failures)
        print(f"readback {listing.cell}: fail ({count} {'failure' if count == 1 else 'failures'})")
        return 1
    print(f"readback {listing.cell}: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
