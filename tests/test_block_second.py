# ---------------------------------------------------------------------------
# test_block_second.py : ngspice run of a block path against OpenSTA
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import block_second  # noqa: E402
from char_second import SecondError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "block_second"


def edited(tmp_path, name, change):
    path = tmp_path / name
    path.write_text(change((CASES / name).read_text()))
    return path


# ===========================================================================
# Readers
# ===========================================================================
def test_spef_nets_resistors_and_caps():
    nets = block_second.read_spef(CASES / "chain.spef")
    assert set(nets) == {"start", "line0", "tap0"}
    assert nets["line0"]["pins"] == {"stage0:X", "drive0:A"}
    assert ("stage0:X", "line0:2", 20.0) in nets["line0"]["resistors"]
    assert (["drive0:A", "tap0:4"], 0.001) in nets["line0"]["caps"]


def test_spef_in_kilohms_is_scaled(tmp_path):
    path = edited(tmp_path, "chain.spef", lambda text: text.replace("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM"))
    assert block_second.read_spef(path)["start"]["resistors"][0][2] == pytest.approx(1e4)


def test_spef_in_femtofarads_is_scaled(tmp_path):
    path = edited(tmp_path, "chain.spef", lambda text: text.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert block_second.read_spef(path)["start"]["caps"][0][1] == pytest.approx(1e-6)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("*C_UNIT 1 PF\n", ""), "no *C_UNIT"),
    (lambda text: text.replace("*R_UNIT 1 OHM", "*R_UNIT 1 MOHM"), "not understood"),
    (lambda text: text.replace("1 start *4:A 10", "1 start *4:A ten"), "not a number"),
    (lambda text: text.replace("1 start *4:A 10", "1 start 10"), "resistor not understood"),
    (lambda text: text.replace("*P tap0 O", "tap0"), "connection not understood"),
    (lambda text: text.split("*D_NET")[0], "no *D_NET"),
    (lambda text: text.replace("*C_UNIT 1 PF", "*C_UNIT 1 PF\n*C_UNIT 1 FF"), "given twice"),
    (lambda text: text.replace("*RES\n1 start", "*INDUC\n1 start"), "not understood"),
])
def test_garbled_spef_fails(tmp_path, change, message):
    with pytest.raises(SecondError, match=message.replace("*", r"\*")):
        block_second.read_spef(edited(tmp_path, "chain.spef", change))


def test_netlist_leaves_out_cells_without_connections():
    inputs, outputs, instances = block_second.read_netlist(CASES / "chain.v")
    assert inputs == ["start"] and outputs == ["tap0"]
    assert [name for name, _, _ in instances] == ["stage0", "drive0"]
    assert instances[1][2] == {"A": "line0", "Y": "tap0"}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("endmodule", ""), "no module"),
    (lambda text: text.replace("JU_INV_X1 drive0 (.A(line0), .Y(tap0));", "JU_INV_X1 drive0 .A(line0);"),
     "not understood"),
    (lambda text: text.replace("output tap0;", "output [1:0] tap0;"), "bus ports"),
])
def test_garbled_netlist_fails(tmp_path, change, message):
    with pytest.raises(SecondError, match=message):
        block_second.read_netlist(edited(tmp_path, "chain.v", change))


def test_path_reads_both_edges():
    arrivals = block_second.read_path(CASES / "path.txt")
    assert arrivals["rise"][-1] == ("tap0", 0.7001)
    assert len(arrivals["fall"]) == 6


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("rise tap0 0.7001", "rise tap0"), "not understood"),
    (lambda text: text.replace("fall tap0 0.6901", "fall tap0 0.69x"), "not a number"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("fall")), "no fall path"),
    (lambda text: text.replace("fall tap0 0.6901", "fall tap1 0.6901"), "differ in their ends"),
])
def test_garbled_path_fails(tmp_path, change, message):
    with pytest.raises(SecondError, match=message):
        block_second.read_path(edited(tmp_path, "path.txt", change))


def test_missing_inputs_fail(tmp_path):
    for reader in (block_second.read_spef, block_second.read_path, block_second.read_netlist,
                   block_second.read_sdc, block_second.read_thresholds):
        with pytest.raises(SecondError, match="cannot read"):
            reader(tmp_path / "none")


def test_sdc_load_and_slew():
    assert block_second.read_sdc(ROOT / "block" / "core_fe" / "core_fe.sdc") == (0.005, 0.1)


def test_sdc_without_load_fails(tmp_path):
    path = tmp_path / "x.sdc"
    path.write_text("set_input_transition 0.1 [get_ports start]\n")
    with pytest.raises(SecondError, match="set_load"):
        block_second.read_sdc(path)


def test_liberty_thresholds(tmp_path):
    assert block_second.read_thresholds(ROOT / "lib" / "jutick_typ_1p20V_25C.lib") == [0.2, 0.8]
    path = tmp_path / "x.lib"
    path.write_text("slew_lower_threshold_pct_rise : 20;\nslew_lower_threshold_pct_fall : 10;\n"
                    "slew_upper_threshold_pct_rise : 80;\nslew_upper_threshold_pct_fall : 80;\n")
    with pytest.raises(SecondError, match="no single slew_lower"):
        block_second.read_thresholds(path)


# ===========================================================================
# Comparison
# ===========================================================================
# ngspice's arrivals, ns from the start edge, at each pin after the start
SECOND = {"rise": [0.0005, 0.1, 0.1002, 0.2, 0.2001], "fall": [0.0005, 0.11, 0.1102, 0.19, 0.1901]}


def values(shift=None):
    result = {f"{edge}_{index}": arrival * 1e-9 for edge, points in SECOND.items()
              for index, arrival in enumerate(points, 1)}
    if shift:
        result.update(shift)
    return result


def test_rows_match_when_the_figures_agree():
    table = block_second.rows(block_second.read_path(CASES / "path.txt"), values())
    assert [row["pass"] for row in table] == [True] * 4
    assert table[0]["sta"] == pytest.approx(0.2001)
    assert table[1]["sta"] == pytest.approx(0.0998)


def test_path_just_past_its_limit_fails():
    # 0.2001 ns from OpenSTA against 0.2001 / 1.0501 from ngspice is 5.01 %
    table = block_second.rows(block_second.read_path(CASES / "path.txt"),
                              values({"rise_5": 0.2001 / 1.0501 * 1e-9}))
    assert table[0]["share"] == pytest.approx(0.0501, abs=1e-6)
    assert not table[0]["pass"]


def test_doubled_second_answer_fails():
    doubled = {key: 2 * value for key, value in values().items()}
    table = block_second.rows(block_second.read_path(CASES / "path.txt"), doubled)
    assert not any(row["pass"] for row in table)


def test_swapped_edges_fail_at_the_last_cell():
    # the inverter falls in 0.0998 ns and rises in 0.0798 ns
    swapped = values()
    for index in range(1, 6):
        swapped[f"rise_{index}"], swapped[f"fall_{index}"] = swapped[f"fall_{index}"], swapped[f"rise_{index}"]
    table = block_second.rows(block_second.read_path(CASES / "path.txt"), swapped)
    assert not table[1]["pass"] and not table[3]["pass"]


def test_missing_measurement_fails():
    broken = values()
    del broken["fall_4"]
    with pytest.raises(SecondError, match="printed no fall_4"):
        block_second.rows(block_second.read_path(CASES / "path.txt"), broken)


@pytest.mark.parametrize("sta, second", [(1.0, 0.0), (float("nan"), 1.0), (1.0, float("inf"))])
def test_compare_refuses_what_it_cannot_compare(sta, second):
    with pytest.raises(SecondError, match="cannot compare"):
        block_second.compare("x", sta, second, 0.05)


def test_last_cell_just_past_its_limit_fails():
    # OpenSTA's 0.0798 ns fall of the inverter against 0.0798 / 1.1001 is 10.01 %
    shifted = values({"fall_4": (0.1102 + 0.0798 / 1.1001) * 1e-9})
    table = block_second.rows(block_second.read_path(CASES / "path.txt"), shifted)
    assert table[3]["share"] == pytest.approx(0.1001, abs=1e-6)
    assert not table[3]["pass"]
    assert table[2]["pass"]


def test_falling_path_just_past_its_limit_fails():
    table = block_second.rows(block_second.read_path(CASES / "path.txt"),
                              values({"fall_5": 0.1901 / 1.0501 * 1e-9}))
    assert not table[2]["pass"] and table[0]["pass"]


# ===========================================================================
# Deck
# ===========================================================================
PORTS = {"JU_DLY_TDC_X1": ["A", "X", "VDD", "VSS"], "JU_INV_X1": ["A", "Y", "VDD", "VSS"]}
SETUP = {"spice": {"models": "models.lib", "section": "mos_{process}", "power": "VDD", "ground": "VSS",
                   "osdi": []}}
CORNER = {"name": "typ", "process": "tt", "vdd": 1.2, "temp": 25}


class Arguments:
    cells = ["cells.spice"]
    lib = str(ROOT / "lib" / "jutick_typ_1p20V_25C.lib")
    sdc = str(ROOT / "block" / "core_fe" / "core_fe.sdc")


def chain_deck(spef=CASES / "chain.spef", netlist=CASES / "chain.v", ports=PORTS):
    return block_second.deck(Arguments(), SETUP, CORNER, block_second.read_netlist(netlist),
                             block_second.read_spef(spef), ports, block_second.read_path(CASES / "path.txt"))


def test_deck_joins_pins_through_the_spef():
    text = chain_deck()
    assert "xstage0 n_stage0_A n_stage0_X VDD VSS JU_DLY_TDC_X1" in text
    assert "n_stage0_X n_line0_2 20" in text
    assert "cl_tap0 n_tap0 0 0.005p" in text
    # the start port ramps from 20 to 80 % in the SDC's 0.1 ns
    assert "vstart n_start 0 pwl(0 0 1.0n 0 1.16667n 1.2" in text
    assert "meas tran fall_3 trig v(n_start) val=0.6 td=11.0n fall=1 targ v(n_drive0_A) val=0.6 td=11.0n cross=1" in text
    assert text.count("meas tran") == 10


def test_deck_refuses_a_spef_of_other_pins(tmp_path):
    spef = edited(tmp_path, "chain.spef", lambda text: text.replace("*I *5:A I *D JU_INV_X1", "*I *4:A I *D JU_INV_X1"))
    with pytest.raises(SecondError, match="net line0 joins"):
        chain_deck(spef=spef)


def test_deck_refuses_a_net_missing_from_the_spef(tmp_path):
    spef = edited(tmp_path, "chain.spef", lambda text: text.split("*D_NET *3")[0])
    with pytest.raises(SecondError, match="net tap0 is not in the SPEF"):
        chain_deck(spef=spef)


def test_deck_refuses_an_unconnected_port(tmp_path):
    netlist = edited(tmp_path, "chain.v", lambda text: text.replace(", .Y(tap0)", ""))
    with pytest.raises(SecondError, match="port Y of JU_INV_X1 is not connected"):
        chain_deck(netlist=netlist)


def test_deck_refuses_a_cell_without_netlist():
    with pytest.raises(SecondError, match="no extracted netlist of JU_INV_X1"):
        chain_deck(ports={"JU_DLY_TDC_X1": PORTS["JU_DLY_TDC_X1"]})
