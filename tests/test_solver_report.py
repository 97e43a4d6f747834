# ---------------------------------------------------------------------------
# test_solver_report.py : table of the solver calls of built cells
# ---------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import solver_report  # noqa: E402

CALL = {"stage": "placement", "columns": 1, "placement": 1, "answer": "sat", "rlimit_count": 62,
        "seconds": 0.03, "problem": "place-1-1.smt2", "bytes": 900, "splits": 0}
ROUTE = dict({key: value for key, value in CALL.items() if key != "splits"}, stage="routing", rlimit_count=782340,
             candidates=600, all_pairs=60000, near_pairs=2500)
GOOD = {"cell": "JU_INV_X1", "diffusion_bound": 1, "columns": 1, "sites": 3, "area_um2": 4.2336,
        "generation_seconds": 0.75, "solver": [CALL, ROUTE]}


def write(tmp_path, data, name="report.json"):
    path = tmp_path / name
    path.write_text(data if isinstance(data, str) else json.dumps(data), encoding="utf-8")
    return str(path)


def test_report_lists_every_call(tmp_path, capsys):
    assert solver_report.main([write(tmp_path, GOOD)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "JU_INV_X1: 1 gate columns (bound 1), 3 sites, 4.234 um2, generated in 0.75 s"
    assert out[1].endswith("at most 0 split columns")
    assert "rlimit     782340" in out[2] and "2500 near pairs of 60000" in out[2]
    assert len(out) == 3


def test_failed_build_reports_its_calls(tmp_path, capsys):
    unknown = dict(ROUTE, answer="unknown (canceled)", rlimit_count=None, seconds=None)
    failed = {"cell": "OAI21", "diffusion_bound": 3, "columns": 0, "error": "solver answered unknown",
              "generation_seconds": 12.5, "solver": [CALL, unknown]}
    assert solver_report.main([write(tmp_path, failed)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "OAI21: no layout after 12.50 s: solver answered unknown"
    assert "unknown (canceled)  rlimit          -        - s" in out[2]


@pytest.mark.parametrize("broken", [
    "{not json",
    json.dumps({"solver": []}),
    json.dumps(dict(GOOD, solver=[CALL, {key: value for key, value in ROUTE.items() if key != "near_pairs"}])),
    json.dumps(dict(GOOD, solver=[{key: value for key, value in CALL.items() if key != "splits"}, ROUTE])),
    json.dumps({k: v for k, v in GOOD.items() if k != "sites"}),
    json.dumps({k: v for k, v in GOOD.items() if k != "generation_seconds"}),
    json.dumps(dict(GOOD, generation_seconds="fast")),
])
def test_garbled_report_fails(tmp_path, broken, capsys):
    assert solver_report.main([write(tmp_path, broken)]) == 1
    assert "solver_report:" in capsys.readouterr().err


# ===========================================================================
# Seeds, certificates, start width and Metal2 counts
# ===========================================================================
LATCH = dict(GOOD, cell="JU_LATCH", diffusion_bound=8, columns=12, sites=15, area_um2=21.1680,
             start_columns=12, straps=11, via1=23,
             solver=[dict(CALL, columns=12, seed=7, certificate=True),
                     dict(ROUTE, columns=12, answer="unsat", seed=3, certificate=False),
                     dict(ROUTE, columns=12, placement=2, seed=4, certificate=True)])


def test_report_with_seeds_and_straps(tmp_path, capsys):
    assert solver_report.main([write(tmp_path, LATCH)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == ("JU_LATCH: 12 gate columns (bound 8), 15 sites, 21.168 um2, 11 Metal2 straps, 23 Via1, "
                      "generated in 0.75 s")
    assert out[1] == "  search started at 12 columns, narrower widths were not decided"
    assert "bytes  seed  7  by certificate  at most 0 split columns" in out[2]
    assert "bytes  seed  3  in full         600 shapes" in out[3]
    assert "bytes  seed  4  by certificate  600 shapes" in out[4]
    assert len(out) == 5


def test_report_without_start_width_or_straps(tmp_path, capsys):
    plain = dict(GOOD, start_columns=0, straps=0, via1=0)
    assert solver_report.main([write(tmp_path, plain)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == ("JU_INV_X1: 1 gate columns (bound 1), 3 sites, 4.234 um2, 0 Metal2 straps, 0 Via1, "
                      "generated in 0.75 s")
    assert len(out) == 3


def test_failed_build_names_its_start_width(tmp_path, capsys):
    failed = {"cell": "JU_LATCH", "diffusion_bound": 8, "columns": 0, "error": "solver answered unknown",
              "generation_seconds": 3.0, "start_columns": 12, "solver": [dict(CALL, columns=12, seed=7)]}
    assert solver_report.main([write(tmp_path, failed)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[1] == "  search started at 12 columns, narrower widths were not decided"
    assert "seed  7  at most 0 split columns" in out[2]


# A report written before these fields existed prints as it did.
def test_report_without_the_new_fields(tmp_path, capsys):
    assert solver_report.main([write(tmp_path, GOOD)]) == 0
    out = capsys.readouterr().out
    for word in ("seed", "certificate", "in full", "straps", "Via1", "started"):
        assert word not in out


@pytest.mark.parametrize("edit, phrase", [
    (lambda report: report.update(straps="11"), 'straps is "11", expected a whole number of at least 0'),
    (lambda report: report.update(straps=-1), "straps is -1, expected a whole number"),
    (lambda report: report.update(via1=2.5), "via1 is 2.5, expected a whole number"),
    (lambda report: report.update(via1=True), "via1 is true, expected a whole number"),
    (lambda report: report.update(start_columns=None), "start_columns is null, expected a whole number"),
    (lambda report: report.update(start_columns="12"), 'start_columns is "12", expected a whole number'),
    (lambda report: report["solver"][0].update(seed="7"), 'call 1: seed is "7", expected a whole number'),
    (lambda report: report["solver"][1].update(seed=False), "call 2: seed is false, expected a whole number"),
    (lambda report: report["solver"][1].update(seed=-3), "call 2: seed is -3, expected a whole number"),
    (lambda report: report["solver"][2].update(certificate="yes"), 'call 3: certificate is "yes", expected true'),
    (lambda report: report["solver"][2].update(certificate=1), "call 3: certificate is 1, expected true or false"),
    (lambda report: report["solver"][0].update(certificate=None), "call 1: certificate is null, expected true"),
])
def test_new_field_of_the_wrong_type_fails(tmp_path, capsys, edit, phrase):
    report = json.loads(json.dumps(LATCH))
    edit(report)
    assert solver_report.main([write(tmp_path, report)]) == 1
    captured = capsys.readouterr()
    assert phrase in captured.err
    assert captured.out == ""


def test_report_with_notch_fills_and_a_refused_drawing(tmp_path, capsys):
    refused = "NOR3: drawn shapes too near, M1.e: Metal1 of VSS 190 nm from a wide line of Y over 1200 nm"
    report = dict(GOOD, notch_fills=2, solver=[CALL, dict(ROUTE, refused=refused), dict(CALL, placement=2), ROUTE])
    assert solver_report.main([write(tmp_path, report)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "JU_INV_X1: 1 gate columns (bound 1), 3 sites, 4.234 um2, 2 notch fills, generated in 0.75 s"
    assert out[3] == "    drawing refused, placement excluded: " + refused
    assert len(out) == 6


@pytest.mark.parametrize("edit, phrase", [
    (lambda report: report.update(notch_fills=-1), "notch_fills is -1, expected a whole number"),
    (lambda report: report.update(notch_fills="1"), 'notch_fills is "1", expected a whole number'),
    (lambda report: report["solver"][1].update(refused=""), 'call 2: refused is "", expected a written reason'),
    (lambda report: report["solver"][1].update(refused=7), "call 2: refused is 7, expected a written reason"),
])
def test_notch_fill_field_of_the_wrong_type_fails(tmp_path, capsys, edit, phrase):
    report = json.loads(json.dumps(GOOD))
    edit(report)
    assert solver_report.main([write(tmp_path, report)]) == 1
    assert phrase in capsys.readouterr().err


def test_missing_report_fails(tmp_path, capsys):
    assert solver_report.main([str(tmp_path / "absent.json")]) == 1
    assert "absent.json" in capsys.readouterr().err
