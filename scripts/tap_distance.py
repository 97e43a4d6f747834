#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tap_distance.py : worst diffusion-to-tie distance of a placed block
# ---------------------------------------------------------------------------
import argparse
import math
import os
import sys

import klayout.db as kdb
import numpy

from rulecheck import RuleFileError, entry, load, lookup

ORIENTATIONS = ("N", "S", "FN", "FS")
PLACEMENTS = ("PLACED", "FIXED", "COVER")


class InputError(Exception):
    pass


# ===========================================================================
# DEF: units, rows and placed components
# ===========================================================================
def statements(text, path):
    """The DEF split into statements, each a list of tokens without its ';'."""
    tokens = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0]
        tokens.extend((token, number) for token in line.replace(";", " ; ").split())
    # a section ends with END and its name, and no ';'
    result, current = [], []
    ending = False
    for token, number in tokens:
        if ending:
            result.append([("END", number), (token, number)])
            ending = False
        elif token == "END" and not current:
            ending = True
        elif token == ";":
            result.append(current)
            current = []
        else:
            current.append((token, number))
    if ending:
        raise InputError(f"{path}: END with no name at the end")
    if current:
        raise InputError(f"{path}:{current[0][1]}: statement not closed by ';'")
    return result


def number_at(statement, index, path):
    try:
        token, line = statement[index]
    except IndexError:
        raise InputError(f"{path}:{statement[-1][1]}: statement ends early") from None
    try:
        return int(token)
    except ValueError:
        raise InputError(f"{path}:{line}: '{token}' is not a whole number") from None


def read_def(path):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such DEF")
    with open(path) as handle:
        text = handle.read()
    units, rows, components = None, [], []
    declared, section = None, None
    for statement in statements(text, path):
        if not statement:
            raise InputError(f"{path}: an empty statement (';;')")
        words = [token for token, _ in statement]
        line = statement[0][1]
        if section == "COMPONENTS":
            if words == ["END", "COMPONENTS"]:
                section = None
                continue
            components.append(component(statement, path))
            continue
        if words[:3] == ["UNITS", "DISTANCE", "MICRONS"]:
            units = number_at(statement, 3, path)
        elif words[0] == "ROW":
            rows.append(row(statement, path))
        elif words[0] == "COMPONENTS":
            declared = number_at(statement, 1, path)
            section = "COMPONENTS"
    if section:
        raise InputError(f"{path}: COMPONENTS has no END")
    if not units:
        raise InputError(f"{path}: no UNITS DISTANCE MICRONS")
    if declared is None:
        raise InputError(f"{path}: no COMPONENTS section")
    if declared != len(components):
        raise InputError(f"{path}: COMPONENTS declares {declared} and lists {len(components)}")
    if not rows:
        raise InputError(f"{path}: no ROW")
    scale = 1.0 / units
    for item in rows + components:
        item["x"] *= scale
        item["y"] *= scale
    for item in rows:
        item["step"] *= scale
    return rows, components


def row(statement, path):
    words = [token for token, _ in statement]
    line = statement[0][1]
    if len(words) < 11 or words[6] != "DO" or words[8] != "BY" or words[10] != "STEP":
        raise InputError(f"{path}:{line}: ROW not understood")
    if words[5] not in ORIENTATIONS:
        raise InputError(f"{path}:{line}: row orientation {words[5]}")
    if number_at(statement, 9, path) != 1:
        raise InputError(f"{path}:{line}: a row must be one site high")
    return {"name": words[1], "site": words[2], "x": number_at(statement, 3, path),
            "y": number_at(statement, 4, path), "orient": words[5],
            "sites": number_at(statement, 7, path), "step": number_at(statement, 11, path)}


def component(statement, path):
    words = [token for token, _ in statement]
    line = statement[0][1]
    if len(words) < 3 or words[0] != "-":
        raise InputError(f"{path}:{line}: component not understood")
    name, master = words[1], words[2]
    for index, word in enumerate(words):
        if word == "UNPLACED":
            raise InputError(f"{path}:{line}: {name} is not placed")
        if word in PLACEMENTS:
            if index + 5 >= len(words) or words[index + 1] != "(" or words[index + 4] != ")":
                raise InputError(f"{path}:{line}: placement of {name} not understood")
            orient = words[index + 5]
            if orient not in ORIENTATIONS:
                raise InputError(f"{path}:{line}: {name} has orientation {orient}, not a row's")
            return {"name": name, "master": master, "x": number_at(statement, index + 2, path),
                    "y": number_at(statement, index + 3, path), "orient": orient}
    raise InputError(f"{path}:{line}: {name} has no placement")


# ===========================================================================
# Cells: size from the LEF, diffusions and ties from the GDS
# ===========================================================================
def read_sizes(paths):
    sizes = {}
    for path in paths:
        if not os.path.isfile(path):
            raise InputError(f"{path}: no such LEF")
        macro = None
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                words = line.replace(";", " ").split()
                if words[:1] == ["MACRO"] and len(words) == 2:
                    macro = words[1]
                elif words[:1] == ["END"] or words[:1] == ["SITE"] and len(words) == 2:
                    macro = None
                elif words[:1] == ["SIZE"] and macro:
                    try:
                        if len(words) != 4 or words[2] != "BY":
                            raise ValueError
                        sizes[macro] = (float(words[1]), float(words[3]))
                    except ValueError:
                        raise InputError(f"{path}:{number}: SIZE not understood") from None
    return sizes


def rectangles(region):
    result = []
    for polygon in region.each_merged():
        for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise InputError(f"shape {piece} is not rectilinear")
            box = piece.bbox()
            result.append((box.left, box.bottom, box.right, box.top))
    return result


def read_cells(paths, layers):
    cells = {}
    for path in paths:
        if not os.path.isfile(path):
            raise InputError(f"{path}: no such GDS")
        layout = kdb.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            raise InputError(f"{path}: unreadable GDS ({error})") from None
        scale = layout.dbu
        for top in layout.top_cells():
            def region(name):
                number, datatype = layers[name]
                index = layout.find_layer(number, datatype)
                if index is None:
                    return kdb.Region()
                return kdb.Region(top.begin_shapes_rec(index)).merged()
            activ, psd, nwell = region("Activ"), region("pSD"), region("NWell")
            kinds = {
                "nwell": nwell,
                "pdiff": activ & psd & nwell,
                "ndiff": activ - psd - nwell,
                "ntie":  (activ - psd) & nwell,
                "ptie":  (activ & psd) - nwell,
            }
            cells[top.name] = {kind: [tuple(value * scale for value in box) for box in rectangles(shapes)]
                               for kind, shapes in kinds.items()}
    return cells


def place(box, item, size):
    left, bottom, right, top = box
    width, height = size
    if item["orient"] in ("FN", "S"):
        left, right = width - right, width - left
    if item["orient"] in ("FS", "S"):
        bottom, top = height - top, height - bottom
    return (item["x"] + left, item["y"] + bottom, item["x"] + right, item["y"] + top)


# ===========================================================================
# Rows and wells
# ===========================================================================
ROW_CELL_ORIENTATIONS = {"N": ("N", "FN"), "FS": ("FS", "S")}


def row_of(rows, item, size):
    """The row that holds a placed cell on its sites, or an error."""
    for index, row in enumerate(rows):
        if abs(item["y"] - row["y"]) > 1e-6:
            continue
        end = row["x"] + row["sites"] * row["step"]
        if item["x"] < row["x"] - 1e-6 or item["x"] + size[0] > end + 1e-6:
            continue
        if item["orient"] not in ROW_CELL_ORIENTATIONS[row["orient"]]:
            raise InputError(f"{item['name']} is placed {item['orient']} in {row['name']}, "
                             f"a row of {row['orient']}")
        return index
    raise InputError(f"{item['name']} at ({item['x']:.3f}, {item['y']:.3f}) is in no row")


def to_dbu(box):
    return kdb.Box(*(int(round(value * 1000)) for value in box))


class Wells:
    """The block's merged NWell, each connected piece a well of its own."""

    def __init__(self, boxes):
        region = kdb.Region()
        for box in boxes:
            region.insert(to_dbu(box))
        self.region = region.merged()
        self.pieces = list(self.region.each())

    def of(self, box):
        centre = to_dbu(box).center()
        for index, piece in enumerate(self.pieces):
            if piece.inside(centre):
                return index
        return None

    def split(self, box):
        """The parts of a box inside each well, and whether any part is outside all."""
        area = kdb.Region(to_dbu(box))
        outside = not (area - self.region).is_empty()
        parts = []
        for polygon in (area & self.region).each():
            for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
                inner = piece.bbox()
                part = (inner.left / 1000, inner.bottom / 1000, inner.right / 1000, inner.top / 1000)
                parts.append((self.of(part), part))
        return parts, outside


# ===========================================================================
# Distances
# ===========================================================================
def samples(box, step):
    left, bottom, right, top = box
    xs = numpy.linspace(left, right, max(2, int(math.ceil((right - left) / step)) + 1))
    ys = numpy.linspace(bottom, top, max(2, int(math.ceil((top - bottom) / step)) + 1))
    grid_x, grid_y = numpy.meshgrid(xs, ys)
    return grid_x.ravel(), grid_y.ravel()


def nearest(points, ties):
    """Distance of each point to the nearest tie rectangle, inf with none."""
    xs, ys = points
    best = numpy.full(xs.shape, numpy.inf)
    for left, bottom, right, top in ties:
        dx = numpy.maximum(numpy.maximum(left - xs, xs - right), 0.0)
        dy = numpy.maximum(numpy.maximum(bottom - ys, ys - top), 0.0)
        best = numpy.minimum(best, numpy.hypot(dx, dy))
    return best


def worst_of(box, ties, step):
    points = samples(box, step)
    distance = nearest(points, ties)
    index = int(numpy.argmax(distance))
    return float(distance[index]), (float(points[0][index]), float(points[1][index]))


def analyse(rows, components, sizes, cells, template, step):
    height = template["site_height"]
    for row in rows:
        if row["orient"] not in ROW_CELL_ORIENTATIONS:
            raise InputError(f"{row['name']} has orientation {row['orient']}; rows are N or FS")
    for item in components:
        if item["master"] not in sizes:
            raise InputError(f"{item['name']}: no LEF of {item['master']}")
        if item["master"] not in cells:
            raise InputError(f"{item['name']}: no GDS of {item['master']}")

    # every shape of every placed cell
    placed = {"nwell": [], "ntie": [], "ptie": [], "pdiff": [], "ndiff": []}
    for item in components:
        size = sizes[item["master"]]
        index = row_of(rows, item, size)
        for kind, boxes in cells[item["master"]].items():
            for box in boxes:
                placed[kind].append((item["name"], index, place(box, item, size)))

    wells = Wells([box for _, _, box in placed["nwell"]])
    ntie = {}
    for _, _, box in placed["ntie"]:
        ntie.setdefault(wells.of(box), []).append(box)
    ptie = [box for _, _, box in placed["ptie"]]

    def measure(what, row, kind, box):
        if kind == "ndiff":
            distance, point = worst_of(box, ptie, step)
            return [{"what": what, "row": row, "distance": distance, "point": point}]
        parts, outside = wells.split(box)
        if outside:
            x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
            return [{"what": f"{what} outside NWell", "row": row, "distance": math.inf, "point": (x, y)}]
        result = []
        for well, part in parts:
            distance, point = worst_of(part, ntie.get(well, []), step)
            result.append({"what": what, "row": row, "distance": distance, "point": point})
        return result

    results = []

    # diffusions of the placed cells
    for kind in ("pdiff", "ndiff"):
        for name, index, box in placed[kind]:
            results += measure(f"{name} {kind}", rows[index]["name"], kind, box)

    # any diffusion a row may hold, from its first site to its last
    for item in rows:
        length = item["sites"] * item["step"]
        left = item["x"] + template["activ_edge"]
        right = item["x"] + length - template["activ_edge"]
        for kind, low, high in (("ndiff", template["nmos_activ_bottom"], template["nmos_activ_top"]),
                                ("pdiff", template["pmos_activ_bottom"], template["pmos_activ_top"])):
            if item["orient"] == "FS":
                low, high = height - high, height - low
            box = (left, item["y"] + low, right, item["y"] + high)
            results += measure(f"row band {kind}", item["name"], kind, box)
    return results


# ===========================================================================
# Report
# ===========================================================================
def worst(results):
    if not results:
        raise InputError("no diffusion to measure")
    return max(results, key=lambda result: result["distance"])


def describe(result):
    x, y = result["point"]
    distance = "no tie" if math.isinf(result["distance"]) else f"{result['distance']:.3f} um"
    return f"{result['row']:<8} {result['what']:<24} {distance:>10} at ({x:.3f}, {y:.3f})"


def template_numbers(data):
    names = {
        "site_height":       "site.height",
        "activ_edge":        "template.activ_edge",
        "nmos_activ_bottom": "template.nmos_activ_bottom",
        "nmos_activ_top":    "template.nmos_activ_top",
        "pmos_activ_bottom": "template.pmos_activ_bottom",
        "pmos_activ_top":    "template.pmos_activ_top",
    }
    return {key: lookup(data, name) for key, name in names.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="worst diffusion-to-tie distance of a placed block")
    parser.add_argument("--rules", required=True)
    parser.add_argument("--def", dest="def_file", required=True)
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--step", type=float, default=0.01, help="sampling step (um)")
    parser.add_argument("--report")
    args = parser.parse_args(argv)

    try:
        data = load(args.rules)
        limit = min(lookup(data, "LU.a"), lookup(data, "LU.b"))
        layers = {name: tuple(entry(data, f"layers.{name}")) for name in ("Activ", "pSD", "NWell")}
        template = template_numbers(data)
        rows, components = read_def(args.def_file)
        results = analyse(rows, components, read_sizes(args.lef), read_cells(args.gds, layers),
                          template, args.step)
        result = worst(results)
    except (InputError, RuleFileError) as error:
        print(f"tap_distance: {error}", file=sys.stderr)
        return 1

    by_row = {}
    for item in results:
        if item["row"] not in by_row or item["distance"] > by_row[item["row"]]["distance"]:
            by_row[item["row"]] = item
    lines = [f"limit {limit:.3f} um (LU.a, LU.b), sampled every {args.step:.3f} um"]
    lines += [describe(by_row[item["name"]]) for item in rows]
    placed = [item for item in results if not item["what"].startswith("row band")]
    if placed:
        lines.append(f"placed {describe(worst(placed))}")
    lines.append(f"worst {describe(result)}")
    verdict = result["distance"] <= limit
    if verdict:
        lines.append("PASS")
    elif math.isinf(result["distance"]):
        lines.append("FAIL: a diffusion has no tie of its well")
    else:
        lines.append(f"FAIL: {result['distance']:.3f} um is past {limit:.3f} um")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.report:
        with open(args.report, "w") as handle:
            handle.write(text)
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main())
