"""Measurements of the model bench on waveforms and logs with known answers."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import model  # noqa: E402
from progress import report  # noqa: E402

SHARES_N = [0.87, 0.73, 0.60, 0.50]
SHARES_P = [0.83, 0.69, 0.57, 0.47]
TAUS_N = [1.00e-6, 1.02e-6, 1.04e-6, 1.06e-6]
TAUS_P = [0.95e-6, 0.97e-6, 0.99e-6, 1.01e-6]
TAU_RAIL = 170e-9
STEP = 0.02
VDD = 3.3


def wrdata(names, rows):
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def step_record(sign_p=1.0):
    """The step deck's record of an ideal divider: each node decays back to its rail."""
    names = (["v(vdd)", "v(xdut.vddf)"] + [f"v(xdut.xch{k}.yn)" for k in range(1, 5)]
             + [f"v(xdut.xch{k}.xp)" for k in range(1, 5)])
    times = [n * 1e-9 for n in range(0, 11)] + [10.05e-9 + n * 5e-9 for n in range(0, 420)]
    rows = []
    for t in times:
        age = t - model.STEP_EDGE
        step = STEP if age > 0 else 0.0
        decay = (lambda tau: math.exp(-age / tau)) if age > 0 else (lambda tau: 0.0)
        vdd = VDD + step
        row = [t, vdd, vdd - step * decay(TAU_RAIL)]
        row += [SHARES_N[k] * step * decay(TAUS_N[k]) for k in range(4)]
        row += [vdd - sign_p * SHARES_P[k] * step * decay(TAUS_P[k]) for k in range(4)]
        rows.append(row)
    return wrdata(names, rows)


# Waveform tables

def test_read_table_keeps_columns():
    table = model.read_table((CASES / "model_clear.txt").read_text(), "model_clear.txt")
    assert list(table) == ["time", "v(clr)", "v(xdut.rst)", "v(xdut.vddf)"]
    assert table["time"][4] == pytest.approx(170e-9)
    assert table["v(xdut.rst)"][4] == 3.3


@pytest.mark.parametrize("text, message", [
    ("", "0 data rows"),
    ("time v(a)\n0 1\n", "1 data rows"),
    ("v(a) time\n0 1\n1 2\n", "header"),
    ("time v(a)\n0 1\n1\n2 3\n", "1 fields"),
    ("time v(a)\n0 1\n1 x\n2 3\n", "not a number"),
    ("time v(a)\n0 1\n1 nan\n2 3\n", "not finite"),
    ("time v(a)\n0 1\n2 1\n1 3\n", "backwards"),
])
def test_garbled_table_fails(text, message):
    with pytest.raises(model.BenchError, match=message):
        model.read_table(text, "case")


def test_crossing_and_value_at():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 2.0, 2.0, 0.0, 2.0]
    assert model.crossing(times, values, 1.0, True) == pytest.approx(0.5)
    assert model.crossing(times, values, 1.0, False) == pytest.approx(2.5)
    assert model.crossing(times, values, 1.0, True, after=1.0) == pytest.approx(3.5)
    assert model.value_at(times, values, 2.75) == pytest.approx(0.5)
    with pytest.raises(model.BenchError, match="rises"):
        model.crossing(times, values, 3.0, True)
    with pytest.raises(model.BenchError, match="outside"):
        model.value_at(times, values, 4.5)


# Exponential decay

def test_decay_fit_known_answer():
    times = [n * 10e-9 for n in range(200)]
    values = [0.016 * math.exp(-(t - 5e-9) / 1.2e-6) for t in times]
    amplitude, tau = model.decay_fit(times, values, 20e-9, 1.5e-6, 5e-9)
    assert amplitude == pytest.approx(0.016, rel=1e-9)
    assert tau == pytest.approx(1.2e-6, rel=1e-9)


@pytest.mark.parametrize("values, message", [
    ([-0.01 * math.exp(-n / 50) for n in range(100)], "above its start"),
    ([0.01 * math.exp(n / 50) for n in range(100)], "does not decay"),
    ([0.01] * 5, "5 points"),
])
def test_decay_fit_rejects_what_is_no_decay(values, message):
    times = [n * 1e-8 for n in range(len(values))]
    with pytest.raises(model.BenchError, match=message):
        model.decay_fit(times, values, 0.0, 1.0, 0.0)


def test_step_parameters_known_divider():
    params = model.step_parameters(model.read_table(step_record(), "step"), "step")
    for k in range(4):
        assert params[f"s_n{k + 1}"] == pytest.approx(SHARES_N[k], rel=1e-3)
        assert params[f"s_p{k + 1}"] == pytest.approx(SHARES_P[k], rel=1e-3)
        assert params[f"tau_n{k + 1}"] == pytest.approx(TAUS_N[k] * 1e9, rel=1e-3)
        assert params[f"tau_p{k + 1}"] == pytest.approx(TAUS_P[k] * 1e9, rel=1e-3)
    assert params["tau_rail"] == pytest.approx(TAU_RAIL * 1e9, rel=1e-3)


def test_step_parameters_reject_xp_moving_the_wrong_way():
    with pytest.raises(model.BenchError, match="above its start"):
        model.step_parameters(model.read_table(step_record(sign_p=-1.0), "step"), "step")


def test_step_parameters_reject_missing_vector():
    text = step_record().replace("v(xdut.xch3.yn)", "v(xdut.xch3.yx)")
    with pytest.raises(model.BenchError, match="no vector v\\(xdut.xch3.yn\\)"):
        model.step_parameters(model.read_table(text, "step"), "step")


def test_step_parameters_reject_falling_step():
    text = "\n".join(line.replace("3.3200000000e+00", "3.2800000000e+00")
                     for line in step_record().splitlines())
    with pytest.raises(model.BenchError, match="does not step up"):
        model.step_parameters(model.read_table(text, "step"), "step")


# Clear and power-on hold

def test_clear_parameters_known_edges():
    table = model.read_table((CASES / "model_clear.txt").read_text(), "model_clear.txt")
    params = model.clear_parameters(table, 1.2, "model_clear.txt")
    assert params["clear_delay"] == pytest.approx(144.5, abs=1e-6)
    assert params["release_delay"] == pytest.approx(5.0, abs=1e-6)


def test_clear_parameters_fail_without_rst():
    text = (CASES / "model_clear.txt").read_text().splitlines()
    flat = [text[0]] + [" ".join(line.split()[:2] + ["0.0", "3.3"]) for line in text[1:]]
    with pytest.raises(model.BenchError, match="rises through 1.65"):
        model.clear_parameters(model.read_table("\n".join(flat), "flat"), 1.2, "flat")


def test_clear_parameters_fail_with_rst_high_from_the_start():
    text = (CASES / "model_clear.txt").read_text().splitlines()
    high = [text[0]] + [" ".join(line.split()[:2] + ["3.3", "3.3"]) for line in text[1:]]
    with pytest.raises(model.BenchError, match="starts high"):
        model.clear_parameters(model.read_table("\n".join(high), "high"), 1.2, "high")


def por_record(release, start_high=True):
    rows = []
    for n in range(101):
        t = n * 1e-7
        por = 1.2 if (t < release and start_high) else 0.0
        rows.append([t, 0.33e6 * t, por])
    return wrdata(["v(vddf)", "v(por)"], rows)


def test_por_level_known_ramp():
    level = model.por_level(model.read_table(por_record(4.05e-6), "por"), 1.2, "por")
    assert level == pytest.approx(0.33e6 * 4.05e-6, rel=1e-6)


@pytest.mark.parametrize("release, start_high, message", [
    (1.0, True, "falls"),
    (4e-6, False, "starts low"),
])
def test_por_level_fails_without_release(release, start_high, message):
    with pytest.raises(model.BenchError, match=message):
        model.por_level(model.read_table(por_record(release, start_high), "por"), 1.2, "por")


# Trials and thresholds

def test_thresholds_of_a_typed_log():
    trials = model.read_trials((CASES / "model_von.log").read_text(), "model_von.log")
    model.expect_trials(trials, ("von_n", "von_p"), (1,), 4, "model_von.log")
    assert model.threshold(trials[("von_n", 1)], "n") == pytest.approx((1.070662 + 1.130144) / 2)
    assert model.threshold(trials[("von_p", 1)], "p") == pytest.approx((0.832738 + 0.892219) / 2)


def test_missing_trial_fails():
    trials = model.read_trials((CASES / "model_von.log").read_text(), "model_von.log")
    with pytest.raises(model.BenchError, match="4 trials of von_n 1, expected 5"):
        model.expect_trials(trials, ("von_n",), (1,), 5, "model_von.log")
    with pytest.raises(model.BenchError, match="0 trials of von_n 2"):
        model.expect_trials(trials, ("von_n",), (2,), 4, "model_von.log")


@pytest.mark.parametrize("trials, message", [
    ([(1.0, True), (0.9, True)], "never clear"),
    ([(1.0, False), (0.9, False)], "never set"),
    ([(1.0, False), (0.9, True)], "clear at 1 but set at 0.9"),
])
def test_threshold_fails_outside_the_bracket_or_out_of_order(trials, message):
    with pytest.raises(model.BenchError, match=message):
        model.threshold(trials, "case")


@pytest.mark.parametrize("line, message", [
    ("trial von_n 1 0.95", "unreadable"),
    ("trial von_n 1 0.95 0.5", "neither 0 nor 1"),
    ("trial von_n 1 nan 1", "not finite"),
    ("trial von_n 1 0.9.5 1", "not a number"),
    ("trial von_n 1  ", "unreadable"),
])
def test_garbled_trial_fails(line, message):
    with pytest.raises(model.BenchError, match=message):
        model.read_trials(f"No. of Data Rows : 383\n{line}\n", "case")


def test_failed_simulation_is_found():
    text = (CASES / "model_failed.log").read_text()
    with pytest.raises(model.BenchError, match="Timestep too small"):
        model.check_log(text, "model_failed.log")
    model.check_log((CASES / "model_von.log").read_text(), "model_von.log")


def test_error_line_of_a_deck_is_found():
    with pytest.raises(model.BenchError, match="between logic levels"):
        model.check_log("trial tran_pos 1 1.0 1\nerror: code of channel 1 between logic levels\n", "case")


# Worst of the eight

@pytest.mark.parametrize("first, second", [((1.03, 0.95), (1.0, 1.0)), ((0.95, 1.03), (1.0, 1.0))])
def test_worst_error_in_either_order(first, second):
    model_points = {("pos", 1): first[0], ("neg", 1): first[1]}
    transistor = {("pos", 1): second[0], ("neg", 1): second[1]}
    error, key = model.worst_error(model_points, transistor)
    assert error == pytest.approx(5.0)
    assert key == (("neg", 1) if first[1] == 0.95 else ("pos", 1))


def test_worst_error_is_relative_to_the_transistors():
    error, _ = model.worst_error({("pos", 1): 1.0}, {("pos", 1): 2.0})
    assert error == pytest.approx(50.0)


@pytest.mark.parametrize("model_points, transistor, message", [
    ({("pos", 1): 1.0}, {("pos", 2): 1.0}, "different"),
    ({}, {}, "different"),
    ({("pos", 1): 1.0}, {("pos", 1): 0.0}, "is 0.0"),
])
def test_worst_error_fails_on_missing_or_bad_points(model_points, transistor, message):
    with pytest.raises(model.BenchError, match=message):
        model.worst_error(model_points, transistor)


def test_parameter_file_needs_every_parameter():
    params = {name: 1.0 for name in model.PARAMETERS}
    lines = model.format_params(params).splitlines()
    assert len(lines) == len(model.PARAMETERS)
    assert lines[0] == "s_n1 1"
    del params["clear_min"]
    with pytest.raises(model.BenchError, match="clear_min"):
        model.format_params(params)


# Model testbench in Icarus

def test_model_testbench_finds_known_trip_points(tmp_path, request):
    # Each trip point is the lower of von_n/s_n and von_p/s_p, and channel 3 is decided by its PMOS path.
    expected = {1: 1.2, 2: 1.0, 3: 1.5, 4: 2.0}
    binary = tmp_path / "model_trip.vvp"
    report(request.config, "compiling benches/model_trip.sv with rtl/esd_tdc_model.sv")
    subprocess.run(["iverilog", "-g2012", "-s", "model_trip", "-o", str(binary),
                    str(ROOT / "benches/model_trip.sv"), str(ROOT / "rtl/esd_tdc_model.sv")], check=True)
    report(request.config, "bisecting the model's trip points with the typed parameters")
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={CASES / 'model_params_known.txt'}",
                             "+vdd=3.3", "+steps=12"], capture_output=True, text=True, check=True)
    model.check_log(result.stdout, "vvp")
    trials = model.read_trials(result.stdout, "vvp")
    model.expect_trials(trials, ("model_pos", "model_neg"), range(1, 5), 12, "vvp")
    points = model.trip_points(trials, "model", "vvp")
    for (polarity, k), value in points.items():
        assert value == pytest.approx(expected[k], rel=0.005), (polarity, k)


def test_model_testbench_fails_without_supply(tmp_path):
    binary = tmp_path / "model_trip.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_trip", "-o", str(binary),
                    str(ROOT / "benches/model_trip.sv"), str(ROOT / "rtl/esd_tdc_model.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert result.returncode != 0
    with pytest.raises(model.BenchError, match="no \\+vdd"):
        model.check_log(result.stdout, "vvp")


# Paths on a flat macro

LEAF = """\
.subckt tdc_ch1 vdd vddf vss rst por q
XM1 q qa vss vss sg13_hv_nmos w=1u l=1u
.ends tdc_ch1
.subckt tdc_lshift vddf vddl vss clr rst por
XM2 rst clr vss vss sg13_hv_nmos w=1u l=1u
.ends tdc_lshift
"""

HIERARCHICAL = LEAF + """\
.subckt esd_tdc VDD VSS VDDL CLR CODE1 CODE2 CODE3 CODE4
Xch1 VDD vddf VSS rst
+ por q1 tdc_ch1
.ends esd_tdc
"""

FLAT = """\
* esd_tdc, extracted
.subckt esd_tdc VDD VSS VDDL CLR CODE1 CODE2 CODE3 CODE4
X0 xch1_qa q1 VSS VSS sg13_hv_nmos w=1u l=0.45u
C1 xch1_yn VSS 1f
.ends esd_tdc
"""


@pytest.mark.parametrize("text, view, schematic", [
    (LEAF, None, ["esd_tdc"]),
    (HIERARCHICAL, "hierarchical", []),
    (FLAT, "flat", ["tdc_lshift"]),
    (FLAT + LEAF.split(".ends tdc_ch1\n")[1], "flat", []),
])
def test_netlist_view_and_missing_cells(text, view, schematic):
    assert model.netlist_plan(text, "case") == (view, schematic)


@pytest.mark.parametrize("text, message", [
    (FLAT.replace(".ends esd_tdc", ""), "esd_tdc has no .ends"),
    (FLAT + FLAT, "esd_tdc is defined twice"),
    (FLAT.replace("xch1_", "n"), "neither a leaf instance nor a flattened channel net"),
    (".ends esd_tdc\n", ".ends with no .subckt"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(model.BenchError, match=message):
        model.netlist_plan(text, "case")


@pytest.mark.parametrize("line, flat", [
    (".ic v(xdut.xch1.qa)={vdd} v(xdut.q1)=0", ".ic v(xdut.xch1_qa)={vdd} v(xdut.q1)=0"),
    ("let peak = vecmax(v(xnmos.xch{$k}.yn))", "let peak = vecmax(v(xnmos.xch{$k}_yn))"),
    ("Vgate_n1 xnmos.xch1.yn 0 SIN(0 0 250meg 5n 5e7)", "Vgate_n1 xnmos.xch1_yn 0 SIN(0 0 250meg 5n 5e7)"),
    ("save v(XDUT.xch4.inner.n)", "save v(XDUT.xch4_inner_n)"),
    ("alter @v.xb{$k}.vburst_vdd[sin] = [ 0 1 ]", "alter @v.xb{$k}.vburst_vdd[sin] = [ 0 1 ]"),
    ("save v(xb1.xdut.xch1.qa) v(xdut10.xch1.qa)", "save v(xb1.xdut.xch1.qa) v(xdut10.xch1.qa)"),
])
def test_inner_paths_take_flat_names(line, flat):
    assert model.flatten_paths(line, ["xdut", "xnmos", "xdut1"]) == flat


def test_decks_keep_paths_on_the_schematic_and_flatten_them_on_the_macro():
    schematic = model.deck_text(model.STEP_DECK, "header.spice", "cells.spice", schematic=["esd_tdc"])
    flat = model.deck_text(model.STEP_DECK, "header.spice", "cells.spice", view="flat")
    assert "v(xdut.xch3.yn)" in schematic and "xch3_yn" not in schematic
    assert "v(xdut.xch3_yn)" in flat and "xch3.yn" not in flat
    assert f".include {ROOT}/ip/esd_tdc.spice" in schematic
    assert "ip/esd_tdc.spice" not in flat

    # Check the board include of the trip deck
    flat = model.deck_text(model.TRIP_DECK, "header.spice", "cells.spice", view="flat", steps=7)
    assert ".include benches/" not in flat
    assert "v(xdut4.xch4_qa)={vdd}" in flat and "v(xdut4.q4)=0" in flat
    assert "xch4.qa" not in flat
    assert "alter @v.xb{$k}.vburst_vdd[sin]" in flat


def test_flat_step_record_reads_through_the_renamed_vectors():
    text = step_record().replace(".yn)", "_yn)").replace(".xp)", "_xp)")
    table = model.read_table(text, "step")
    params = model.step_parameters(table, "step", rename=lambda name: model.flatten_paths(name, ["xdut"]))
    for k in range(4):
        assert params[f"s_n{k + 1}"] == pytest.approx(SHARES_N[k], rel=0.01)
        assert params[f"s_p{k + 1}"] == pytest.approx(SHARES_P[k], rel=0.01)
    with pytest.raises(model.BenchError, match="no vector v\\(xdut.xch1.yn\\)"):
        model.step_parameters(table, "step")
