#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# char_second.py : second simulations of energy, leakage and FO4
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

# limits, as a share of the second answer
ENERGY_LIMIT = 0.05
LEAKAGE_LIMIT = 0.02
FO4_LIMIT = 0.10

# edges of the second transient, ns: long quiet windows unlike the characteriser's
START_NS = 1.0
WINDOW_NS = 30.0


class SecondError(Exception):
    pass


# ---- Liberty -----------------------------------------------------------------

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')


def tokens(text, where):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    if "/*" in text:
        raise SecondError(f"{where}: unclosed comment")
    text = text.replace("\\\n", " ")
    return TOKEN.findall(text)


def parse_group(items, at, where):
    """Statements up to the matching '}': (attributes, groups, next position)."""
    attributes, groups = {}, []
    while True:
        if at >= len(items):
            raise SecondError(f"{where}: a group has no closing brace")
        if items[at] == "}":
            return attributes, groups, at + 1
        name = items[at]
        if at + 1 >= len(items):
            raise SecondError(f"{where}: ends after {name}")
        if items[at + 1] == ":":
            end = items.index(";", at + 2) if ";" in items[at + 2:] else -1
            if end < 0:
                raise SecondError(f"{where}: attribute {name} has no ';'")
            attributes[name] = " ".join(items[at + 2:end]).strip('"')
            at = end + 1
        elif items[at + 1] == "(":
            close = items.index(")", at + 2)
            args = [item.strip('"') for item in items[at + 2:close] if item != ","]
            if close + 1 < len(items) and items[close + 1] == "{":
                inner, children, at = parse_group(items, close + 2, where)
                groups.append((name, args, inner, children))
            else:
                attributes.setdefault(name, []).append(args)
                at = close + 2
        else:
            raise SecondError(f"{where}: unexpected '{name}'")


def read_cell(path, cell):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise SecondError(f"{path}: {error.strerror}") from error
    items = tokens(text, path)
    if len(items) < 4 or items[0] != "library" or items[1] != "(":
        raise SecondError(f"{path}: not a Liberty library")
    close = items.index(")")
    if items[close + 1] != "{":
        raise SecondError(f"{path}: not a Liberty library")
    _, groups, _ = parse_group(items, close + 2, path)
    for kind, args, attributes, children in groups:
        if kind == "cell" and args == [cell]:
            return attributes, children
    raise SecondError(f"{path}: no cell {cell}")


def numbers(text, where):
    try:
        return [float(item) for item in text.split(",")]
    except ValueError as error:
        raise SecondError(f"{where}: '{text}' is not a list of numbers") from error


def table(children, kind, where):
    for name, _, attributes, _ in children:
        if name == kind:
            rows = [numbers(row, where) for row in attributes["values"][0]]
            return rows
    raise SecondError(f"{where}: no {kind} table")


def pin_group(children, pin, where):
    for kind, args, attributes, inner in children:
        if kind == "pin" and args == [pin]:
            return attributes, inner
    raise SecondError(f"{where}: no pin {pin}")


# ---- ngspice -------------------------------------------------------------------

def simulate(folder, name, text, setup):
    folder.mkdir(parents=True, exist_ok=True)
    init = "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {os.path.expandvars(path)}\n"
                                                               for path in setup["spice"]["osdi"])
    (folder / ".spiceinit").write_text(init)
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    output = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(output)
    for line in output.splitlines():
        if "Error" in line or "failed" in line or "could not find" in line:
            raise SecondError(f"ngspice: {line.strip()} ({folder / name}.log)")
    if run.returncode != 0:
        raise SecondError(f"ngspice exited with status {run.returncode} ({folder / name}.log)")
    values = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def header(setup, corner, netlist):
    models = os.path.expandvars(setup["spice"]["models"])
    section = setup["spice"]["section"].replace("{process}", corner["process"])
    return (f"* second answer at {corner['name']}\n.lib {models} {section}\n.temp {corner['temp']}\n"
            f".options reltol=1e-5\n.include {Path(netlist).resolve()}\n")


def supplies(args, vdd):
    return f"vvdd {args.power} 0 {vdd}\nvvss {args.ground} 0 0\n"


def need(values, key, where):
    if key not in values:
        raise SecondError(f"{where}: ngspice printed no {key}")
    return values[key]


# ---- comparisons -----------------------------------------------------------------

def compare(name, from_liberty, second, limit):
    """One row of the table; the share is taken of the second answer."""
    if not (math.isfinite(from_liberty) and math.isfinite(second)) or second == 0:
        raise SecondError(f"{name}: cannot compare {from_liberty} with {second}")
    share = abs(from_liberty - second) / abs(second)
    return {"name": name, "liberty": from_liberty, "second": second, "share": share, "limit": limit,
            "pass": share <= limit}


def leakage_rows(args, setup, corner, cell_attributes, ports):
    vdd = corner["vdd"]
    inputs = [port for port in ports if port not in (args.output, args.power, args.ground)]
    rows = []
    for state in range(2 ** len(inputs)):
        levels = {pin: (state >> (len(inputs) - 1 - k)) & 1 for k, pin in enumerate(inputs)}
        when = "&".join(("" if levels[pin] else "!") + pin for pin in inputs)
        listed = [group for group in cell_attributes if group[0] == "leakage_power" and group[2].get("when") == when]
        if len(listed) != 1:
            raise SecondError(f"{args.cell}: {len(listed)} leakage_power groups for state {when}")
        text = header(setup, corner, args.netlist)
        text += f"x1 {' '.join(ports)} {args.cell}\n{supplies(args, vdd)}"
        power = f"-i(vvdd)*{vdd}"
        for pin in inputs:
            text += f"vin_{pin} {pin} 0 {vdd if levels[pin] else 0}\n"
            if levels[pin]:
                power += f" - i(vin_{pin})*{vdd}"
        text += f".control\nop\nlet leak = {power}\nprint leak\n.endc\n.end\n"
        values = simulate(Path(args.out) / "leakage", f"state{state}", text, setup)
        second = need(values, "leak", f"leakage state {when}") * 1e12
        rows.append(compare(f"leakage {when} (pW)", float(listed[0][2]["value"]), second, LEAKAGE_LIMIT))
    return rows


def energy_rows(args, setup, corner, pin_children, slew_ns, load_pf):
    vdd = corner["vdd"]
    ramp = slew_ns / 0.6
    rise_at = START_NS
    fall_at = START_NS + WINDOW_NS
    stop = START_NS + 2 * WINDOW_NS
    text = header(setup, corner, args.netlist)
    text += (f"x1 {' '.join(args.ports)} {args.cell}\n{supplies(args, vdd)}"
             f"vin {args.input} 0 pwl(0 0 {rise_at}n 0 {rise_at + ramp}n {vdd} {fall_at}n {vdd} "
             f"{fall_at + ramp}n 0)\ncload {args.output} 0 {load_pf}p\n"
             f".control\ntran 1p {stop}n\n"
             f"meas tran q_up integ i(vvdd) from={rise_at}n to={fall_at}n\n"
             f"meas tran q_down integ i(vvdd) from={fall_at}n to={stop}n\n"
             f"meas tran y0 find v({args.output}) at={rise_at}n\n"
             f"meas tran y1 find v({args.output}) at={fall_at}n\n"
             f"meas tran y2 find v({args.output}) at={stop - 0.01}n\n"
             f"print q_up q_down y0 y1 y2\n.endc\n.end\n")
    values = simulate(Path(args.out) / "energy", "edges", text, setup)

    # supply leakage of each state, by operating point
    leak = {}
    for level in (0, 1):
        op = header(setup, corner, args.netlist)
        op += (f"x1 {' '.join(args.ports)} {args.cell}\n{supplies(args, vdd)}"
               f"vin {args.input} 0 {vdd * level}\n.control\nop\nlet p = -i(vvdd)*{vdd}\nprint p\n.endc\n.end\n")
        leak[level] = need(simulate(Path(args.out) / "energy", f"op{level}", op, setup), "p", "supply leakage")

    # the load's CV2 where the supply charged it, from the output's own swing
    swing_up = need(values, "y1", "energy") - need(values, "y0", "energy")
    swing_down = need(values, "y2", "energy") - need(values, "y1", "energy")
    window = WINDOW_NS * 1e-9
    edge_up = -need(values, "q_up", "energy") * vdd - max(swing_up, 0) * load_pf * 1e-12 * vdd \
        - leak[0] * ramp * 0.5e-9 - leak[1] * (window - ramp * 0.5e-9)
    edge_down = -need(values, "q_down", "energy") * vdd - max(swing_down, 0) * load_pf * 1e-12 * vdd \
        - leak[1] * ramp * 0.5e-9 - leak[0] * (window - ramp * 0.5e-9)

    # input rising gives the output edge that the function says
    rising_output = swing_up > 0
    second = {"rise_power": edge_up if rising_output else edge_down,
              "fall_power": edge_down if rising_output else edge_up}
    power = [group for group in pin_children if group[0] == "internal_power"]
    if len(power) != 1:
        raise SecondError(f"{args.cell}: {len(power)} internal_power groups on {args.output}")
    rows = []
    for kind in ("rise_power", "fall_power"):
        entry = table(power[0][3], kind, args.lib)[args.slew_index][args.load_index]
        rows.append(compare(f"{kind} at {slew_ns} ns, {load_pf} pF (fJ)", entry * 1e3, second[kind] * 1e15,
                            ENERGY_LIMIT))
    return rows


def fo4_rows(args, setup, corner):
    run = subprocess.run([args.char, "figures", "--lib", args.lib, "--cell", args.cell], capture_output=True,
                         text=True)
    if run.returncode != 0:
        raise SecondError(f"jutick-char figures: {run.stderr.strip()}")
    rows = [line for line in run.stdout.splitlines() if line.startswith(f"| {args.cell} |")]
    if len(rows) != 1:
        raise SecondError(f"jutick-char figures printed no row of {args.cell}")
    fo4_ps = float(rows[0].split("|")[6])

    # a chain of the cell, each stage driving four; stage 2 is measured
    vdd = corner["vdd"]
    def instance(name, node_in, node_out):
        nodes = [node_in if port == args.input else node_out if port == args.output else port
                 for port in args.ports]
        return f"{name} {' '.join(nodes)} {args.cell}\n"

    text = header(setup, corner, args.netlist) + supplies(args, vdd)
    text += f"vin n0 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)\n"
    text += instance("x0", "n0", "n1")
    for stage in (1, 2, 3):
        for copy in range(4):
            out = f"n{stage + 1}" if copy == 0 else f"d{stage}_{copy}"
            text += instance(f"x{stage}_{copy}", f"n{stage}", out)
            if copy:
                text += f"cd{stage}_{copy} {out} 0 {4 * args.input_pf}p\n"
    text += f"cend n4 0 {4 * args.input_pf}p\n"
    edge = "rise" if args.positive else "fall"
    other = "fall" if args.positive else "rise"
    text += (".control\ntran 1p 11n\n"
             f"meas tran up trig v(n2) val={vdd / 2} rise=1 targ v(n3) val={vdd / 2} {edge}=1\n"
             f"meas tran down trig v(n2) val={vdd / 2} fall=1 targ v(n3) val={vdd / 2} {other}=1\n"
             "print up down\n.endc\n.end\n")
    values = simulate(Path(args.out) / "fo4", "chain", text, setup)
    second = 0.5 * (need(values, "up", "FO4 chain") + need(values, "down", "FO4 chain")) * 1e12
    return [compare("FO4 delay (ps)", fo4_ps, second, FO4_LIMIT)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--setup", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--lib", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--char", required=True)
    parser.add_argument("--at", required=True, help="slew index and load index of the energy point, as I,J")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        with open(args.setup, "rb") as handle:
            setup = tomllib.load(handle)
        corners = [corner for corner in setup.get("corner", []) if corner.get("name") == args.corner]
        if len(corners) != 1:
            raise SecondError(f"{args.setup}: no corner {args.corner}")
        corner = corners[0]
        args.power = setup["spice"].get("power", "VDD")
        args.ground = setup["spice"].get("ground", "VSS")
        args.slew_index, args.load_index = (int(part) for part in args.at.split(","))
        slew_ns = setup["grid"]["slew_ns"][args.slew_index]
        load_pf = setup["grid"]["load_pf"][args.load_index]

        try:
            first = Path(args.netlist).read_text(encoding="utf-8")
        except OSError as error:
            raise SecondError(f"{args.netlist}: {error.strerror}") from error
        match = re.search(rf"^\.subckt\s+{re.escape(args.cell)}\s+([^\n]*)$", first, re.M | re.I)
        if not match:
            raise SecondError(f"{args.netlist}: no subcircuit {args.cell}")
        args.ports = [word for word in match.group(1).split() if "=" not in word]

        cell_attributes, cell_children = read_cell(args.lib, args.cell)
        pins = [group for group in cell_children if group[0] == "pin"]
        inputs = [group[1][0] for group in pins if group[2].get("direction") == "input"]
        outputs = [group for group in pins if group[2].get("direction") == "output"]
        if len(inputs) != 1 or len(outputs) != 1:
            raise SecondError(f"{args.cell}: the second answers take one input and one output")
        args.input, args.output = inputs[0], outputs[0][1][0]
        args.input_pf = float(pin_group(cell_children, args.input, args.lib)[0]["capacitance"])
        args.positive = outputs[0][2].get("function", "").replace(" ", "") == args.input

        rows = leakage_rows(args, setup, corner, cell_children, args.ports)
        rows += energy_rows(args, setup, corner, outputs[0][3], slew_ns, load_pf)
        rows += fo4_rows(args, setup, corner)
    except (SecondError, KeyError, ValueError, IndexError) as error:
        print(f"char_second: {error}", file=sys.stderr)
        return 1

    print(f"{args.cell} at {args.corner}, Liberty against a second simulation:")
    print("| Figure | Liberty | Second answer | Difference | Limit | Result |\n|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['name']} | {row['liberty']:.4g} | {row['second']:.4g} | {100 * row['share']:.2f}% "
              f"| {100 * row['limit']:.0f}% | {'pass' if row['pass'] else 'FAIL'} |")
    return 0 if all(row["pass"] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
