# ---------------------------------------------------------------------------
# test_rulecheck.py : formulas and bounds of the rule file
# ---------------------------------------------------------------------------
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "rulecheck.py"
RULES = ROOT / "rules" / "jutick.toml"
CASES = ROOT / "tests" / "cases" / "rulecheck"

spec = importlib.util.spec_from_file_location("rulecheck", SCRIPT)
rulecheck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rulecheck)

REAL = rulecheck.load(RULES)


# ===========================================================================
# Helpers
# ===========================================================================
def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def copy_rules(tmp_path, old=None, new=None, extra=""):
    """The real rule file with one text replaced and more tables appended."""
    text = RULES.read_text()
    if old is not None:
        assert text.count(old) == 1, f"rule file no longer holds {old!r} once"
        text = text.replace(old, new)
    path = tmp_path / "jutick.toml"
    path.write_text(text + extra)
    return path


def probe(*entries):
    return "\n[probe]\n" + "".join(f"{key} = {{ {body} }}\n" for key, body in entries)


def failed_line(result, key):
    lines = [line for line in result.stdout.splitlines() if line.startswith("FAIL") and key in line]
    assert lines, f"no failure line for {key}"
    return lines[0]


def assert_fails(result, key, phrase):
    assert result.returncode == 1, result.stdout
    assert phrase in failed_line(result, key)


def assert_passes(result):
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FAIL" not in result.stdout


def assert_judged(result, passes, key, phrase):
    if passes:
        assert_passes(result)
    else:
        assert_fails(result, key, phrase)


# ===========================================================================
# The real rule file
# ===========================================================================
def test_real_rule_file_passes():
    result = run(RULES)
    assert_passes(result)
    assert result.stdout.strip().splitlines()[-1].endswith("numbers pass")


@pytest.mark.parametrize("key", rulecheck.derived_keys(REAL))
def test_derived_numbers_recomputed_from_their_rule_inputs(key):
    stated = rulecheck.lookup(REAL, key)
    recomputed = rulecheck.recompute(REAL, key)
    print(f"{key:<32} {recomputed:.6g}   stated {stated:.6g}")
    assert abs(recomputed - stated) <= 1e-9


def test_routes_limits_follow_their_rules(tmp_path):
    for key, value in (("routes.nmos_band_device_max", 0.25), ("routes.pmos_band_device_max", 0.19),
                       ("routes.nmos_margin_line", 0.155), ("routes.pmos_margin_line", 2.785)):
        assert abs(rulecheck.recompute(REAL, key) - value) <= 1e-9, key

    wide = copy_rules(tmp_path, "nmos_band_device_max = { value = 0.25,", "nmos_band_device_max = { value = 0.30,")
    assert_fails(run(wide), "routes.nmos_band_device_max", "value differs from formula")

    # a longer end cap leaves less room beside the band line
    capped = tmp_path / "capped"
    capped.mkdir()
    path = copy_rules(capped, '"Gat.c"  = 0.18', '"Gat.c"  = 0.20')
    assert_fails(run(path), "routes.nmos_band_device_max", "value differs from formula")


def test_gate_contact_shift_derived_from_metal1_and_the_pitch(tmp_path):
    # M1.b + M1.a - contacted pitch / 2 = 0.18 + 0.16 - 0.255
    assert abs(rulecheck.recompute(REAL, "routes.gate_contact_shift") - 0.085) <= 1e-9
    old = "gate_contact_shift   = { value = 0.085,"
    path = copy_rules(tmp_path, old, old.replace("0.085", "0.080"))
    assert_fails(run(path), "routes.gate_contact_shift", "value differs from formula")


# A wider M1.b moves the pad off the far line, toward the next gate: at
# 0.21 the shift is 0.115, exactly Gat.b from that gate, and 5 nm more
# breaks the bound. Other numbers follow M1.b too, so only this line counts.
@pytest.mark.parametrize("space, shift, passes", [("0.21", "0.115", True), ("0.215", "0.12", False)])
def test_gate_contact_shift_kept_gat_b_from_the_next_gate(tmp_path, space, shift, passes):
    text = RULES.read_text()
    text = text.replace('"M1.b"   = 0.18', f'"M1.b"   = {space}').replace(
        "gate_contact_shift   = { value = 0.085,", f"gate_contact_shift   = {{ value = {shift},")
    path = tmp_path / "jutick.toml"
    path.write_text(text)
    lines = [line for line in run(path).stdout.splitlines() if "routes.gate_contact_shift" in line]
    assert len(lines) == 1
    if passes:
        assert lines[0].startswith("ok")
    else:
        assert lines[0].startswith("FAIL") and "at_most" in lines[0] and "broken" in lines[0]


# ===========================================================================
# Derived values and names
# ===========================================================================
def test_derived_value_5nm_off_fails(tmp_path):
    path = copy_rules(tmp_path, 'poly_edge         = { value = 0.09,', 'poly_edge         = { value = 0.095,')
    assert_fails(run(path), "template.poly_edge", "value differs from formula 'Gat.b / 2' by 0.005")


def test_formula_naming_unknown_rule_fails(tmp_path):
    path = copy_rules(tmp_path, 'formula = "Gat.b / 2"', 'formula = "Gat.z / 2"')
    assert_fails(run(path), "template.poly_edge", "unknown name Gat.z")


def test_formula_that_does_not_parse_fails(tmp_path):
    path = copy_rules(tmp_path, extra=probe(("broken", 'value = 0.1, formula = "Gat.b / * 2"')))
    assert_fails(run(path), "probe.broken", "does not parse")


@pytest.mark.parametrize("formula, phrase", [
    ("__import__('os').getcwd()", "calls something other than"),
    ("Gat.b ** 2", "uses the Pow operator"),
    ("Gat.b % 0.1", "uses the Mod operator"),
    ("+Gat.b", "uses the UAdd operator"),
    ("Gat.b if 1 else 0", "uses IfExp"),
    ("[Gat.b][0]", "uses Subscript"),
    ("round(Gat.b)", "calls something other than"),
    ("'0.18'", "uses the constant '0.18'"),
    ("Gat.b in (0.18,)", "uses Compare"),
])
def test_disallowed_expression_fails(tmp_path, formula, phrase):
    body = f'value = 0.18, formula = "{formula}"'
    path = copy_rules(tmp_path, extra=probe(("unsafe", body)))
    assert_fails(run(path), "probe.unsafe", phrase)


@pytest.mark.parametrize("body, phrase", [
    ('value = 0.18, formula = "Gat.b", basis = "the gate space"', "has both formula and basis"),
    ("value = 0.18", "has neither formula nor basis"),
    ('formula = "Gat.b"', "missing value"),
    ('value = 0.18, basis = ""', "basis is not a written reason"),
    ('value = 0.18, formula = "Gat.b", rounding = "up"', "unknown field rounding"),
    ('value = 0.18, formula = "site.name"', "site.name is not a number"),
])
def test_malformed_number_table_fails(tmp_path, body, phrase):
    path = copy_rules(tmp_path, extra=probe(("malformed", body)))
    assert_fails(run(path), "probe.malformed", phrase)


@pytest.mark.parametrize("key, old, new", [
    ("template.poly_edge", 'poly_edge         = { value = 0.09, formula = "Gat.b / 2" }', "poly_edge = 0.09"),
    ("pitch.contact_end", 'contact_end            = { value = 0.15,  formula = "Cnt.a / 2 + Cnt.c" }',
     "contact_end = 0.15"),
    ("taps.tie_width", 'tie_width        = { value = 0.30, formula = "Cnt.a + 2 * Cnt.c" }', "tie_width = 0.30"),
    ("site.width", 'width    = { value = 0.48, basis = "the Metal2 pitch of the kit\'s technology LEF" }',
     "width = 0.48"),
])
def test_bare_template_number_fails(tmp_path, key, old, new):
    result = run(copy_rules(tmp_path, old, new))
    assert result.returncode == 1
    assert f"{key}: bare number without formula or basis" in result.stdout


# One failure of each kind, counted together.
def test_wrong_derived_value_and_bare_number_both_fail(tmp_path):
    path = copy_rules(tmp_path, "track_last        = 6", "track_last        = 6.0",
                      extra=probe(("wrong", 'value = 0.185, formula = "Gat.b"')))
    result = run(path)
    assert_fails(result, "probe.wrong", "value differs from formula 'Gat.b' by 0.005")
    assert "FAIL  template.track_last: bare number without formula or basis" in result.stdout
    assert result.stdout.strip().splitlines()[-1] == f"rulecheck {path}: 2 failed"


def test_bare_track_count_must_be_an_integer(tmp_path):
    path = copy_rules(tmp_path, "track_last        = 6", "track_last        = 6.0")
    result = run(path)
    assert result.returncode == 1
    assert "template.track_last: bare number without formula or basis" in result.stdout


def test_formula_cycle_fails_in_recompute(tmp_path):
    path = copy_rules(tmp_path, extra=probe(("first", 'value = 1, formula = "probe.second"'),
                                            ("second", 'value = 1, formula = "probe.first"')))
    with pytest.raises(rulecheck.RuleFileError, match="formula cycle"):
        rulecheck.recompute(rulecheck.load(path), "probe.first")


# ===========================================================================
# Missing and garbled files
# ===========================================================================
def test_garbled_toml_fails():
    result = run(CASES / "garbled.toml")
    assert result.returncode == 1
    assert "garbled TOML" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.toml")
    assert result.returncode == 1
    assert "no such rule file" in result.stdout


# ===========================================================================
# Bounds
# ===========================================================================
@pytest.mark.parametrize("value, passes", [("0.31", True), ("0.305", False)])
def test_at_least_bound(tmp_path, value, passes):
    old = "window_side      = { value = 0.40,"
    path = copy_rules(tmp_path, old, old.replace("0.40", value))
    result = run(path)
    assert_judged(result, passes, "taps.window_side", "at_least 'pSD.a' = 0.31 broken")


# M1.a + M1.b is 0.33999999999999997 in binary.
@pytest.mark.parametrize("value, passes", [("0.34", True), ("0.335", False)])
def test_at_least_bound_met_by_a_sum(tmp_path, value, passes):
    body = f'value = {value}, basis = "a chosen pitch", at_least = "M1.a + M1.b"'
    result = run(copy_rules(tmp_path, extra=probe(("pitch", body))))
    assert_judged(result, passes, "probe.pitch", "at_least 'M1.a + M1.b' = 0.34 broken")


@pytest.mark.parametrize("value, passes", [("0.34", True), ("0.345", False)])
def test_at_most_bound(tmp_path, value, passes):
    body = f'value = {value}, basis = "a chosen pitch", at_most = "M1.a + M1.b"'
    result = run(copy_rules(tmp_path, extra=probe(("pitch", body))))
    assert_judged(result, passes, "probe.pitch", "at_most 'M1.a + M1.b' = 0.34 broken")


# ===========================================================================
# Functions
# ===========================================================================
# Gat.a = 0.13 and Gat.b = 0.18 are given in both orders.
@pytest.mark.parametrize("formula, value, passes", [
    ("min(Gat.a, Gat.b)", "0.13", True),
    ("min(Gat.b, Gat.a)", "0.13", True),
    ("min(Gat.a, Gat.b)", "0.18", False),
    ("min(Gat.b, Gat.a)", "0.18", False),
    ("max(Gat.a, Gat.b)", "0.18", True),
    ("max(Gat.b, Gat.a)", "0.18", True),
    ("max(Gat.a, Gat.b)", "0.13", False),
    ("max(Gat.b, Gat.a)", "0.13", False),
])
def test_min_and_max_pick(tmp_path, formula, value, passes):
    result = run(copy_rules(tmp_path, extra=probe(("picked", f'value = {value}, formula = "{formula}"'))))
    assert_judged(result, passes, "probe.picked", "value differs from formula")


@pytest.mark.parametrize("formula, value", [
    ("floor_to(0.955, site.width)", "0.48"),
    ("floor_to(0.96, site.width)", "0.96"),
    ("floor_to(0.3, 0.1)", "0.3"),
    ("ceil_to(0.965, site.width)", "1.44"),
    ("ceil_to(0.96, site.width)", "0.96"),
    ("ceil(3 * 0.1 / 0.1)", "3"),
    ("floor(0.3 / 0.1)", "3"),
    ("ceil(1.01)", "2"),
    ("floor(2.99)", "2"),
])
def test_rounding_functions(tmp_path, formula, value):
    result = run(copy_rules(tmp_path, extra=probe(("rounded", f'value = {value}, formula = "{formula}"'))))
    assert_passes(result)


@pytest.mark.parametrize("formula, value", [
    ("floor_to(0.955, site.width)", "0.96"),
    ("floor_to(0.96, site.width)", "0.48"),
])
def test_floor_to_wrong_step_fails(tmp_path, formula, value):
    result = run(copy_rules(tmp_path, extra=probe(("rounded", f'value = {value}, formula = "{formula}"'))))
    assert_fails(result, "probe.rounded", "value differs from formula")


@pytest.mark.parametrize("formula, count", [
    ("floor_to(0.96, site.width, 0.1)", 3),
    ("floor_to(0.96)", 1),
    ("ceil_to(0.96, site.width, 0.1)", 3),
    ("ceil(1.5, 2)", 2),
])
def test_rounding_function_with_wrong_arity_fails(tmp_path, formula, count):
    function = formula.split("(")[0]
    result = run(copy_rules(tmp_path, extra=probe(("rounded", f'value = 0.96, formula = "{formula}"'))))
    assert_fails(result, "probe.rounded", f"calls {function} with {count} arguments")


# ===========================================================================
# Comparisons
# ===========================================================================
# Gat.d = 0.07, Gat.a = 0.13 and Gat.b = 0.18: each comparison in both
# orders and at equal sides, and chains broken at either link. No formula
# of the rule file compares yet.
@pytest.mark.parametrize("formula, expected", [
    ("Gat.a < Gat.b", True), ("Gat.b < Gat.a", False), ("Gat.a < Gat.a", False),
    ("Gat.a <= Gat.b", True), ("Gat.b <= Gat.a", False), ("Gat.a <= Gat.a", True),
    ("Gat.a > Gat.b", False), ("Gat.b > Gat.a", True), ("Gat.a > Gat.a", False),
    ("Gat.a >= Gat.b", False), ("Gat.b >= Gat.a", True), ("Gat.a >= Gat.a", True),
    ("Gat.a == Gat.b", False), ("Gat.b == Gat.a", False), ("Gat.a == Gat.a", True),
    ("Gat.a != Gat.b", True), ("Gat.b != Gat.a", True), ("Gat.a != Gat.a", False),
    ("Gat.d < Gat.a < Gat.b", True), ("Gat.d < Gat.b < Gat.a", False), ("Gat.a < Gat.d < Gat.b", False),
])
def test_comparison_in_a_formula(formula, expected):
    assert rulecheck.Evaluator(REAL).evaluate(formula) is expected


@pytest.mark.parametrize("value, passes", [("1", True), ("0", False)])
def test_comparison_as_a_derived_value(tmp_path, value, passes):
    body = f'value = {value}, formula = "Gat.a < Gat.b"'
    result = run(copy_rules(tmp_path, extra=probe(("compared", body))))
    assert_judged(result, passes, "probe.compared", "value differs from formula")
