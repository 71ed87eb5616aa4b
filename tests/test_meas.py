import math
import os

import pytest

import offset
import oppoint
import settle
import stab
import startup
import transfer
import trim
from waves import WaveError, read_table, waveform

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


# SETTLING
@pytest.mark.parametrize("name", ["step_falling.dat", "step_rising.dat"])
def test_first_order_step(name):
    x, y = waveform(case(name), "vod")
    t_settle, tail = settle.settling(x, y, 3.2e-6)
    expected = 50e-9 * math.log(1000)
    assert abs(t_settle - expected) / expected < 0.02
    assert tail < 1e-6


def test_step_counted_from_the_step():
    x, y = waveform(case("step_falling.dat"), "vod")
    t_settle, _ = settle.settling(x, y, 3.0e-6)
    assert t_settle > 50e-9 * math.log(1000) + 150e-9


@pytest.mark.parametrize("name", ["step_tail_20us.dat", "step_tail_200us.dat"])
def test_slow_tail_fails_the_doublet_limit(name):
    x, y = waveform(case(name), "vod")
    _, tail = settle.settling(x, y, 3.2e-6)
    assert tail * 100 > 0.01


def test_tail_of_200us_is_read_against_the_late_level():
    x, y = waveform(case("step_tail_200us.dat"), "vod")
    _, tail = settle.settling(x, y, 3.2e-6)
    expected = 2e-3 * (math.exp(-1 / 200) - math.exp(-25 / 200))
    assert tail == pytest.approx(expected, rel=0.02)


def test_record_ending_before_the_final_value_fails():
    x, y = waveform(case("step_falling.dat"), "vod")
    kept = [k for k, t in enumerate(x) if t <= 8.4e-6]
    with pytest.raises(WaveError):
        settle.settling([x[k] for k in kept], [y[k] for k in kept], 3.2e-6)


def test_doublet_shows_in_the_tail():
    x, y = waveform(case("step_doublet.dat"), "vod")
    t_settle, tail = settle.settling(x, y, 3.2e-6)
    assert 1e-4 < tail < 1e-3
    assert t_settle > 50e-9 * math.log(1000)


# OFFSET
def test_offset_sign_positive():
    x, y = waveform(case("offset_positive.dat"), "vod")
    assert offset.offset_mv(x, y, offset.POST_READ) == pytest.approx(0.30, abs=0.005)
    assert offset.offset_mv(x, y, offset.PRE_READ) == pytest.approx(-1.20, abs=0.005)


def test_offset_sign_negative():
    x, y = waveform(case("offset_negative.dat"), "vod")
    assert offset.offset_mv(x, y, offset.POST_READ) == pytest.approx(-0.30, abs=0.005)
    assert offset.offset_mv(x, y, offset.PRE_READ) == pytest.approx(1.20, abs=0.005)


# TRIM
def trim_case(name):
    table = read_table(case(name))
    return trim.trim_figures([round(c) for c in table["code"]], table["vod"])


@pytest.mark.parametrize("name, span_mv, step_mv", [
    ("trim_low_end_small.dat", 11.0, 0.55),
    ("trim_high_end_small.dat", 11.0, 0.57),
])
def test_trim_picks_smaller_end_and_widest_step(name, span_mv, step_mv):
    span, step, smallest = trim_case(name)
    assert span * 1000 == pytest.approx(span_mv, abs=0.02)
    assert step * 1000 == pytest.approx(step_mv, abs=0.005)
    assert 0.3 < smallest * 1000 < 0.45


@pytest.mark.parametrize("name, smallest_mv", [("trim_reversed.dat", -0.1), ("trim_dead.dat", 0.0)])
def test_trim_reversed_or_dead_step_fails(name, smallest_mv):
    span, step, smallest = trim_case(name)
    assert smallest * 1000 == pytest.approx(smallest_mv, abs=0.005)
    assert step * 1000 == pytest.approx(-0.45, abs=0.01)
    assert not 0 < step <= 0.6e-3


def test_trim_reversed_direction_fails():
    table = read_table(case("trim_low_end_small.dat"))
    span, step, smallest = trim.trim_figures([round(c) for c in table["code"]],
                                             [-v for v in table["vod"]])
    assert span < 0 and step < 0 and smallest < 0


def test_trim_record_read_at_slot_ends():
    x, y = waveform(case("trim_record_settled.dat"), "vod")
    span, step, smallest = trim.trim_figures(*trim.slot_levels(x, y, 200e-9))
    assert span * 1000 == pytest.approx(11.0, abs=0.02)
    assert step * 1000 == pytest.approx(0.55, abs=0.005)


def test_trim_record_still_moving_fails():
    x, y = waveform(case("trim_record_slow.dat"), "vod")
    with pytest.raises(WaveError, match="settled"):
        trim.slot_levels(x, y, 200e-9)


def test_trim_record_too_short_fails():
    x, y = waveform(case("trim_record_settled.dat"), "vod")
    with pytest.raises(WaveError):
        trim.slot_levels(x[:len(x) // 2], y[:len(y) // 2], 200e-9)


def test_trim_needs_every_code():
    table = read_table(case("trim_low_end_small.dat"))
    with pytest.raises(WaveError):
        trim.trim_figures([round(c) for c in table["code"]][:-1], table["vod"][:-1])


# OPERATING POINT
def log_text(name):
    with open(case(name)) as handle:
        return handle.read()


def test_operating_point_accepted():
    values = oppoint.check_operating_point(log_text("op_good.txt"), [("out_cm_v", "vocm_v")])
    assert values["a0_db"] == pytest.approx(106.58, abs=0.01)


def test_transient_operating_point_fails():
    with pytest.raises(WaveError, match="transient"):
        oppoint.check_operating_point(log_text("op_fallback.txt"), [("out_cm_v", "vocm_v")])


@pytest.mark.parametrize("level", ["1.9457", "1.8257"])
def test_operating_point_off_fails(level):
    text = log_text("op_good.txt").replace("out_cm_v = 1.8872796925e+00", f"out_cm_v = {level}")
    with pytest.raises(WaveError, match="off"):
        oppoint.check_operating_point(text, [("out_cm_v", "vocm_v")])


def test_operating_point_unprinted_fails():
    text = log_text("op_good.txt").replace("vocm_v", "vocm")
    with pytest.raises(WaveError, match="not printed"):
        oppoint.check_operating_point(text, [("out_cm_v", "vocm_v")])


def test_bench_with_transient_operating_point_fails(tmp_path, monkeypatch):
    with open(case("op_fallback.txt")) as source, open(tmp_path / "run.log", "w") as log:
        log.write(source.read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert oppoint.main(["out_cm_v:vocm_v"]) == 1


def test_bench_with_good_operating_point_passes(tmp_path, monkeypatch):
    with open(case("op_good.txt")) as source, open(tmp_path / "run.log", "w") as log:
        log.write(source.read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert oppoint.main(["out_cm_v:vocm_v"]) == 0


def test_trim_with_transient_operating_point_fails(tmp_path, monkeypatch):
    text = log_text("op_fallback.txt").replace("out_cm_v", "cm_high_v").replace("vocm_v", "vcm_in_v")
    (tmp_path / "run.log").write_text(text + "cm_low_v = 1.7112\nslot_ns = 200\n")
    with open(case("trim_record_settled.dat")) as source:
        (tmp_path / "trim.dat").write_text(source.read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim.main() == 1
    (tmp_path / "run.log").write_text(text.replace("Note: Transient op", "Note: op") + "cm_low_v = 1.7112\nslot_ns = 200\n")
    assert trim.main() == 0


def test_operating_point_log_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert oppoint.main(["out_cm_v:vocm_v"]) == 1


# STARTUP
def startup_table(end_cm, late=None):
    """Every node ramps to its final value over 2 us; the node named late ramps
    over 3 us instead."""
    time = [i * 1e-7 for i in range(101)]
    finals = {"vocm": 1.9, "cmfb": 2.5, "vbtail": 0.79, "vbbn": 0.8, "vbbp": 2.27, "vbdac": 2.23,
              "vbcm": 2.5, "vcm_in": 1.44, "vrefn": 0.8, "vrefp": 2.95, "xleft": 0.8, "xright": 0.8,
              "yleft": 2.95, "yright": 2.95, "gnl": 1.76, "gnr": 1.76, "gpl": 2.25, "gpr": 2.25,
              "outcm": end_cm}
    table = {"time": time}
    for node, final in finals.items():
        span = 3e-6 if node == late else 2e-6
        table[node] = [final * min(1.0, t / span) for t in time]
    return table


def test_startup_time():
    assert startup.startup_time(startup_table(1.9)) == pytest.approx(2e-6, abs=1.1e-7)


@pytest.mark.parametrize("late", ["cmfb", "gpr"])
def test_startup_latest_node_decides(late):
    assert startup.startup_time(startup_table(1.9, late)) == pytest.approx(3e-6, abs=1.1e-7)


def test_startup_lockup_fails():
    with pytest.raises(WaveError):
        startup.startup_time(startup_table(1.2))


# LOOP GAIN
def two_pole_margin(gain, pole1, pole2):
    low, high = 1.0, 1e10
    for _ in range(200):
        f = math.sqrt(low * high)
        magnitude = gain / math.sqrt((1 + (f / pole1) ** 2) * (1 + (f / pole2) ** 2))
        low, high = (f, high) if magnitude > 1 else (low, f)
    return 180 - math.degrees(math.atan(f / pole1) + math.atan(f / pole2)), f


def netlist(name):
    with open(case(name)) as handle:
        return handle.read()


@pytest.mark.parametrize("name, counts", [
    ("ota_hier.spice", {"gnl": 1, "gnr": 1, "gpl": 1, "gpr": 1}),
    ("ota_flat.spice", {"gnl": 1, "gnr": 1, "gpl": 2, "gpr": 2}),
])
def test_boost_loops_broken_at_cascode_gates(name, counts):
    text, moved = stab.ota_loops(netlist(name))
    assert moved == counts
    lines = text.splitlines()
    assert lines[0].startswith(".subckt ota_loops ")
    for net in counts:
        gates = [line for line in lines if line.split()[2:3] == [f"{net}_load"]]
        assert len(gates) == counts[net]
        assert all(line.split()[1] in ("outp", "outn") for line in gates)
        assert f"V{net} {net}_load {net} DC 0 AC {{v_{net}}}" in lines
        assert f"I{net} 0 {net} AC {{i_{net}}}" in lines
    # booster outputs, compensation and wiring stay on the driver side
    assert not any(line.split()[0] in ("X14", "X16", "C0", "X32", "x1") and "_load" in line for line in lines)
    assert ".subckt boost_n" not in text


def test_boost_loop_without_cascode_gate_fails():
    text = netlist("ota_flat.spice").replace("outp gpr yr yr", "outp vssa yr yr")
    with pytest.raises(WaveError, match="gpr"):
        stab.ota_loops(text)


def test_phase_margin_of_two_pole_loop():
    pm, f_unity = stab.phase_margin(*stab.loop_gain(CASES, "twopole"))
    expected_pm, expected_f = two_pole_margin(1e4, 1e3, 5e6)
    assert pm == pytest.approx(expected_pm, abs=0.5)
    assert f_unity == pytest.approx(expected_f, rel=0.02)


def test_positive_feedback_fails():
    with pytest.raises(WaveError):
        stab.phase_margin(*stab.loop_gain(CASES, "positive"))


# TRANSFER
def test_transfer_bow_gives_its_inl():
    figures = transfer.measure(case("transfer_bow.dat"))
    assert figures["inl_pct"] == pytest.approx(0.06, abs=0.001)
    assert figures["inl"][4] == pytest.approx(0.06, abs=0.001)
    assert figures["inl"][0] == pytest.approx(0.0, abs=1e-9)
    assert figures["inl"][-1] == pytest.approx(0.0, abs=1e-9)
    assert figures["gain"] == pytest.approx(3.98, abs=1e-4)
    assert figures["vod"][0] == pytest.approx(3.98 * 0.25 - 2e-3, abs=1e-6)
    assert figures["vid"][-1] == pytest.approx(-0.25, abs=1e-6)
    # a 0.25 V step with tau 50 ns, averaged 0.39 to 0.49 us after the step
    expected = 0.25 * 50e-9 / 0.1e-6 * (math.exp(-0.39 / 0.05) - math.exp(-0.49 / 0.05))
    assert figures["settle_uv"] == pytest.approx(expected * 1e6, rel=0.05)


@pytest.mark.parametrize("name, worst, sign", [("transfer_worst_late.dat", 6, -1),
                                               ("transfer_worst_early.dat", 2, 1)])
def test_transfer_worst_point_in_either_order(name, worst, sign):
    figures = transfer.measure(case(name))
    assert figures["inl_pct"] == pytest.approx(0.07, abs=0.0005)
    assert figures["inl"][worst] == pytest.approx(sign * 0.07, abs=0.0005)
    assert figures["gain"] == pytest.approx(4.0, abs=1e-4)


def test_transfer_unsettled_levels_fail():
    with pytest.raises(WaveError, match="settled"):
        transfer.measure(case("transfer_slow.dat"))


def test_transfer_inverted_output_fails():
    with pytest.raises(WaveError, match="does not fall"):
        transfer.measure(case("transfer_inverted.dat"))


def test_transfer_half_of_the_output_fails():
    with pytest.raises(WaveError, match="full scale"):
        transfer.measure(case("transfer_half_scale.dat"))


def test_transfer_record_ending_before_the_last_level_fails(tmp_path):
    with open(case("transfer_worst_late.dat")) as handle:
        lines = handle.readlines()
    short = tmp_path / "transfer.dat"
    short.write_text("".join(lines[:-20]))
    with pytest.raises(WaveError, match="outside"):
        transfer.measure(str(short))


@pytest.mark.parametrize("name", ["transfer_truncated.dat", "transfer_garbled.dat", "missing.dat"])
def test_transfer_damaged_input_fails(name):
    with pytest.raises(WaveError):
        transfer.measure(case(name))


def test_transfer_script_fails_without_a_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert transfer.main() == 1
    assert "inl_pct" not in capsys.readouterr().out


# DAMAGED INPUT
@pytest.mark.parametrize("name", ["step_truncated.dat", "step_garbled.dat", "missing.dat"])
def test_damaged_input_fails(name):
    with pytest.raises(WaveError):
        x, y = waveform(case(name), "vod")
        settle.settling(x, y, 3.2e-6)
