# ---------------------------------------------------------------------------
# test_char_cli.py : jutick-char command line
# ---------------------------------------------------------------------------
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHAR = str(ROOT / "build" / "gen" / "jutick-char")
DECK = ["deck", "--config", "char/jutick.toml", "--cell", "JU_INV_X1", "--corner", "typ_1p20V_25C"]


def run(*args):
    return subprocess.run([CHAR, *args], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("args, message", [
    (DECK + ["--out", "build/test_cli", "--netlsit", "x.spice"], "takes no argument '--netlsit'"),
    (DECK + ["--out"], "--out has no value"),
    (DECK + ["--out", "a", "--out", "b"], "--out is given twice"),
    (["decks"], "unknown mode 'decks'"),
    (["figures", "--config", "char/jutick.toml"], "takes no argument '--config'"),
])
def test_bad_arguments_stop_with_the_usage(args, message):
    result = run(*args)
    assert result.returncode == 2
    assert message in result.stderr and "usage:" in result.stderr


def test_a_missing_option_names_it():
    result = run("deck", "--config", "char/jutick.toml", "--cell", "JU_INV_X1")
    assert result.returncode == 1
    assert "missing --corner" in result.stderr
