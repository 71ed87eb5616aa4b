import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "meas"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import reeva  # noqa: E402
from waves import WaveError, read_table  # noqa: E402

TIMEOUT_S = 600
SETTLED = 1e-5  # largest share of the step that a level may still move in 0.1 us
PROBE_HZ = 100e3

# TRIM SLOTS
SLOT_S = 100e-9
HALF_SLOT_S = 200e-9
EDGE_S = 2e-9
READ_BEFORE_S = 2e-9

# YIELD
# Each draw is one column. The sigmas and their sources:
# - OTA offset before trim, 1.1 mV: the pre-trim reads of `make mc` (transistors,
#   tt, 29 samples, 1.09 and 1.12 mV on two sets of decks).
# - trim unit current, 0.4 %: the kit's HV PMOS 4.5 mV um / sqrt(W L) at 1/20 um,
#   1.0 mV, times gm/I = 2/Vov = 4 /V at the 0.5 V overdrive of the units.
# - latch offset, 10 mV at the latch input: the input pair's 5.2 mV from the kit's
#   HV NMOS 7 mV um / sqrt(W L) at 8/0.45 um (sqrt 2 for the pair), doubled for
#   the cross-coupled pairs, which are not simulated.
# - decision noise: from the corner's .noise, per decision.
CALIBRATIONS = 2000
OFFSET_SIGMA_V = 1.1e-3
UNIT_SIGMA = 0.004
LATCH_SIGMA_V = 10e-3
LIMIT_V = 0.5e-3


class BenchError(Exception):
    pass


def ngspice(folder, name, deck):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=TIMEOUT_S, env=dict(os.environ, PDK="ihp-sg13g2"))
    log = run.stdout + run.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if re.match(r"^\s*error", line, re.I)]
    if run.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in {name}.sp: {(errors or ['exit status'])[0].strip()}")
    if re.search(r"source stepping failed|transient op started", log, re.I):
        raise BenchError(f"{name}.sp: an operating point was found by no stepping method")
    return log


def printed(log, names):
    """Values printed as name = number; each must be there."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BenchError(f"not measured: {', '.join(missing)}")
    return values


def line_step(levels, read, kind):
    """Move of the lines from the read before to this one: pix - ref, or their mean."""
    before, after = read - 1, read
    pix = levels[f"pix_{after}"] - levels[f"pix_{before}"]
    ref = levels[f"ref_{after}"] - levels[f"ref_{before}"]
    return pix - ref if kind == "differential" else (pix + ref) / 2


def template(name, fills):
    with open(os.path.join(ROOT, "tb", name)) as handle:
        text = handle.read()
    for key, value in fills.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise BenchError(f"{name}: unfilled {', '.join(sorted(set(left)))}")
    return text


def code_word():
    """PWL sources for the six bits and the half-step unit, and the read times."""
    words = [reeva.MIDSCALE] + list(range(64)) + [reeva.MIDSCALE]
    starts = [k * SLOT_S for k in range(len(words))]
    stop = starts[-1] + HALF_SLOT_S
    reads = [s + SLOT_S - READ_BEFORE_S for s in starts[1:-1]] + [stop - READ_BEFORE_S]
    lines = []
    for bit in list(range(6)) + ["half"]:
        levels = [(1 if k == len(words) - 1 else 0) if bit == "half" else (w >> bit) & 1
                  for k, w in enumerate(words)]
        points = [f"0 {levels[0]}"]
        for k in range(1, len(words)):
            if levels[k] != levels[k - 1]:
                points.append(f"{starts[k]:.6g} {levels[k - 1]} {starts[k] + EDGE_S:.6g} {levels[k]}")
        name = f"u{bit}" if bit != "half" else "half"
        lines.append(f"V{name}s {name}s 0 PWL({' '.join(points)})")
        lines.append(f"E{name} {name} 0 {name}s 0 {{vdd}}")
        complement = f"ub{bit}" if bit != "half" else "halfb"
        lines.append(f"E{complement} {complement} 0 vdda {name} 1")
    return "\n".join(lines), stop, reads


def unit_probes(kinds):
    lines, nodes, prints = [], [], []
    for k, (device, params) in enumerate(kinds, start=1):
        text = " ".join(f"{name}={value}" for name, value in params)
        lines.append(f"Xunit{k} unit{k} 0 {device} {text}")
        lines.append(f"Iunit{k} 0 unit{k} DC 0 AC 1")
        lines.append(f"Runit{k} unit{k} 0 1e12 noisy=0")
        nodes.append(f"unit{k}")
        prints.append(f"let c_unit{k}_f = imag(1/v(unit{k}))/(2*pi*frequency)")
        prints.append(f"meas ac c_unit{k} find c_unit{k}_f at=100k")
        prints.append(f"print c_unit{k}")
    return "\n".join(lines) or "* none", " ".join(nodes), "\n".join(prints)


def complex_run(path):
    """Node voltages of one .ac point; wrdata writes a complex vector as a real and
    an imaginary column under the same name."""
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) != 2:
        raise BenchError(f"{path}: expected one frequency")
    names = [name.lower() for name in rows[0]]
    values = [float(x) for x in rows[1]]
    run = {}
    for name in ("inp", "inn", "outp", "outn"):
        if f"v({name})" not in names:
            raise BenchError(f"{path}: no v({name})")
        k = names.index(f"v({name})")
        run[name] = complex(values[k], values[k + 1])
    return run


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice",
                             ".spiceinit"), folder)
    common = {"HEADER": header, "NETLIST": netlist_path, "ROOT": ROOT}

    # CAPACITOR ARRAY
    with open(netlist_path) as handle:
        netlist = handle.read()
    elements = reeva.capacitors(netlist, "capbank")
    ports, _ = reeva.subcircuit(netlist, "capbank")
    if sorted(ports) != sorted(reeva.NETS + ("vssa",)):
        raise BenchError(f"capbank ports are {' '.join(ports)}")
    # The core's own couplings among the stage's nets (its extraction), if any.
    core = [e for e in reeva.capacitors(netlist, "ota")
            if {e[0], e[1]} <= {"inp", "inn", "outp", "outn", "vssa"}]
    kinds = reeva.kinds(elements + core)
    units, unit_nodes, unit_print = unit_probes(kinds)

    # READOUT
    log = ngspice(folder, "readout", template("model_readout.sp", common))
    reads = range(1, 5)
    levels = printed(log, [f"{name}_{k}" for name in ("vod", "pix", "ref", "vod_late") for k in reads]
                     + ["in_cm_1", "in_cm_2", "in_cm_3", "out_cm_1", "out_cm_2", "vcm_in_1"])
    pix_step = levels["pix_2"] - levels["pix_1"]
    ref_step = levels["ref_2"] - levels["ref_1"]
    vod_step = levels["vod_2"] - levels["vod_1"]
    if abs(pix_step) < 0.1:
        raise BenchError(f"the pixel line moved by {pix_step:.4f} V only")
    g_transient = vod_step / pix_step
    drift = max(abs(levels[f"vod_{k}"] - levels[f"vod_late_{k}"]) for k in reads) / abs(vod_step)
    if drift > SETTLED:
        raise BenchError(f"the readout moved by {drift:.2e} of its step in its last 0.1 us")

    # The readout's full-scale step is the return from read 2 to read 3, and the
    # common-mode step the move from read 3 to read 4.
    line_steps = np.array([[line_step(levels, k, "differential"), line_step(levels, k, "common")]
                           for k in (3, 4)])
    if abs(line_steps[0, 0]) < 0.1 or abs(line_steps[1, 1]) < 0.1:
        raise BenchError("the readout's step or the common-mode step is missing")
    out_steps = np.array([levels["vod_3"] - levels["vod_2"], levels["vod_4"] - levels["vod_3"]])
    g_diff_transient, g_cm_transient = np.linalg.solve(line_steps, out_steps)
    g_readout_transient = out_steps[0] / line_steps[0, 0]

    # STAGE
    word, trim_stop, reads = code_word()
    fills = dict(common, CODE_WORD=word, TRIM_STOP=f"{trim_stop:.6g}", UNITS=units,
                 UNIT_NODES=unit_nodes, UNIT_PRINT=unit_print)
    for k in (1, 2):
        fills[f"DCM{k}"] = f"{levels['vcm_in_1'] - levels[f'in_cm_{k}']:.6f}"
        fills[f"SWING{k}"] = f"{levels[f'vod_{k}'] / 2:.6f}"
    log = ngspice(folder, "stage", template("model_stage.sp", fills))
    unit_names = [f"c_unit{k}" for k in range(1, len(kinds) + 1)]
    stage = printed(log, ["out_cm_v", "in_cm_v", "vid_balanced", "vod_balanced", "a0",
                          "gm_over_c", "vod_level_1", "vid_level_1", "out_cm_level_1",
                          "vod_level_2", "vid_level_2", "out_cm_level_2"] + unit_names)
    unit_values = {kind: stage[name] for kind, name in zip(kinds, unit_names)}

    # GAIN
    matrix = reeva.maxwell_matrix(elements + core, unit_values)
    probes = [complex_run(os.path.join(folder, f"probe_{side}.dat")) for side in ("p", "n")]
    omega = 2 * math.pi * PROBE_HZ
    rest = reeva.rest_of_input(probes, matrix, omega)
    vod_dc = stage["vod_level_2"] - stage["vod_level_1"]
    vid_dc = stage["vid_level_2"] - stage["vid_level_1"]
    a_chord = vod_dc / vid_dc
    cm_share = (stage["out_cm_level_2"] - stage["out_cm_level_1"]) / vod_dc
    steps = reeva.closed_loop_step(matrix, rest, a_chord, cm_share, pix_step, ref_step)
    g_model = steps["vod"] / pix_step
    g_first, g_ratio = reeva.first_order_gain(matrix, rest, a_chord)

    # READOUT LEVELS
    # The dark level is the OTA's amplify-mode offset at code 0 through the charge
    # balance; the full-scale level adds the readout's line steps to it.
    g_diff, g_cm = reeva.line_gains(matrix, rest, a_chord, cm_share)
    offset_amplify = stage["vod_balanced"] / stage["a0"] - stage["vid_balanced"]
    noise_gain = reeva.closed_loop_step(matrix, rest, a_chord, cm_share, 0.0, 0.0, 1.0)["vod"]
    dark = noise_gain * offset_amplify
    full_pix = levels["pix_2"] - levels["pix_3"]
    full_ref = levels["ref_2"] - levels["ref_3"]
    full = dark + reeva.closed_loop_step(matrix, rest, a_chord, cm_share, full_pix, full_ref)["vod"]
    g_readout = (full - dark) / (full_pix - full_ref)

    # DECISION
    gain = reeva.integration_gain(stage["a0"], stage["gm_over_c"])
    noise = read_table(os.path.join(folder, "noise.dat"))
    total = matrix[2, 2] - matrix[2, 3] + rest[0, 0] - rest[0, 1]
    feedback = reeva.coupling(matrix, "inp", "outn") / total
    density = (np.array(noise["onoise_spectrum"]) * feedback) ** 2
    sigma_noise, sn = reeva.decision_noise(noise["frequency"], density)

    # TRIM
    trim = read_table(os.path.join(folder, "trim.dat"))
    time, vod = np.array(trim["time"]), np.array(trim["vod"])
    at = np.interp(reads, time, vod)
    table, half_on = at[:64], at[64]
    half = half_on - table[reeva.MIDSCALE]
    steps_v = -np.diff(table)
    if np.any(steps_v <= 0):
        raise BenchError("the trim is not monotonic")
    step = float(np.mean(steps_v))
    mode_shift = -(stage["vid_balanced"] - stage["vod_balanced"] / stage["a0"]) - table[reeva.MIDSCALE]

    # YIELD
    seed = int(os.environ.get("MODEL_SEED") or 1)
    rng = np.random.default_rng(seed)
    n = CALIBRATIONS
    codes, after, trials, seen = reeva.calibrate(
        offset=rng.normal(0, OFFSET_SIGMA_V, n), trim=table, half=half, mode_shift=mode_shift,
        gain=gain, latch=rng.normal(0, LATCH_SIGMA_V, n),
        noise=rng.normal(0, sigma_noise, (n, reeva.DECISIONS)),
        unit_errors=rng.normal(0, UNIT_SIGMA, (n, reeva.DECISIONS)) / np.sqrt(2.0 ** np.arange(6)),
        fixed_error=rng.normal(0, UNIT_SIGMA, n), half_error=rng.normal(0, UNIT_SIGMA, n),
        step=step)

    np.savetxt(os.path.join(folder, "cal_offsets.dat"), 1e3 * after, fmt="%.6f",
               header="offset after calibration, mV (model)")
    np.savetxt(os.path.join(folder, "cal_search.dat"),
               np.column_stack([np.arange(reeva.DECISIONS), [t[0] for t in trials],
                                [1e3 * s[0] for s in seen], np.full(reeva.DECISIONS, codes[0])]),
               fmt="%.6f", header="decision, trial code, latch input in mV, final code "
               "(model, first calibration)")

    figures = {
        "gain_err_pct": 100 * abs(g_model / g_transient - 1),
        "g_model": g_model,
        "g_transient": g_transient,
        "g_first_order": g_first,
        "g_ratio": g_ratio,
        "a_chord_db": 20 * math.log10(abs(a_chord)),
        "a0_db": 20 * math.log10(stage["a0"]),
        "cs_ff": 1e15 * reeva.coupling(matrix, "inp", "pix"),
        "cf_ff": 1e15 * reeva.coupling(matrix, "inp", "outn"),
        "cs_n_ff": 1e15 * reeva.coupling(matrix, "inn", "ref"),
        "cf_n_ff": 1e15 * reeva.coupling(matrix, "inn", "outp"),
        "c_inp_ref_af": 1e18 * reeva.coupling(matrix, "inp", "ref"),
        "c_inp_outp_af": 1e18 * reeva.coupling(matrix, "inp", "outp"),
        "cp_ff": 1e15 * rest[0, 0],
        "cp_n_ff": 1e15 * rest[1, 1],
        "cp_cross_ff": -1e15 * rest[0, 1],
        "g_readout_model": g_readout,
        "g_readout_transient": g_readout_transient,
        "g_diff_model": g_diff,
        "g_diff_transient": g_diff_transient,
        "g_cm_model": g_cm,
        "g_cm_transient": g_cm_transient,
        "out_dark_mv_model": 1e3 * dark,
        "out_dark_mv_transient": 1e3 * levels["vod_3"],
        "out_full_v_model": full,
        "out_full_v_transient": levels["vod_2"],
        "offset_amplify_uv": 1e6 * offset_amplify,
        "noise_gain": noise_gain,
        "pix_step_v": pix_step,
        "vod_step_v": vod_step,
        "drift_ppm": 1e6 * drift,
        "in_cm_step_v": levels["in_cm_2"] - levels["in_cm_1"],
        "int_gain": gain,
        "trim_step_mv": 1e3 * step,
        "half_step_mv": 1e3 * half,
        "trim_span_mv": 1e3 * (table[0] - table[-1]),
        "mode_shift_uv": 1e6 * mode_shift,
        "sn_nv": 1e9 * math.sqrt(sn),
        "noise_dec_uv": 1e6 * sigma_noise,
        "latch_in_uv": 1e6 * LATCH_SIGMA_V / gain,
        "calibrations": n,
        "cal_yield_pct": 100 * float(np.mean(np.abs(after) <= LIMIT_V)),
        "cal_worst_mv": 1e3 * float(np.max(np.abs(after))),
        "cal_sigma_mv": 1e3 * float(np.std(after)),
        "cal_mean_mv": 1e3 * float(np.mean(after)),
        "cal_seed": seed,
    }
    print(f"out_cm_v = {stage['out_cm_v']:.5f}")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value + 0.0:.7g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, reeva.ModelError, WaveError, OSError, KeyError, ValueError,
            subprocess.TimeoutExpired, np.linalg.LinAlgError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
