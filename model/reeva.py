import math
import re

import numpy as np

NETS = ("pix", "ref", "inp", "inn", "outp", "outn")
GROUND = ("0", "vssa", "gnd")
CAP_DEVICES = ("cap_cmim", "cparasitic")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.I)

# CALIBRATION
CLOCK_S = 200e-9  # 5 MHz
INTEGRATION_CLOCKS = 8
DECISIONS = 6
MIDSCALE = 32


class ModelError(Exception):
    pass


# NETLIST READER

def number(token):
    """A SPICE number with its scale suffix; letters after the suffix are ignored,
    as SPICE does (1.5fF is 1.5f)."""
    match = NUMBER.match(token.strip())
    if not match:
        raise ModelError(f"not a number: {token}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


def logical_lines(text):
    """Lines with continuations joined, comments and inline comments removed."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"(\s\$|;).*$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ModelError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, cell):
    """Ports and element lines of one subcircuit."""
    lines = logical_lines(text)
    start = next((k for k, line in enumerate(lines)
                  if re.match(rf"^\.subckt\s+{re.escape(cell)}\s", line, re.I)), None)
    if start is None:
        raise ModelError(f"no subcircuit {cell} in the netlist")
    stop = next((k for k in range(start + 1, len(lines))
                 if re.match(r"^\.ends\b", lines[k], re.I)), None)
    if stop is None:
        raise ModelError(f"subcircuit {cell} has no .ends")
    ports = [p.lower() for p in lines[start].split()[2:] if "=" not in p]
    return ports, lines[start + 1:stop]


def parameters(tokens):
    """name=value pairs of an instance line, names in lower case."""
    joined = " ".join(tokens)
    joined = re.sub(r"\s*=\s*", "=", joined)
    found = {}
    for item in joined.split():
        if "=" in item:
            name, value = item.split("=", 1)
            found[name.lower()] = value.strip("{}'\"")
    return found


def capacitors(text, cell):
    """Capacitors of one subcircuit as (node, node, farads or None, kind, multiplier),
    where kind is None for a plain C element and (device, params) for a kit capacitor
    whose value comes from a probe of that device at the corner."""
    _, lines = subcircuit(text, cell)
    found = []
    for line in lines:
        tokens = line.split()
        head = tokens[0][0].lower()
        if head == "c":
            if len(tokens) < 4:
                raise ModelError(f"{cell}: short capacitor line: {line}")
            a, b = tokens[1].lower(), tokens[2].lower()
            params = parameters(tokens[3:])
            value_token = next((t for t in tokens[3:] if "=" not in t), None)
            if value_token is not None and NUMBER.match(value_token):
                value = number(value_token)
            elif "c" in params:
                value = number(params["c"])
            elif value_token is not None and value_token.lower() in CAP_DEVICES:
                found.append((a, b, None, (value_token.lower(), unit_key(params)),
                              number(params.get("m", "1"))))
                continue
            else:
                raise ModelError(f"{cell}: no value in capacitor line: {line}")
            found.append((a, b, value * number(params.get("m", "1")), None, 1.0))
        elif head == "x":
            model = next((t.lower() for t in tokens[1:] if t.lower() in CAP_DEVICES), None)
            if model is None:
                if any(t.lower().startswith("cap") for t in tokens[1:] if "=" not in t):
                    raise ModelError(f"{cell}: unknown capacitor device: {line}")
                continue
            nodes = tokens[1:tokens.index(next(t for t in tokens if t.lower() == model))]
            if len(nodes) != 2:
                raise ModelError(f"{cell}: {model} with {len(nodes)} nodes: {line}")
            params = parameters(tokens[len(nodes) + 2:])
            multiplier = number(params.pop("m", "1"))
            found.append((nodes[0].lower(), nodes[1].lower(), None, (model, unit_key(params)),
                          multiplier))
    return found


def unit_key(params):
    """The parameters that set a kit capacitor's value, in a fixed order."""
    return tuple(sorted((name, f"{number(value):.6g}") for name, value in params.items()
                        if name in ("w", "l", "c")))


def kinds(elements):
    """Distinct kit capacitors among the elements, for their probes."""
    return sorted({kind for _, _, _, kind, _ in elements if kind is not None})


def maxwell_matrix(elements, unit_values, nets=NETS):
    """Capacitance matrix over nets, with ground removed and every other node of
    the cell eliminated as a floating node (no charge enters it)."""
    nodes = list(nets)
    for a, b, _, _, _ in elements:
        for node in (a, b):
            if node not in nodes and node not in GROUND:
                nodes.append(node)
    index = {node: k for k, node in enumerate(nodes)}
    full = np.zeros((len(nodes), len(nodes)))
    for a, b, value, kind, multiplier in elements:
        if value is None:
            if kind not in unit_values:
                raise ModelError(f"no probe value for {kind}")
            value = unit_values[kind] * multiplier
        for node in (a, b):
            if node in index:
                full[index[node], index[node]] += value
        if a in index and b in index and a != b:
            full[index[a], index[b]] -= value
            full[index[b], index[a]] -= value
    kept = len(nets)
    if len(nodes) > kept:
        inner = full[kept:, kept:]
        if np.any(np.abs(np.linalg.eigvalsh(inner)) < 1e-30):
            raise ModelError("a floating node of the cell has no capacitance")
        full = full[:kept, :kept] - full[:kept, kept:] @ np.linalg.solve(inner, full[kept:, :kept])
    return full


def coupling(matrix, a, b, nets=NETS):
    """C(a, b) between two nets, or the capacitance from a to ground when a is b."""
    i, j = nets.index(a), nets.index(b)
    if i == j:
        return float(matrix[i].sum())
    return float(-matrix[i, j])


# CLOSED-LOOP GAIN

def closed_loop_step(matrix, rest, a_chord, out_cm_share, pix_step, ref_step, offset=0.0,
                     nets=NETS):
    """Output steps (outp, outn) and input steps (inp, inn) for steps of the two
    lines, from the charge balance at inp and inn.

    matrix is the Maxwell matrix of the array (and any other known couplings) over
    nets; rest is the 2x2 capacitance matrix of the rest of the input nodes (OTA,
    switches, wiring) to nodes that stay still. The OTA gives
    vid = vod / a_chord - offset along the readout, and moves its output common
    mode by out_cm_share of vod. offset is the OTA's input offset as a read in
    unity feedback gives it, taken from the sampled state (inputs equal, outputs
    equal)."""
    p, r, ip, im, op, om = (nets.index(n) for n in ("pix", "ref", "inp", "inn", "outp", "outn"))
    unknown = [ip, im, op, om]
    system = np.zeros((4, 4))
    drive = np.zeros(4)
    for row, node in enumerate((ip, im)):
        system[row, :] = matrix[node, unknown]
        system[row, :2] += rest[row, :]
        drive[row] = -(matrix[node, p] * pix_step + matrix[node, r] * ref_step)
    # vid = vod / A - offset
    system[2, :] = [1.0, -1.0, -1.0 / a_chord, 1.0 / a_chord]
    drive[2] = -offset
    # output common mode
    system[3, :] = [0.0, 0.0, 0.5 - out_cm_share, 0.5 + out_cm_share]
    steps = np.linalg.solve(system, drive)
    return {"inp": steps[0], "inn": steps[1], "outp": steps[2], "outn": steps[3],
            "vod": steps[2] - steps[3]}


def line_gains(matrix, rest, a_chord, out_cm_share, nets=NETS):
    """Differential gain, vod over pix - ref with the lines' common mode still, and
    common-mode-to-differential gain, vod over (pix + ref) / 2 with pix - ref still.
    A readout whose lines move by d differentially and c in common mode gives
    vod = gd d + gc c."""
    differential = closed_loop_step(matrix, rest, a_chord, out_cm_share, 0.5, -0.5, nets=nets)
    common = closed_loop_step(matrix, rest, a_chord, out_cm_share, 1.0, 1.0, nets=nets)
    return differential["vod"], common["vod"]


def first_order_gain(matrix, rest, a_chord, nets=NETS):
    """G = (Cs - C(inp,ref)) / (Cf - C(inp,outp)) / (1 + (Cs + Cf + Cp) / (Cf A))."""
    cs = coupling(matrix, "inp", "pix", nets)
    cf = coupling(matrix, "inp", "outn", nets)
    total = float(matrix[nets.index("inp"), nets.index("inp")]) + float(rest[0, 0])
    ideal = (cs - coupling(matrix, "inp", "ref", nets)) / (cf - coupling(matrix, "inp", "outp", nets))
    return ideal / (1 + total / (cf * a_chord)), ideal


def rest_of_input(probes, matrix, omega, nets=NETS):
    """Capacitance matrix of the rest of the input nodes from two probe runs.

    probes holds, for a unit current into inp and then into inn, the complex
    voltages of inp, inn, outp and outn, with the lines held still. The current that
    the array takes is removed, and what is left is the rest's admittance; its
    imaginary part over omega is the rest's capacitance (the bleed paths are real)."""
    ip, im = nets.index("inp"), nets.index("inn")
    currents = np.zeros((2, 2), dtype=complex)
    voltages = np.zeros((2, 2), dtype=complex)
    for column, (forced, run) in enumerate(zip(((1, 0), (0, 1)), probes)):
        node_v = np.zeros(len(nets), dtype=complex)
        for name in ("inp", "inn", "outp", "outn"):
            node_v[nets.index(name)] = run[name]
        array = 1j * omega * (matrix @ node_v)
        currents[:, column] = np.array(forced) - array[[ip, im]]
        voltages[:, column] = node_v[[ip, im]]
    admittance = currents @ np.linalg.inv(voltages)
    return admittance.imag / omega


# LATCH DECISION

def integration_gain(a0, gm_over_c, clocks=INTEGRATION_CLOCKS, clock_s=CLOCK_S):
    """Integrated differential output per volt at the input after the integration,
    gm1 N Tclk / Cout, limited by A0 as the output approaches A0 vin."""
    time = clocks * clock_s
    return a0 * (1 - math.exp(-gm_over_c * time / a0))


def decision_noise(freq, density, clocks=INTEGRATION_CLOCKS, clock_s=CLOCK_S):
    """Input-referred noise of one decision: the input noise averaged over the
    integration, sqrt(Sn / (2 N Tclk)), with Sn the density weighted by the
    averaging window sinc^2(pi f T). Returns (sigma, Sn)."""
    time = clocks * clock_s
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    weight = np.sinc(freq * time) ** 2
    variance = np.trapezoid(density * weight, freq)
    return math.sqrt(variance), 2 * time * variance


# SAR
# rtl/reeva_ctrl.sv: the word u starts at midscale with the top bit on trial; after
# each integration the latch's decision is written into the bit under trial and
# the next bit is set. dec = 1 (outp above outn) asks for a larger code.

def search(decide, count=None):
    """The six decisions of the search. decide(code) gives the latch decisions
    (booleans) for the trial codes of every calibration at once. Returns the final
    codes and the trial codes in order."""
    word = np.full(count or 1, MIDSCALE, dtype=int)
    trials = []
    for position in range(DECISIONS - 1, -1, -1):
        code = word - MIDSCALE
        trials.append(code.copy())
        dec = np.asarray(decide(code), dtype=bool)
        word = np.where(dec, word | (1 << position), word & ~(1 << position))
        if position > 0:
            word = word | (1 << (position - 1))
    return word - MIDSCALE, trials


def dac_error(codes, unit_errors, fixed_error, step):
    """Read-mode offset added by unit mismatch at each code. Bit k steers 2^k units
    to xl when set and to xr when clear, the fixed unit sits on xr, and one unit of
    differential current moves the offset by half a step, down for a larger code."""
    word = np.asarray(codes) + MIDSCALE
    units = np.zeros(np.shape(word))
    for bit in range(DECISIONS):
        sign = np.where((word >> bit) & 1, 1.0, -1.0)
        units = units + sign * (1 << bit) * unit_errors[..., bit]
    units = units - fixed_error
    return -step / 2 * units


def calibrate(offset, trim, half, mode_shift, gain, latch, noise, unit_errors, fixed_error,
              half_error, step):
    """Modelled calibrations, one per entry of the drawn arrays. trim holds the
    read-mode offset of the nominal circuit at codes -32 to 31; offset is each
    column's own offset on top of it. Returns the final codes, the offsets after
    calibration in read mode, and for each decision the trial codes and the
    integrated differential output that the latch saw."""
    count = len(offset)
    table = np.asarray(trim)
    decisions = iter(range(DECISIONS))
    seen = []

    def read(code):
        return offset + table[code + MIDSCALE] + dac_error(code, unit_errors, fixed_error, step)

    def decide(code):
        k = next(decisions)
        held = read(code) + mode_shift + half * (1 + half_error)
        output = gain * (held + noise[:, k]) + latch
        seen.append(output)
        return output > 0

    codes, trials = search(decide, count)
    return codes, read(codes), trials, seen
