import glob
import os
import re
import sys

GAIN_ROWS = [
    ("closed-loop gain, pixel step", "g_model", "g_transient", "{:.6f}"),
    ("gain error", "gain_err_pct", None, "{:.4f} % (model_gain: at most 0.05 %)"),
    ("readout gain, dark to full scale", "g_readout_model", "g_readout_transient", "{:.6f}"),
    ("differential gain, to pix - ref", "g_diff_model", "g_diff_transient", "{:.6f}"),
    ("common-mode-to-differential gain", "g_cm_model", "g_cm_transient", "{:.6f}"),
    ("offset to dark level (noise gain)", "noise_gain", None, "{:.4f}"),
    ("readout dark level, code 0", "out_dark_mv_model", "out_dark_mv_transient", "{:.4f} mV"),
    ("readout full-scale level, code 0", "out_full_v_model", "out_full_v_transient", "{:.6f} V"),
    ("Cs/Cf from the array's matrix", "g_ratio", None, "{:.6f}"),
    ("first-order gain, no common-mode term", "g_first_order", None, "{:.6f}"),
    ("OTA chord gain over the readout", None, "a_chord_db", "{:.2f} dB"),
    ("OTA gain at the balanced point", None, "a0_db", "{:.2f} dB"),
    ("Cs, Cf of the inp side", "cs_ff", None, "{:.3f} fF"),
    ("", "cf_ff", None, "{:.3f} fF"),
    ("rest of inp, inn (OTA, switches, wiring)", None, "cp_ff", "{:.2f} fF"),
    ("", None, "cp_n_ff", "{:.2f} fF"),
    ("integration gain, 8 clocks", "int_gain", None, "{:.1f}"),
    ("trim step, half step", None, "trim_step_mv", "{:.4f} mV"),
    ("", None, "half_step_mv", "{:.4f} mV"),
    ("decision noise at the input", "noise_dec_uv", None, "{:.2f} uV"),
    ("latch offset at the input (10 mV)", "latch_in_uv", None, "{:.2f} uV"),
]

YIELD_ROWS = [
    ("calibrations", "calibrations", "{:.0f}"),
    ("seed", "cal_seed", "{:.0f}"),
    ("share within 0.5 mV", "cal_yield_pct", "{:.2f} %"),
    ("worst offset after calibration", "cal_worst_mv", "{:.4f} mV"),
    ("sigma", "cal_sigma_mv", "{:.4f} mV"),
    ("mean", "cal_mean_mv", "{:.4f} mV"),
]


def figures(folder):
    logs = glob.glob(os.path.join(folder, "spec", "model", "*", "command.log"))
    if len(logs) != 1:
        raise SystemExit(f"error: expected one run of the model bench under {folder}, found {len(logs)}")
    values = {}
    with open(logs[0]) as handle:
        for line in handle:
            match = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
    if "gain_err_pct" not in values:
        raise SystemExit(f"error: the model bench printed no figures, see {logs[0]}")
    return values, os.path.basename(os.path.dirname(logs[0]))


def cell(values, name, form):
    if name is None:
        return ""
    if name not in values:
        raise SystemExit(f"error: the model bench printed no {name}")
    return form.format(values[name])


def main(kind, folder):
    values, corner = figures(folder)
    if kind == "gain":
        print(f"Model bench at {corner}. model: model/reeva.py; transistors: the stage simulated "
              "in the same bench (transient readout, DC levels, probes, trim run)")
        print(f"{'':42s} {'model':>28s} {'transistors':>14s}")
        for label, model, transistors, form in GAIN_ROWS:
            print(f"{label:42s} {cell(values, model, form):>28s} {cell(values, transistors, form):>14s}")
    else:
        print(f"Modelled calibrations at {corner} (model/reeva.py, from the transistors' trim, "
              "gain and noise of this corner)")
        for label, name, form in YIELD_ROWS:
            print(f"  {label:32s} {cell(values, name, form)}")
        print("  draws: OTA offset 1.1 mV, trim unit 0.4 %, latch offset 10 mV, decision noise "
              f"{values['noise_dec_uv']:.2f} uV (sources in model/bench.py)")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
