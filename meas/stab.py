import cmath
import math
import os
import re
import shutil
import subprocess
import sys

from oppoint import check_operating_point
from waves import WaveError, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# The boost loops are broken at the cascode gates, which exist under these names in
# the schematic and in the flat extraction alike.
BOOST_NETS = ("gnl", "gnr", "gpl", "gpr")
MOS = re.compile(r"^sg13_(hv|lv)_(nmos|pmos)$", re.I)

# loop name, driver nodes, load nodes, current-source names (differential loops have two)
LOOPS = {
    "main": (("ap", "an"), ("outp", "outn"), ("vmp", "vmn")),
    "cm": (("cmfb_drive",), ("cmfb_load",), ("vcm",)),
}


def logical_lines(text):
    """Netlist lines with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def ota_loops(netlist):
    """Copy the ota subcircuit as ota_loops, with the gate terminal of every MOS
    device on a boost net moved to NET_load, and a voltage source and a current
    source that the injection parameters drive between the two. The booster output,
    its compensation and its wiring stay on the driver side."""
    lines = logical_lines(netlist)
    first = next((k for k, line in enumerate(lines)
                  if re.match(r"^\.subckt\s+ota\s", line, re.I)), None)
    if first is None:
        raise WaveError("no ota subcircuit in the cells' netlist")
    last = next((k for k in range(first + 1, len(lines))
                 if re.match(r"^\.ends\b", lines[k], re.I)), None)
    if last is None:
        raise WaveError("the ota subcircuit has no .ends")
    moved = {net: 0 for net in BOOST_NETS}
    out = [re.sub(r"^\.subckt\s+ota", ".subckt ota_loops", lines[first], flags=re.I)]
    for line in lines[first + 1:last]:
        tokens = line.split()
        model = next((k for k, t in enumerate(tokens) if MOS.match(t)), None)
        if tokens and tokens[0][0] in "xXmM" and model == 5:
            drain, gate, source = tokens[1], tokens[2].lower(), tokens[3]
            if gate in moved and gate not in (drain.lower(), source.lower()):
                tokens[2] = f"{gate}_load"
                moved[gate] += 1
                line = " ".join(tokens)
        out.append(line)
    missing = [net for net, count in moved.items() if count == 0]
    if missing:
        raise WaveError(f"no cascode gate on {', '.join(missing)} in ota")
    for net in BOOST_NETS:
        out.append(f"V{net} {net}_load {net} DC 0 AC {{v_{net}}}")
        out.append(f"I{net} 0 {net} AC {{i_{net}}}")
    out.append(lines[last])
    return "\n".join(out), moved


def control_runs():
    """One pair of ac runs for each loop: voltage injection, then current injection."""
    loops = dict(LOOPS)
    for net in BOOST_NETS:
        loops[net] = ((f"xota.{net}",), (f"xota.{net}_load",), (f"v.xota.v{net}",))
    text = []
    for loop, (driver, load, sources) in loops.items():
        for mode in ("v", "i"):
            text.append(f"alterparam v_{loop} = {1 if mode == 'v' else 0}")
            text.append(f"alterparam i_{loop} = {1 if mode == 'i' else 0}")
            text.append("reset")
            text.append("ac dec 20 1 10g")
            if len(driver) == 2:
                va = f"(v({driver[0]}) - v({driver[1]}))"
                vb = f"(v({load[0]}) - v({load[1]}))"
                ib = f"(i({sources[0]}) - i({sources[1]}))"
                inject = "1"
            else:
                va, vb, ib, inject = f"v({driver[0]})", f"v({load[0]})", f"i({sources[0]})", "1"
            if mode == "v":
                text.append(f"let ratio = -{va}/{vb}")
            else:
                # i(V) runs from the load node through the source into the driver
                # node, so the driver takes 1 + i(V) of the injected current and the
                # load gives back -i(V): Ti is the ratio of the two.
                text.append(f"let ratio = ({inject} + {ib})/(-{ib})")
            text.append("let re = real(ratio)")
            text.append("let im = imag(ratio)")
            text.append(f"wrdata {loop}_{mode}.dat re im")
            text.append(f"alterparam v_{loop} = 0")
            text.append(f"alterparam i_{loop} = 0")
    return "\n".join(text), list(loops)


def loop_gain(folder, loop):
    tv = read_table(os.path.join(folder, f"{loop}_v.dat"))
    ti = read_table(os.path.join(folder, f"{loop}_i.dat"))
    freq = tv["frequency"]
    if freq != ti["frequency"]:
        raise WaveError(f"{loop}: the two runs have different frequencies")
    gains = []
    for k in range(len(freq)):
        v = complex(tv["re"][k], tv["im"][k])
        i = complex(ti["re"][k], ti["im"][k])
        gains.append((v * i - 1) / (v + i + 2))
    return freq, gains


def phase_margin(freq, gains):
    """Phase margin at the first unity crossing of |T|, with the phase unwrapped
    from the low-frequency end."""
    if abs(gains[0]) <= 1:
        raise WaveError("loop gain below 1 at the lowest frequency")
    if gains[0].real <= 0:
        raise WaveError("loop gain not positive at the lowest frequency: positive feedback")
    phase = [cmath.phase(gains[0])]
    for g in gains[1:]:
        step = cmath.phase(g) - phase[-1]
        step -= 2 * math.pi * round(step / (2 * math.pi))
        phase.append(phase[-1] + step)
    for k in range(1, len(freq)):
        if abs(gains[k]) < 1 <= abs(gains[k - 1]):
            a, b = math.log(abs(gains[k - 1])), math.log(abs(gains[k]))
            share = a / (a - b)
            f_unity = math.exp(math.log(freq[k - 1]) + share * (math.log(freq[k]) - math.log(freq[k - 1])))
            ph = phase[k - 1] + share * (phase[k] - phase[k - 1])
            return 180 + math.degrees(ph), f_unity
    raise WaveError("no unity crossing below the highest frequency")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    try:
        with open(netlist_path) as handle:
            loops_text, _ = ota_loops(handle.read())
        runs, names = control_runs()
        with open(os.path.join(ROOT, "tb", "stab.sp")) as handle:
            deck = handle.read()
        deck = (deck.replace("@HEADER@", header).replace("@NETLIST@", netlist_path)
                .replace("@ROOT@", ROOT).replace("@OTA_LOOPS@", loops_text)
                .replace("@RUNS@", "set wr_singlescale\nset wr_vecnames\n" + runs))
        with open(os.path.join(folder, "stab.sp"), "w") as handle:
            handle.write(deck)
        shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
        env = dict(os.environ, PDK="ihp-sg13g2")
        run = subprocess.run(["ngspice", "-b", "stab.sp"], cwd=folder, env=env,
                             capture_output=True, text=True, timeout=1800)
        with open(os.path.join(folder, "stab.log"), "w") as handle:
            handle.write(run.stdout + run.stderr)
        if run.returncode != 0 or re.search(r"^\s*error", run.stdout + run.stderr, re.M | re.I):
            raise WaveError("ngspice failed, see stab.log")
        for line in run.stdout.splitlines():
            if re.match(r"^(out_cm_v|out_diff_mv|vocm_v)\s*=", line.strip()):
                print(line.strip())
        check_operating_point(run.stdout + run.stderr, [("out_cm_v", "vocm_v")])
        margins = {}
        for name in names:
            margins[name] = phase_margin(*loop_gain(folder, name))
            print(f"pm_{name}_deg = {margins[name][0]:.2f}")
            print(f"f_{name}_mhz = {margins[name][1] / 1e6:.3f}")
    except (WaveError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {margins['main'][0]:.2f}")
    print(f"pm_cm_deg = {margins['cm'][0]:.2f}")
    print(f"pm_boost_deg = {min(m[0] for n, m in margins.items() if n not in LOOPS):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
