# ---------------------------------------------------------------------------
# test_char_second.py : second simulations of energy, leakage and FO4
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import char_second  # noqa: E402

CASES = ROOT / "tests" / "cases" / "second"
CHAR = ROOT / "build" / "gen" / "jutick-char"


def run(tmp_path, lib=CASES / "jutick_typ.lib", netlist=CASES / "inv.spice", at="10,0"):
    return char_second.main(["--setup", str(ROOT / "char" / "jutick.toml"), "--corner", "typ_1p20V_25C",
                             "--cell", "JU_INV_X1", "--lib", str(lib), "--netlist", str(netlist),
                             "--char", str(CHAR), "--at", at, "--out", str(tmp_path / "run")])


def edited(tmp_path, change):
    path = tmp_path / "edited.lib"
    path.write_text(change((CASES / "jutick_typ.lib").read_text()))
    return path


def scale_row(text, group, row, factor):
    """Multiplies one row of the first `group` table of JU_INV_X1."""
    cell = text.index("cell (JU_INV_X1)")
    start = text.index(f"{group} (", cell)
    values = text.index("values (", start)
    rows = [match for match in re.finditer(r'"([^"]*)"', text[values:])]
    target = rows[row]
    numbers = ", ".join(f"{float(item) * factor:.6g}" for item in target.group(1).split(","))
    begin, end = values + target.start(1), values + target.end(1)
    return text[:begin] + numbers + text[end:]


# ---- the limit -----------------------------------------------------------------

@pytest.mark.parametrize("liberty, second", [(1.0499, 1.0), (0.9501, 1.0)])
def test_compare_passes_within_the_limit_on_either_side(liberty, second):
    assert char_second.compare("x", liberty, second, 0.05)["pass"]


@pytest.mark.parametrize("liberty, second", [(1.0501, 1.0), (0.9499, 1.0)])
def test_compare_fails_just_past_the_limit_on_either_side(liberty, second):
    assert not char_second.compare("x", liberty, second, 0.05)["pass"]


def test_compare_refuses_a_zero_second_answer():
    with pytest.raises(char_second.SecondError):
        char_second.compare("x", 1.0, 0.0, 0.05)


# ---- whole runs ------------------------------------------------------------------

def test_the_characterised_inverter_passes(tmp_path, capsys):
    assert run(tmp_path) == 0
    out = capsys.readouterr().out
    assert out.count("| pass |") == 5


def test_doubled_rise_energy_fails(tmp_path, capsys):
    lib = edited(tmp_path, lambda text: scale_row(text, "rise_power", 10, 2.0))
    assert run(tmp_path, lib=lib) == 1
    assert re.search(r"\| rise_power .*\| FAIL \|", capsys.readouterr().out)


def test_swapped_energy_edges_fail(tmp_path, capsys):
    def swap(text):
        cell = text.index("cell (JU_INV_X1)")
        rise, fall = text.index("rise_power (", cell), text.index("fall_power (", cell)
        return text[:rise] + "fall_power (" + text[rise + 12:fall] + "rise_power (" + text[fall + 12:]
    assert run(tmp_path, lib=edited(tmp_path, swap)) == 1
    out = capsys.readouterr().out
    assert re.search(r"\| rise_power .*\| FAIL \|", out) and re.search(r"\| fall_power .*\| FAIL \|", out)


def test_swapped_leakage_states_fail(tmp_path, capsys):
    def swap(text):
        return text.replace('when : "!A";', 'when : "@";', 1).replace('when : "A";', 'when : "!A";', 1) \
            .replace('when : "@";', 'when : "A";', 1)
    assert run(tmp_path, lib=edited(tmp_path, swap)) == 1
    assert capsys.readouterr().out.count("| leakage") == 2


def test_missing_netlist_fails(tmp_path, capsys):
    assert run(tmp_path, netlist=tmp_path / "none.spice") == 1
    assert "none.spice" in capsys.readouterr().err


def test_unknown_model_fails_with_the_ngspice_line(tmp_path, capsys):
    assert run(tmp_path, netlist=CASES / "unknown_model.spice") == 1
    assert "unknown subckt" in capsys.readouterr().err


def test_an_output_that_never_switches_fails(tmp_path, capsys):
    assert run(tmp_path, netlist=CASES / "open_output.spice") == 1
    assert "char_second:" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("*/", "", 1), "unclosed comment"),
    (lambda text: text.replace("cell_leakage_power : ", "cell_leakage_power ", 1), "unexpected"),
    (lambda text: text.replace("cell (JU_INV_X1)", "cell (JU_INV_Y1)", 1), "no cell JU_INV_X1"),
    (lambda text: text[:text.rindex("}")], "no closing brace"),
])
def test_garbled_liberty_fails(tmp_path, capsys, change, message):
    assert run(tmp_path, lib=edited(tmp_path, change)) == 1
    assert message in capsys.readouterr().err


def test_an_energy_point_outside_the_grid_fails(tmp_path, capsys):
    assert run(tmp_path, at="13,0") == 1
    assert "char_second:" in capsys.readouterr().err
