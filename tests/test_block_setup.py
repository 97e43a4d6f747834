# ---------------------------------------------------------------------------
# test_block_setup.py : block flow settings from the rule file
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import block_setup  # noqa: E402

RULES = ROOT / "rules" / "jutick.toml"


def test_settings_carry_the_rule_file_numbers(tmp_path):
    out = tmp_path / "setup.tcl"
    assert block_setup.main(["--rules", str(RULES), "--out", str(out)]) == 0
    text = out.read_text()
    assert "set site_name    jutick" in text
    assert "set tap_cell     JU_TAP" in text
    assert "set tap_distance 19.2" in text
    assert "make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42" in text
    assert text.count("make_tracks") == 5


def test_missing_track_field_fails(tmp_path, capsys):
    rules = tmp_path / "rules.toml"
    rules.write_text(RULES.read_text().replace("Metal3 = { x_offset = 0.24, ", "Metal3 = { ", 1))
    assert block_setup.main(["--rules", str(rules), "--out", str(tmp_path / "setup.tcl")]) == 1
    assert "site.tracks.Metal3 has no x_offset" in capsys.readouterr().err


def test_missing_rule_file_fails(tmp_path, capsys):
    assert block_setup.main(["--rules", str(tmp_path / "none.toml"), "--out", str(tmp_path / "setup.tcl")]) == 1
    assert "no such rule file" in capsys.readouterr().err


def test_garbled_rule_file_fails(tmp_path, capsys):
    rules = tmp_path / "rules.toml"
    rules.write_text(RULES.read_text().replace('name     = "jutick"', 'name     = "jutick', 1))
    assert block_setup.main(["--rules", str(rules), "--out", str(tmp_path / "setup.tcl")]) == 1
    assert "garbled TOML" in capsys.readouterr().err


def test_site_name_must_be_a_name(tmp_path, capsys):
    rules = tmp_path / "rules.toml"
    rules.write_text(RULES.read_text().replace('name     = "jutick"', "name     = 7", 1))
    assert block_setup.main(["--rules", str(rules), "--out", str(tmp_path / "setup.tcl")]) == 1
    assert "must be names" in capsys.readouterr().err


def test_numbers_keep_four_decimals():
    assert block_setup.number(19.2) == "19.2"
    assert block_setup.number(0.00004) == "0"
    assert block_setup.number(0.12345) == "0.1235"
