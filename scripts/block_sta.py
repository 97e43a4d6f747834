#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# block_sta.py : slack gate of the routed block at every corner
# ---------------------------------------------------------------------------
import argparse
import math
import os
import sys

COUNTS = ("max_slew_violations", "max_capacitance_violations")
CHECKS = ("setup", "hold")


class InputError(Exception):
    pass


def slack(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{path}:{number}: slack '{text}' is not a number") from None
    if math.isnan(value):
        raise InputError(f"{path}:{number}: slack is not a number")
    return value


def read_report(path):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such report")
    corner, endpoints, counts = None, {}, {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if words[0] == "corner" and len(words) == 2 and corner is None:
                corner = words[1]
            elif words[0] == "endpoint" and len(words) == 6 and words[2:5:2] == list(CHECKS):
                if words[1] in endpoints:
                    raise InputError(f"{path}:{number}: endpoint {words[1]} twice")
                endpoints[words[1]] = {"setup": slack(words[3], path, number),
                                       "hold": slack(words[5], path, number)}
            elif words[0] in COUNTS and len(words) == 2 and words[0] not in counts:
                if not words[1].isdigit():
                    raise InputError(f"{path}:{number}: count '{words[1]}' is not a whole number")
                counts[words[0]] = int(words[1])
            else:
                raise InputError(f"{path}:{number}: line not understood: {line.strip()}")
    if corner is None:
        raise InputError(f"{path}: no corner line")
    if not endpoints:
        raise InputError(f"{path}: no endpoint")
    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)} line")
    return corner, endpoints, counts


def judge(reports):
    """Failures, and the worst slack of each check at each corner."""
    failures, worst = [], {}
    for corner, endpoints, counts in reports:
        for check in CHECKS:
            name = min(endpoints, key=lambda endpoint: endpoints[endpoint][check])
            worst[(corner, check)] = (endpoints[name][check], name)
            for endpoint, values in endpoints.items():
                if math.isinf(values[check]):
                    failures.append(f"{corner}: {endpoint} has no {check} constraint")
                elif values[check] < 0:
                    failures.append(f"{corner}: {check} slack {values[check]:.4f} ns at {endpoint}")
        for name, count in counts.items():
            if count:
                failures.append(f"{corner}: {count} {name.replace('_', ' ')}")
    return failures, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="slack gate of the routed block")
    parser.add_argument("reports", nargs="+", help="sta_CORNER.txt of each corner")
    args = parser.parse_args(argv)
    try:
        reports = [read_report(path) for path in args.reports]
    except InputError as error:
        print(f"block_sta: {error}", file=sys.stderr)
        return 1
    corners = [corner for corner, _, _ in reports]
    if len(set(corners)) != len(corners):
        print(f"block_sta: a corner is given twice: {' '.join(corners)}", file=sys.stderr)
        return 1

    failures, worst = judge(reports)
    for (corner, check), (value, name) in worst.items():
        print(f"{corner:<16} worst {check:<5} slack {value:8.4f} ns at {name}")
    for failure in failures:
        print(f"block_sta: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
