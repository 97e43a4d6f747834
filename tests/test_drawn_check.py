# ---------------------------------------------------------------------------
# test_drawn_check.py : jutick-gen check on the listings of tests/cases/check
# ---------------------------------------------------------------------------
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GEN = ROOT / "build" / "gen" / "jutick-gen"
RULES = ROOT / "rules" / "jutick.toml"
CASES = ROOT / "tests" / "cases" / "check"


def check(listing):
    return subprocess.run([str(GEN), "check", "--rules", str(RULES), "--listing", str(listing)],
                          capture_output=True, text=True)


@pytest.mark.parametrize("name, phrase", [
    ("notch_175", "M1.b: a notch or gap of 175 nm within Metal1 of C at (560, 1820) nm"),
    ("band_305", "M1.e: Metal1 of VDD 190 nm from a wide line of A over 1500 nm"),
])
def test_case_past_its_limit_fails(name, phrase):
    result = check(CASES / f"{name}.json")
    assert result.returncode == 1
    assert phrase in result.stderr


@pytest.mark.parametrize("name", ["notch_180", "band_300"])
def test_case_at_its_limit_passes(name):
    result = check(CASES / f"{name}.json")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == f"{name.upper()}: drawn check passes"


def test_missing_listing_fails(tmp_path):
    result = check(tmp_path / "absent.json")
    assert result.returncode == 1
    assert "no such listing" in result.stderr


def test_garbled_listing_fails(tmp_path):
    text = (CASES / "notch_180.json").read_text(encoding="utf-8")
    listing = tmp_path / "cell.json"
    listing.write_text(text[: len(text) // 2], encoding="utf-8")
    result = check(listing)
    assert result.returncode == 1
    assert "garbled JSON listing" in result.stderr


def test_listing_without_its_rule_file_fails(tmp_path):
    result = subprocess.run([str(GEN), "check", "--listing", str(CASES / "notch_180.json")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing --rules" in result.stderr
