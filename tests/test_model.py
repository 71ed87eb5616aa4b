import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

import reeva  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
UNIT_F = 250e-15
UNIT_KIND = ("cap_cmim", (("l", "1.285e-05"), ("w", "1.285e-05")))


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def swap_nodes(text):
    """The same netlist with the two nodes of every capacitor exchanged."""
    return re.sub(r"^([CX]\w*)\s+(\S+)\s+(\S+)", r"\1 \3 \2", text, flags=re.M)


def matrix_of(text):
    elements = reeva.capacitors(text, "capbank")
    return reeva.maxwell_matrix(elements, {UNIT_KIND: UNIT_F})


# NETLIST READER

@pytest.mark.parametrize("token, value", [
    ("0.5f", 0.5e-15), ("125a", 125e-18), ("3.2fF", 3.2e-15), ("3.0e-15", 3.0e-15),
    ("1.5p", 1.5e-12), ("2u", 2e-6), ("1meg", 1e6), ("1MEG", 1e6), ("4m", 4e-3), (".5n", 0.5e-9),
])
def test_numbers_with_suffixes(token, value):
    assert reeva.number(token) == pytest.approx(value, rel=1e-12)


def test_unparsed_number_fails():
    with pytest.raises(reeva.ModelError):
        reeva.number("f5")


def test_reader_finds_every_capacitor():
    elements = reeva.capacitors(case("capbank_extracted.spice"), "capbank")
    assert len(elements) == 16
    assert reeva.kinds(elements) == [UNIT_KIND]


def test_matrix_holds_the_known_cross_terms():
    m = matrix_of(case("capbank_extracted.spice"))
    c = lambda a, b: reeva.coupling(m, a, b)  # noqa: E731
    assert c("inp", "pix") == pytest.approx(4 * UNIT_F, rel=1e-12)
    assert c("inp", "outn") == pytest.approx(UNIT_F, rel=1e-12)
    assert c("inn", "ref") == pytest.approx(4 * UNIT_F, rel=1e-12)
    assert c("inn", "outp") == pytest.approx(UNIT_F, rel=1e-12)
    assert c("inp", "ref") == pytest.approx(0.5e-15, rel=1e-9)
    assert c("inp", "outp") == pytest.approx(0.125e-15, rel=1e-9)
    assert c("inn", "pix") == pytest.approx(0.2e-15, rel=1e-9)
    assert c("inp", "inn") == pytest.approx(0.04e-15, rel=1e-9)
    assert c("inn", "outn") == 0
    # 3.2 fF to vssa and the floating dummy plate, 2 fF and 2 fF in series
    assert c("inp", "inp") == pytest.approx(4.2e-15, rel=1e-9)
    assert c("inn", "inn") == pytest.approx(3.0e-15, rel=1e-9)
    assert c("pix", "pix") == pytest.approx(1.5e-12, rel=1e-9)


def test_both_node_orders_give_the_same_matrix():
    text = case("capbank_extracted.spice")
    swapped = swap_nodes(text)
    assert swapped != text
    assert "X0 pix inp cap_cmim" in swapped
    assert np.array_equal(matrix_of(text), matrix_of(swapped))


def test_capacitor_without_value_fails():
    text = ".subckt capbank pix ref inp inn outp outn vssa\nC0 inp pix\n.ends\n"
    with pytest.raises(reeva.ModelError):
        reeva.capacitors(text, "capbank")


def test_missing_subcircuit_fails():
    with pytest.raises(reeva.ModelError):
        reeva.capacitors(case("capbank_extracted.spice"), "nocell")


def test_kit_capacitor_without_probe_fails():
    elements = reeva.capacitors(case("capbank_extracted.spice"), "capbank")
    with pytest.raises(reeva.ModelError):
        reeva.maxwell_matrix(elements, {})


# GAIN

def symmetric_stage(cs=1000e-15, cf=250e-15, c_inp_ref=0.0, c_inp_outp=0.0, ground=5e-15):
    """A capacitor array written as an extraction would list it, with cross terms
    on the inp side only."""
    lines = [".subckt capbank pix ref inp inn outp outn vssa",
             f"C1 inp pix {cs}", f"C2 inp outn {cf}", f"C3 inn ref {cs}", f"C4 inn outp {cf}",
             f"C5 inp vssa {ground}", f"C6 inn vssa {ground}"]
    if c_inp_ref:
        lines.append(f"C7 ref inp {c_inp_ref}")
    if c_inp_outp:
        lines.append(f"C8 outp inp {c_inp_outp}")
    lines.append(".ends")
    return reeva.maxwell_matrix(reeva.capacitors("\n".join(lines), "capbank"), {})


def test_gain_is_cs_over_cf_with_the_loop_gain():
    m = symmetric_stage()
    rest = np.diag([200e-15, 200e-15])
    a = 1e4
    step = reeva.closed_loop_step(m, rest, a, 0.0, 0.25, -0.25)
    total = 1000e-15 + 250e-15 + 5e-15 + 200e-15
    expected = 4 / (1 + total / (250e-15 * a))
    assert step["vod"] / 0.5 == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(3.99767, rel=1e-5)


def test_cross_terms_enter_to_first_order():
    cs, cf, c_ref, c_out = 1000e-15, 250e-15, 0.5e-15, 0.125e-15
    m = symmetric_stage(cs, cf, c_ref, c_out)
    a = 1e9
    g = reeva.closed_loop_step(m, np.zeros((2, 2)), a, 0.0, 0.25, -0.25)["vod"] / 0.5
    # the inn side has no cross terms, so each side carries half of the change
    ideal = 0.5 * (cs - c_ref) / (cf - c_out) + 0.5 * cs / cf
    assert g == pytest.approx(ideal, rel=1e-7)
    first, ratio = reeva.first_order_gain(m, np.zeros((2, 2)), a)
    assert ratio == pytest.approx((cs - c_ref) / (cf - c_out), rel=1e-12)
    # 0.125 fF from inp to outp, or 0.5 fF from inp to ref, each moves one side's
    # gain by 0.05 %, so the differential gain by 0.025 %, in opposite directions
    for c_ref, c_out, share in ((0.0, 0.125e-15, 0.025), (0.5e-15, 0.0, -0.025)):
        m = symmetric_stage(cs, cf, c_ref, c_out)
        g = reeva.closed_loop_step(m, np.zeros((2, 2)), a, 0.0, 0.25, -0.25)["vod"] / 0.5
        assert 100 * (g / 4 - 1) == pytest.approx(share, rel=2e-3)


def test_swapped_cs_and_cf_or_a_factor_of_two_is_seen():
    m = symmetric_stage()
    g = reeva.closed_loop_step(m, np.zeros((2, 2)), 1e9, 0.0, 0.25, -0.25)["vod"] / 0.5
    assert g == pytest.approx(4.0, rel=1e-6)
    swapped = symmetric_stage(cs=250e-15, cf=1000e-15)
    g = reeva.closed_loop_step(swapped, np.zeros((2, 2)), 1e9, 0.0, 0.25, -0.25)["vod"] / 0.5
    assert g == pytest.approx(0.25, rel=1e-6)


def test_unequal_input_nodes_turn_the_common_mode_into_gain():
    """Pixel line alone, infinite gain: the input common mode moves by
    Cs p / (Ctot_p + Ctot_n), and the difference of the two nodes' totals takes
    its share of that, so vod = (Cs p / Cf) 2 Ctot_n / (Ctot_p + Ctot_n)."""
    m = symmetric_stage(ground=0.0)
    rest = np.diag([210e-15, 200e-15])
    step = reeva.closed_loop_step(m, rest, 1e12, 0.0, -0.5, 0.0)
    total_p, total_n = 1250e-15 + 210e-15, 1250e-15 + 200e-15
    expected = 4 * -0.5 * 2 * total_n / (total_p + total_n)
    assert step["vod"] == pytest.approx(expected, rel=1e-9)
    assert step["inp"] == pytest.approx(1000e-15 * -0.5 / (total_p + total_n), rel=1e-9)


@pytest.mark.parametrize("rest_p, rest_n", [(210e-15, 200e-15), (200e-15, 210e-15)])
def test_line_gains_split_the_common_mode(rest_p, rest_n):
    """Infinite gain: a step of pix - ref alone gives Cs/Cf whatever the nodes,
    and a step of both lines together 2 (Cs/Cf) (Ctot_n - Ctot_p) / (Ctot_p + Ctot_n)."""
    m = symmetric_stage(ground=0.0)
    rest = np.diag([rest_p, rest_n])
    g_diff, g_cm = reeva.line_gains(m, rest, 1e12, 0.0)
    total_p, total_n = 1250e-15 + rest_p, 1250e-15 + rest_n
    assert g_diff == pytest.approx(4.0, rel=1e-9)
    assert g_cm == pytest.approx(8 * (total_n - total_p) / (total_p + total_n), rel=1e-9)
    assert abs(g_cm) == pytest.approx(0.02749, rel=1e-3)
    # the readout's steps, pix -0.5 V and ref -0.25 V, add up from the two gains
    readout = reeva.closed_loop_step(m, rest, 1e12, 0.0, -0.5, -0.25)["vod"]
    assert readout == pytest.approx(g_diff * -0.25 + g_cm * -0.375, rel=1e-9)


def test_equal_input_nodes_give_no_common_mode_gain():
    m = symmetric_stage()
    _, g_cm = reeva.line_gains(m, np.diag([200e-15, 200e-15]), 1e4, 0.0)
    assert abs(g_cm) < 1e-12


@pytest.mark.parametrize("offset", [0.3e-3, -0.3e-3])
def test_offset_reaches_the_output_through_the_noise_gain(offset):
    m = symmetric_stage()
    rest = np.diag([200e-15, 200e-15])
    dark = reeva.closed_loop_step(m, rest, 1e12, 0.0, 0.0, 0.0, offset)["vod"]
    total = 1000e-15 + 250e-15 + 5e-15 + 200e-15
    assert dark == pytest.approx(offset * total / 250e-15, rel=1e-9)
    assert dark / offset == pytest.approx(5.82, rel=1e-6)


def test_rest_of_input_from_probes():
    """Probe runs made from a known rest are read back exactly."""
    m = symmetric_stage()
    rest = np.array([[180e-15, -70e-15], [-70e-15, 175e-15]])
    omega = 2 * np.pi * 100e3
    runs = []
    for forced in ((1, 0), (0, 1)):
        # outputs held at zero, lines still: only inp and inn move
        nodes = m[2:4, 2:4] + rest
        v = np.linalg.solve(1j * omega * nodes, np.array(forced, dtype=complex))
        runs.append({"inp": v[0], "inn": v[1], "outp": 0j, "outn": 0j})
    found = reeva.rest_of_input(runs, m, omega)
    assert np.allclose(found, rest, rtol=1e-9, atol=1e-21)


# DECISION

def test_integration_gain_is_gm_t_over_c_below_a0():
    assert reeva.integration_gain(1e9, 0.58e-3 / 2.6e-12) == pytest.approx(
        0.58e-3 * 8 * 200e-9 / 2.6e-12, rel=1e-6)
    assert reeva.integration_gain(100.0, 1e12) == pytest.approx(100.0, rel=1e-9)


def test_decision_noise_of_white_noise():
    freq = np.logspace(2, 10, 20001)
    sigma, sn = reeva.decision_noise(freq, np.full(freq.shape, 1e-16))
    assert sn == pytest.approx(1e-16, rel=2e-3)
    assert sigma == pytest.approx(np.sqrt(1e-16 / (2 * 8 * 200e-9)), rel=1e-3)


# SAR

def ideal_column(offset_steps, half=0.5, latch=0.0):
    """Decisions of a column whose read offset at code c is (x - c) steps, with
    the half step and a latch offset in steps."""
    return lambda code: (offset_steps - code + half + latch) > 0


def test_search_trials_step_for_step():
    codes, trials = reeva.search(ideal_column(0.9))
    assert [int(t[0]) for t in trials] == [0, 16, 8, 4, 2, 1]
    assert int(codes[0]) == 1
    codes, trials = reeva.search(ideal_column(-0.9))
    assert [int(t[0]) for t in trials] == [0, -16, -8, -4, -2, -1]
    assert int(codes[0]) == -1


def test_finding_1_ends_on_the_nearer_code():
    codes, _ = reeva.search(ideal_column(0.9))
    assert int(codes[0]) == 1
    # without the half step the search truncates and leaves 0.9 of a step
    codes, _ = reeva.search(ideal_column(0.9, half=0.0))
    assert int(codes[0]) == 0


@pytest.mark.parametrize("offset, code", [
    (0.0, 0), (0.4, 0), (0.6, 1), (-0.4, 0), (-0.6, -1), (12.3, 12), (-17.7, -18),
    (30.6, 31), (45.0, 31), (-31.6, -32), (-50.0, -32),
])
def test_search_rounds_over_the_range(offset, code):
    codes, _ = reeva.search(ideal_column(offset))
    assert int(codes[0]) == code


def test_latch_offset_shifts_the_boundary():
    # finding 13: an offset of 0.40 step read with 0.26 step of latch offset ends on 1
    codes, _ = reeva.search(ideal_column(0.40, latch=0.26))
    assert int(codes[0]) == 1


def test_calibration_without_mismatch_leaves_half_a_step():
    step = 0.4e-3
    codes = np.arange(-32, 32)
    trim = -codes * step
    offsets = np.linspace(-12e-3, 12e-3, 241) + 0.013e-3
    n = len(offsets)
    final, after, _, _ = reeva.calibrate(
        offset=offsets, trim=trim, half=step / 2, mode_shift=0.0, gain=300.0,
        latch=np.zeros(n), noise=np.zeros((n, 6)), unit_errors=np.zeros((n, 6)),
        fixed_error=np.zeros(n), half_error=np.zeros(n), step=step)
    assert np.all(np.abs(after) <= step / 2 + 1e-12)
    assert np.array_equal(final, np.round(offsets / step).astype(int))


def test_dac_error_of_one_bit():
    errors = np.zeros((1, 6))
    errors[0, 5] = 0.01
    # bit 5 set at code 0: 32 units 1 % strong on xl lower the offset by 0.16 step
    assert reeva.dac_error(np.array([0]), errors, np.zeros(1), 1.0)[0] == pytest.approx(-0.16)
    assert reeva.dac_error(np.array([-1]), errors, np.zeros(1), 1.0)[0] == pytest.approx(0.16)
