#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# solver_report.py : table of the solver calls of built cells
# ---------------------------------------------------------------------------
import argparse
import json
import sys

CALL_KEYS = ("stage", "columns", "placement", "answer", "rlimit_count", "seconds", "bytes")
PAIR_KEYS = ("candidates", "all_pairs", "near_pairs")
PLACEMENT_KEYS = ("splits",)

# Fields that later reports carry and earlier ones lack
COUNT = "a whole number of at least 0"
FLAG = "true or false"
TEXT = "a written reason"
CELL_FIELDS = {"start_columns": COUNT, "straps": COUNT, "via1": COUNT, "notch_fills": COUNT}
CALL_FIELDS = {"seed": COUNT, "certificate": FLAG, "refused": TEXT}


class ReportError(Exception):
    pass


def check_fields(record, fields, where):
    for key, kind in fields.items():
        if key not in record:
            continue
        value = record[key]
        if kind is FLAG:
            fits = isinstance(value, bool)
        elif kind is TEXT:
            fits = isinstance(value, str) and value.strip() != ""
        else:
            fits = isinstance(value, int) and not isinstance(value, bool) and value >= 0
        if not fits:
            raise ReportError(f"{where}{key} is {json.dumps(value)}, expected {kind}")


def load(path):
    try:
        with open(path, encoding="utf-8") as handle:
            report = json.load(handle)
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from error
    if not isinstance(report, dict) or not isinstance(report.get("cell"), str):
        raise ReportError(f"{path}: no cell name")
    calls = report.get("solver")
    if not isinstance(calls, list):
        raise ReportError(f"{path}: no list of solver calls")
    for number, call in enumerate(calls, 1):
        stage = call.get("stage") if isinstance(call, dict) else None
        keys = CALL_KEYS + {"routing": PAIR_KEYS, "placement": PLACEMENT_KEYS}.get(stage, ())
        missing = [key for key in keys if not isinstance(call, dict) or key not in call]
        if missing:
            raise ReportError(f"{path}: call {number} lacks {', '.join(missing)}")
        check_fields(call, CALL_FIELDS, f"{path}: call {number}: ")
    check_fields(report, CELL_FIELDS, f"{path}: ")
    if not isinstance(report.get("generation_seconds"), (int, float)):
        raise ReportError(f"{path}: no generation time")
    if "error" not in report:
        for key in ("sites", "area_um2"):
            if key not in report:
                raise ReportError(f"{path}: no {key} and no error")
    return report


def lines(report):
    name = report["cell"]
    took = f"generated in {report['generation_seconds']:.2f} s"
    if "error" in report:
        yield f"{name}: no layout after {report['generation_seconds']:.2f} s: {report['error']}"
    else:
        size = f"{report['sites']} sites, {report['area_um2']:.3f} um2"
        if "straps" in report:
            size += f", {report['straps']} Metal2 straps"
        if "via1" in report:
            size += f", {report['via1']} Via1"
        if "notch_fills" in report:
            size += f", {report['notch_fills']} notch fills"
        if report.get("columns"):
            yield (f"{name}: {report['columns']} gate columns (bound {report['diffusion_bound']}), "
                   f"{size}, {took}")
        else:
            yield f"{name}: {size}, drawn without the solver, {took}"
    if report.get("start_columns"):
        yield f"  search started at {report['start_columns']} columns, narrower widths were not decided"
    for call in report["solver"]:
        count = "-" if call["rlimit_count"] is None else call["rlimit_count"]
        seconds = "-" if call["seconds"] is None else f"{call['seconds']:.2f}"
        text = (f"  {call['stage']:<9} {call['columns']:>2} columns  attempt {call['placement']}  "
                f"{call['answer']:<5}  rlimit {count:>10}  {seconds:>7} s  "
                f"{call['bytes']:>9} bytes")
        if "seed" in call:
            text += f"  seed {call['seed']:>2}"
        if "certificate" in call:
            text += f"  {'by certificate' if call['certificate'] else 'in full':<14}"
        if call["stage"] == "placement":
            text += f"  at most {call['splits']} split columns"
        if call["stage"] == "routing":
            text += (f"  {call['candidates']} shapes, {call['near_pairs']} near pairs"
                     f" of {call['all_pairs']}")
        yield text
        if "refused" in call:
            yield f"    drawing refused, placement excluded: {call['refused']}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="solver calls of built cells")
    parser.add_argument("reports", nargs="+")
    args = parser.parse_args(argv)
    try:
        reports = [load(path) for path in args.reports]
    except ReportError as error:
        print(f"solver_report: {error}", file=sys.stderr)
        return 1
    for report in reports:
        for line in lines(report):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
