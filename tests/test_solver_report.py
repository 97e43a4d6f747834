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


def test_missing_report_fails(tmp_path, capsys):
    assert solver_report.main([str(tmp_path / "absent.json")]) == 1
    assert "absent.json" in capsys.readouterr().err
