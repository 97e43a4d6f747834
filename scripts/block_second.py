#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# block_second.py : ngspice run of a block path against OpenSTA
# ---------------------------------------------------------------------------
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from char_second import SecondError, header, simulate

# limits, as a share of the second answer
PATH_LIMIT = 0.05
STAGE_LIMIT = 0.10

# start edges of the second transient, ns
RISE_NS = 1.0
FALL_NS = 11.0
STOP_NS = 21.0

INSTANCE = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*)\)\s*;\s*$")
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\\?[^\s()]*)\s*\)")


# ===========================================================================
# Inputs
# ===========================================================================
def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise SecondError(f"{path}: cannot read the {what} ({error.strerror})") from None


def read_netlist(path):
    """Ports and instances of a flat gate-level netlist, each instance (name, master, {port: net})."""
    text = read_text(path, "netlist")
    body = re.sub(r"//.*", "", text)
    if "module" not in body or "endmodule" not in body:
        raise SecondError(f"{path}: no module")
    instances, inputs, outputs = [], [], []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        words = statement.split()
        if words[:1] in (["input"], ["output"]):
            if "[" in statement:
                raise SecondError(f"{path}: bus ports are not read: {statement}")
            names = [name.strip() for name in statement[len(words[0]):].split(",")]
            (inputs if words[0] == "input" else outputs).extend(names)
            continue
        if not statement or words[0] in ("module", "wire", "inout", "endmodule"):
            continue
        match = INSTANCE.match(statement + ";")
        if not match:
            raise SecondError(f"{path}: statement not understood: {statement[:60]}")
        master, name, pins = match.groups()
        connections = dict(CONNECTION.findall(pins))
        if pins.strip() and not connections:
            raise SecondError(f"{path}: connections of {name} not understood")
        if connections:
            instances.append((name, master, connections))
    if not instances or not outputs:
        raise SecondError(f"{path}: no connected instance or no output")
    return inputs, outputs, instances


def read_sdc(path):
    """The output load (pF) and the input slew (ns) that the SDC sets."""
    text = read_text(path, "SDC")
    load = re.findall(r"^\s*set_load\s+([0-9.eE+-]+)\s+\[all_outputs\]\s*$", text, re.M)
    slew = re.findall(r"^\s*set_input_transition\s+([0-9.eE+-]+)\s+\[get_ports \w+\]\s*$", text, re.M)
    if len(load) != 1 or len(slew) != 1:
        raise SecondError(f"{path}: one set_load on all_outputs and one set_input_transition are needed")
    return float(load[0]), float(slew[0])


def read_spef(path):
    """Each net's resistors and grounded capacitors, ohm and pF, by SPEF node name."""
    text = read_text(path, "SPEF")
    units = {}
    for kind, value, unit in re.findall(r"^\*([CR])_UNIT\s+([0-9.]+)\s+(\S+)\s*$", text, re.M):
        scales = {"C": {"PF": 1.0, "FF": 1e-3}, "R": {"OHM": 1.0, "KOHM": 1e3}}[kind]
        if unit not in scales:
            raise SecondError(f"{path}: unit {unit} not understood")
        if kind in units:
            raise SecondError(f"{path}: *{kind}_UNIT given twice")
        units[kind] = float(value) * scales[unit]
    if set(units) != {"C", "R"}:
        raise SecondError(f"{path}: no *C_UNIT or *R_UNIT")
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text, re.M))

    def name_of(token):
        prefix, colon, rest = token.partition(":")
        return names.get(prefix, prefix) + colon + rest

    nets, current, section = {}, None, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "*D_NET":
            if len(words) != 3:
                raise SecondError(f"{path}:{number}: *D_NET not understood")
            current = {"net": name_of(words[1]), "pins": set(), "caps": [], "resistors": []}
            nets[current["net"]] = current
            section = None
        elif words[0] in ("*CONN", "*CAP", "*RES"):
            section = words[0]
        elif words[0] == "*END":
            current, section = None, None
        elif current is not None and words[0].startswith("*") and words[0] not in ("*I", "*P"):
            raise SecondError(f"{path}:{number}: {words[0]} of net {current['net']} not understood")
        elif current is not None and section == "*CONN":
            if words[0] not in ("*I", "*P") or len(words) < 3:
                raise SecondError(f"{path}:{number}: connection not understood")
            current["pins"].add(name_of(words[1]))
        elif current is not None and section in ("*CAP", "*RES"):
            try:
                value = float(words[-1])
            except ValueError:
                raise SecondError(f"{path}:{number}: value '{words[-1]}' is not a number") from None
            nodes = [name_of(token) for token in words[1:-1]]
            if section == "*RES":
                if len(nodes) != 2:
                    raise SecondError(f"{path}:{number}: resistor not understood")
                current["resistors"].append((nodes[0], nodes[1], value * units["R"]))
            elif len(nodes) in (1, 2):
                # coupling is grounded at this net's own node, as OpenSTA takes it
                current["caps"].append((nodes, value * units["C"]))
            else:
                raise SecondError(f"{path}:{number}: capacitor not understood")
        elif current is not None:
            raise SecondError(f"{path}:{number}: line of net {current['net']} not understood")
    if not nets:
        raise SecondError(f"{path}: no *D_NET")
    return nets


def read_thresholds(path):
    """The Liberty's slew thresholds as a share of the swing, lower and upper."""
    text = read_text(path, "Liberty")
    shares = []
    for bound in ("lower", "upper"):
        values = {float(value) for value in
                  re.findall(rf"slew_{bound}_threshold_pct_(?:rise|fall)\s*:\s*([0-9.]+)\s*;", text)}
        if len(values) != 1:
            raise SecondError(f"{path}: no single slew_{bound}_threshold_pct for rise and fall")
        shares.append(values.pop() / 100)
    if not 0 <= shares[0] < shares[1] <= 1:
        raise SecondError(f"{path}: slew thresholds {shares} not understood")
    return shares


def read_path(path):
    """Arrival of each pin of the path for each start edge, ns."""
    arrivals = {"rise": [], "fall": []}
    for number, line in enumerate(read_text(path, "path").splitlines(), 1):
        words = line.split()
        if len(words) != 3 or words[0] not in arrivals:
            raise SecondError(f"{path}:{number}: line not understood: {line.strip()}")
        try:
            arrivals[words[0]].append((words[1], float(words[2])))
        except ValueError:
            raise SecondError(f"{path}:{number}: arrival '{words[2]}' is not a number") from None
    for edge, points in arrivals.items():
        if len(points) < 2:
            raise SecondError(f"{path}: no {edge} path")
        if points[0][0] != arrivals["rise"][0][0] or points[-1][0] != arrivals["rise"][-1][0]:
            raise SecondError(f"{path}: the rise and fall paths differ in their ends")
    return arrivals


def subckt_ports(path):
    text = read_text(path, "extracted netlist")
    match = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I)
    if not match:
        raise SecondError(f"{path}: no .subckt")
    return match.group(1), match.group(2).split()


# ===========================================================================
# Deck
# ===========================================================================
def deck(args, setup, corner, netlist, nets, ports, arrivals):
    inputs, outputs, instances = netlist
    load_pf, input_slew_ns = read_sdc(args.sdc)
    vdd = corner["vdd"]
    power, ground = setup["spice"]["power"], setup["spice"]["ground"]
    masters = sorted({master for _, master, _ in instances})
    missing = [master for master in masters if master not in ports]
    if missing:
        raise SecondError(f"no extracted netlist of {', '.join(missing)}")

    text = header(setup, corner, args.cells[0])
    for path in args.cells[1:]:
        text += f".include {Path(path).resolve()}\n"
    text += f"vvdd {power} 0 {vdd}\nvvss {ground} 0 0\n"

    # each instance pin is its own node, joined to its net by the SPEF's resistors
    used = set()
    for name, master, connections in instances:
        nodes = []
        for port in ports[master]:
            if port == power or port == ground:
                nodes.append(port)
            elif port in connections:
                nodes.append(pin_node(f"{name}:{port}"))
                used.add(connections[port])
            else:
                raise SecondError(f"{name}: port {port} of {master} is not connected")
        text += f"x{name} {' '.join(nodes)} {master}\n"
    # the SPEF must join exactly the pins that the netlist puts on each net
    pins = {}
    for name, _, connections in instances:
        for port, net in connections.items():
            pins.setdefault(net, set()).add(f"{name}:{port}")
    for net in used:
        if net in outputs or net in inputs:
            pins[net].add(net)

    count = 0
    for net in sorted(used):
        if net not in nets:
            raise SecondError(f"net {net} is not in the SPEF")
        if nets[net]["pins"] != pins[net]:
            raise SecondError(f"net {net} joins {sorted(nets[net]['pins'])} in the SPEF "
                              f"and {sorted(pins[net])} in the netlist")
        own = nets[net]["pins"]
        for first, second, ohms in nets[net]["resistors"]:
            count += 1
            text += f"rw{count} {pin_node(first)} {pin_node(second)} {max(ohms, 1e-3):.6g}\n"
        for nodes, picofarads in nets[net]["caps"]:
            mine = [item for item in nodes if item in own or item.split(":")[0] == net]
            if not mine:
                raise SecondError(f"net {net}: capacitor on {' '.join(nodes)} has no node of its own")
            if picofarads > 0:
                count += 1
                text += f"cw{count} {pin_node(mine[0])} 0 {picofarads:.6g}p\n"
    for port in outputs:
        text += f"cl_{port} {pin_node(port)} 0 {load_pf:.6g}p\n"

    # the start port ramps over the input slew, taken between the Liberty's thresholds
    lower, upper = read_thresholds(args.lib)
    ramp = input_slew_ns / (upper - lower)
    start = pin_node(arrivals["rise"][0][0])
    text += (f"vstart {start} 0 pwl(0 0 {RISE_NS}n 0 {RISE_NS + ramp:.6g}n {vdd} "
             f"{FALL_NS}n {vdd} {FALL_NS + ramp:.6g}n 0)\n")
    text += f".control\ntran 1p {STOP_NS}n\n"
    names = []
    # each edge's measurements start at that edge, so nothing earlier is counted
    for edge, begin in (("rise", RISE_NS), ("fall", FALL_NS)):
        for index, (pin, _) in enumerate(arrivals[edge][1:], 1):
            label = f"{edge}_{index}"
            names.append(label)
            text += (f"meas tran {label} trig v({start}) val={vdd / 2} td={begin}n {edge}=1 "
                     f"targ v({pin_node(pin.replace('/', ':'))}) val={vdd / 2} td={begin}n cross=1\n")
    text += "print " + " ".join(names) + "\n.endc\n.end\n"
    return text


def pin_node(name):
    """An ngspice node for a SPEF node: INSTANCE:PIN, NET:N or a port."""
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


# ===========================================================================
# Comparison
# ===========================================================================
def compare(name, sta, second, limit):
    if not (math.isfinite(sta) and math.isfinite(second)) or second <= 0:
        raise SecondError(f"{name}: cannot compare {sta} with {second}")
    share = abs(sta - second) / second
    return {"name": name, "sta": sta, "second": second, "share": share, "limit": limit,
            "pass": share <= limit}


def rows(arrivals, values):
    result = []
    for edge in ("rise", "fall"):
        points = arrivals[edge]
        origin = points[0][1]
        measured = []
        for index in range(1, len(points)):
            key = f"{edge}_{index}"
            if key not in values:
                raise SecondError(f"ngspice printed no {key}")
            measured.append(values[key] * 1e9)
        result.append(compare(f"{edge} at {points[0][0]}: {points[-1][0]} (ns)",
                              points[-1][1] - origin, measured[-1], PATH_LIMIT))
        # the path's last cell, the tap inverter, whose edges differ
        if len(points) < 4:
            raise SecondError(f"the {edge} path has no cell")
        result.append(compare(f"{edge} at {points[0][0]}: {points[-3][0]} to {points[-2][0]} (ns)",
                              points[-2][1] - points[-3][1], measured[-2] - measured[-3], STAGE_LIMIT))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="ngspice run of a block path against OpenSTA")
    parser.add_argument("--setup", required=True, help="characterisation setup (spice and corners)")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--netlist", required=True, help="gate-level netlist of the block")
    parser.add_argument("--spef", required=True)
    parser.add_argument("--path", required=True, help="path_CORNER.txt from sta.tcl")
    parser.add_argument("--cells", nargs="+", required=True, help="extracted cell netlists")
    parser.add_argument("--lib", required=True, help="the corner's Liberty, for its slew thresholds")
    parser.add_argument("--sdc", required=True, help="its set_load and set_input_transition")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        try:
            setup = tomllib.loads(read_text(args.setup, "setup"))
        except tomllib.TOMLDecodeError as error:
            raise SecondError(f"{args.setup}: garbled TOML ({error})") from None
        corners = [item for item in setup.get("corner", []) if item.get("name") == args.corner]
        if len(corners) != 1:
            raise SecondError(f"{args.setup}: no corner {args.corner}")
        ports = dict(subckt_ports(path) for path in args.cells)
        netlist = read_netlist(args.netlist)
        arrivals = read_path(args.path)
        text = deck(args, setup, corners[0], netlist, read_spef(args.spef), ports, arrivals)
        values = simulate(Path(args.out), "path", text, setup)
        table = rows(arrivals, values)
    except SecondError as error:
        print(f"block_second: {error}", file=sys.stderr)
        return 1

    print(f"| Figure at {args.corner} | OpenSTA | ngspice | Error | Limit |")
    print("|---|---|---|---|---|")
    for row in table:
        print(f"| {row['name']} | {row['sta']:.4f} | {row['second']:.4f} | "
              f"{100 * row['share']:.2f}% | {100 * row['limit']:.0f}% |")
    failed = [row["name"] for row in table if not row["pass"]]
    for name in failed:
        print(f"block_second: {name} is past its limit", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
