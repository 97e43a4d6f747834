# ---------------------------------------------------------------------------
# test_gen_cases.py : generator cases built from their search records and
#                     read back, misses listed
# ---------------------------------------------------------------------------
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GEN = ROOT / "build" / "gen" / "jutick-gen"
Z3 = Path(os.environ.get("JUTICK_Z3", ROOT / ".venv" / "bin" / "z3"))
RULES = ROOT / "rules" / "jutick.toml"
NETLISTS = ROOT / "tests" / "cases" / "gen"
PENDING = ROOT / "signoff" / "pending"
MISS = "plan:miss:gen:"

CASES = {
    "CLK_INV":   "gates.sp",
    "TGATE":     "gates.sp",
    "NAND2_N30": "gates.sp",
    "NOR2_N30":  "gates.sp",
    "AOI21":     "gates.sp",
    "OAI21":     "gates.sp",
    "TGATE_N19": "gates.sp",
    "NAND3":     "gates.sp",
    "NOR3":      "gates.sp",
    "STDFF_ML":  "latch.sp",
    "DLY_M2":    "straps.sp",
}


def listed_misses(path=PENDING):
    """Case names of the pending rows keyed plan:miss:gen:NAME, with reasons."""
    misses = {}
    for line in Path(path).read_text(encoding="utf-8").splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if key.startswith(MISS):
            if not reason.strip():
                raise ValueError(f"{path}: row {key} gives no reason")
            misses[key[len(MISS):]] = reason.strip()
    return misses


def build_case(name, out):
    """Generator and read-back of one case; None when both pass, else the failure."""
    for tool in (GEN, Z3):
        if not os.access(tool, os.X_OK):
            return f"{tool} is missing"
    netlist = NETLISTS / CASES[name]
    record = NETLISTS / f"{name}.search"   # written by make search CASE=NAME
    options = NETLISTS / f"{name}.options"
    stated = ["--options", str(options)] if options.is_file() else []
    built = subprocess.run([str(GEN), "cell", "--rules", str(RULES), "--z3", str(Z3), "--netlist", str(netlist),
                            "--cell", name, "--search", str(record), *stated, "--out", str(out)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        return built.stderr.strip() or f"jutick-gen: exit {built.returncode}"
    read = subprocess.run([sys.executable, str(ROOT / "scripts" / "readback.py"), "--rules", str(RULES),
                           "--gds", str(out / "gds" / f"{name}.gds"),
                           "--listing", str(out / "cells" / name / "shapes.json"),
                           "--lef", str(out / "lef" / f"{name}.lef")], capture_output=True, text=True)
    if read.returncode != 0:
        return "read-back: " + (read.stdout + read.stderr).strip()
    return None


def verdict(name, failure, misses):
    """The test's judgement: (passed, message)."""
    listed = name in misses
    if failure is None and listed:
        return False, f"{name} now builds and reads back; remove its row {MISS}{name}"
    if failure is not None and not listed:
        return False, f"{name} failed and is not a listed miss: {failure}"
    if failure is not None:
        return True, f"listed miss {name}: {misses[name]} (seen: {failure.splitlines()[-1]})"
    return True, f"{name} builds and reads back"


@pytest.fixture(scope="module")
def results():
    # kept in build/cases for the solver report
    folder = ROOT / "build" / "cases"
    shutil.rmtree(folder, ignore_errors=True)
    # one z3 run on each core this process may use, as make -j takes nproc
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        futures = {name: pool.submit(build_case, name, folder / name) for name in CASES}
        return {name: future.result() for name, future in futures.items()}


@pytest.mark.parametrize("name", sorted(CASES))
def test_case_builds_or_is_listed(results, name):
    passed, message = verdict(name, results[name], listed_misses())
    print(message)
    assert passed, message


def test_strap_case_draws_a_strap_on_its_internal_net(results):
    assert results["DLY_M2"] is None, results["DLY_M2"]
    cell = ROOT / "build" / "cases" / "DLY_M2"
    report = json.loads((cell / "cells" / "DLY_M2" / "report.json").read_text(encoding="utf-8"))
    # counted again from the record: runs of Metal2 steps, and Via1 symbols
    lines = (NETLISTS / "DLY_M2.search").read_text(encoding="utf-8").splitlines()
    model = [line.split()[2:] for line in lines if line.startswith("model ")][-1]
    steps = sorted(tuple(int(n) for n in symbol.split("_")[1:]) for symbol in model if symbol.startswith("esv_"))
    runs = sum(1 for i, step in enumerate(steps) if i == 0 or steps[i - 1] != (step[0], step[1] - 1))
    assert runs >= 1
    assert report["straps"] == runs
    assert report["via1"] == sum(1 for symbol in model if symbol.startswith("v_"))
    shapes = json.loads((cell / "cells" / "DLY_M2" / "shapes.json").read_text(encoding="utf-8"))["shapes"]
    assert {shape["net"] for shape in shapes if shape["layer"] == "Metal2"} == {"n1"}
    assert "LAYER Metal2 ;" in (cell / "lef" / "DLY_M2.lef").read_text(encoding="utf-8")


def test_notch_case_is_drawn_with_one_fill_of_its_own_net(results):
    assert results["NOR3"] is None, results["NOR3"]
    cell = ROOT / "build" / "cases" / "NOR3" / "cells" / "NOR3"
    report = json.loads((cell / "report.json").read_text(encoding="utf-8"))
    assert report["notch_fills"] == 1
    assert not any(call.get("refused") for call in report["solver"])
    checked = subprocess.run([str(GEN), "check", "--rules", str(RULES), "--listing", str(cell / "shapes.json")],
                             capture_output=True, text=True)
    assert checked.returncode == 0, checked.stderr
    assert checked.stdout.strip() == "NOR3: drawn check passes"


# ===========================================================================
# The judgement itself
# ===========================================================================
def test_listed_case_that_passes_fails():
    passed, message = verdict("CLK_INV", None, {"CLK_INV": "no route"})
    assert not passed and "remove its row" in message


def test_unlisted_case_that_fails_fails():
    passed, message = verdict("AOI21", "jutick-gen: no layout", {})
    assert not passed and "not a listed miss" in message


def test_listed_miss_does_not_fail():
    assert verdict("AOI21", "jutick-gen: no layout", {"AOI21": "no route"})[0]


def test_missing_tool_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "GEN", tmp_path / "absent")
    assert "is missing" in build_case("CLK_INV", tmp_path / "out")


def test_missing_record_is_a_failure(tmp_path, monkeypatch):
    shutil.copy(NETLISTS / CASES["CLK_INV"], tmp_path)
    monkeypatch.setattr(sys.modules[__name__], "NETLISTS", tmp_path)
    failure = build_case("CLK_INV", tmp_path / "out")
    assert failure is not None and "CLK_INV.search: no search record" in failure


def test_every_case_has_its_record():
    assert [name for name in CASES if not (NETLISTS / f"{name}.search").is_file()] == []


def search(record, rules=RULES, netlist="cells/JU_INV_X1/JU_INV_X1.sp", cell="JU_INV_X1"):
    """jutick-gen search of one cell, JU_INV_X1 unless named, from the project's root."""
    return subprocess.run([str(GEN), "search", "--rules", str(rules), "--z3", str(Z3),
                           "--netlist", netlist, "--cell", cell,
                           "--record", str(record), "--out", str(record.parent / "out")],
                          capture_output=True, text=True, cwd=ROOT)


def test_search_writes_the_committed_record(tmp_path):
    found = search(tmp_path / "JU_INV_X1.search")
    assert found.returncode == 0, found.stderr
    committed = (ROOT / "cells" / "JU_INV_X1" / "JU_INV_X1.search").read_text(encoding="utf-8").splitlines()
    written = (tmp_path / "JU_INV_X1.search").read_text(encoding="utf-8").splitlines()
    # the first line names the command, whose record path differs
    assert written[0].startswith("# generated by jutick-gen, with: jutick-gen search --rules ")
    assert written[1:] == committed[1:]


def routing_replay_count(record):
    """The replayed count of the routing call of a one-call record."""
    for line in Path(record).read_text(encoding="utf-8").splitlines():
        words = line.split()
        if words[:2] == ["call", "routing"]:
            return int(words[words.index("replay") + 1])
    raise ValueError(f"{record}: no routing call")


def with_build_limit(tmp_path, limit):
    text = RULES.read_text(encoding="utf-8")
    line = next(l for l in text.splitlines() if l.startswith("rlimit "))
    rules = tmp_path / "rules.toml"
    rules.write_text(text.replace(line, f"rlimit           = {limit}"), encoding="utf-8")
    return rules


def test_search_over_half_of_the_build_limit_writes_its_record_and_fails(tmp_path):
    # the build replays the sat routing call by its model, so the limit
    # that counts is twice the certificate's count
    replayed = routing_replay_count(ROOT / "cells" / "JU_INV_X1" / "JU_INV_X1.search")
    at = search(tmp_path / "at.search", with_build_limit(tmp_path, 2 * replayed))
    assert at.returncode == 0, at.stderr

    limit = 2 * replayed - 2
    found = search(tmp_path / "JU_INV_X1.search", with_build_limit(tmp_path, limit))
    assert found.returncode == 1
    assert "routing at 1 columns, attempt 1 needs an rlimit count of" in found.stderr
    assert f"more than half of the build's limit of {limit}: the build will refuse it" in found.stderr
    assert f"limits search 400000000 build {limit}" in (tmp_path / "JU_INV_X1.search").read_text(encoding="utf-8")


def test_pending_row_without_reason_is_refused(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("plan:miss:gen:AOI21\n", encoding="utf-8")
    with pytest.raises(ValueError, match="gives no reason"):
        listed_misses(pending)


def test_missing_pending_file_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        listed_misses(tmp_path / "absent")


def test_every_listed_miss_names_a_case():
    assert set(listed_misses()) <= set(CASES), "a row names no generator case"


# devices.nmos_max is 0.74 um; WIDE_NMOS has a 0.745 um NMOS on line 10
def test_search_of_a_device_too_wide_for_a_finger_stops_before_any_call(tmp_path):
    netlist = "tests/cases/netlist/finger.spice"
    record = tmp_path / "WIDE_NMOS.search"
    found = search(record, netlist=netlist, cell="WIDE_NMOS")
    reason = f"{netlist}:10: XMN1 is 0.745 um wide, wider than one finger allows (devices.nmos_max = 0.74 um)"
    assert found.returncode == 1
    assert reason in found.stderr
    assert "placement at" not in found.stdout
    assert not list((tmp_path / "out").rglob("*.smt2"))

    lines = record.read_text(encoding="utf-8").splitlines()
    assert [line for line in lines if line.startswith("call ")] == []
    assert lines[-1] == f"none {reason}"

    built = subprocess.run([str(GEN), "cell", "--rules", str(RULES), "--z3", str(Z3), "--netlist", netlist,
                            "--cell", "WIDE_NMOS", "--search", str(record), "--out", str(tmp_path / "build")],
                           capture_output=True, text=True, cwd=ROOT)
    assert built.returncode == 1
    assert reason in built.stderr and "damaged" not in built.stderr
