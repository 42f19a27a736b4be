import cmath
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TOP = "sc_biquad"
MIM = "sky130_fd_pr__cap_mim_m3_1"
CLOCK = 10.0e6
PERIOD = 1.0 / CLOCK
VCM = 0.55
PEAK = 0.15
LOAD = "0.25p"

# Each branch names its top and bottom nets and the integrating capacitor
# that its charge lands on.
INTEGRATORS = {
    "CA": ("vga", "vlp"),
    "CB": ("vgb", "vout"),
}
BRANCHES = {
    "K0": ("tb", "bottom_k0", "CB"),
    "K1": ("ta", "bottom_k1", "CA"),
    "K2": ("tb", "bottom_k2", "CB"),
    "K3": ("tb", "bottom_k3", "CB"),
}

# The code pins select the trim bits of a bottom net whatever branch the
# model calls it, so a bank is known here by its bottom net.
BANKS = {
    "bottom_k1": ("K1", 5),
    "bottom_k2": ("K2", 6),
    "bottom_k3": ("K3", 4),
}
UNTRIMMED = {"K1": 16, "K2": 32, "K3": 4}

# The input is held from the middle of phase 1 to the middle of the next,
# so the K0 bottom plate reads the same sample at the end of either phase
# and an exchange of its phases shows as a sign and not as a delay.
REST_PERIODS = 8
BURST_PERIODS = 16
FIRST = REST_PERIODS - 4
INPUT_STEP = 25.0e-9
SAMPLE_OFFSET = 48.0e-9
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-16"
STEP = "0.1n"
MAX_STEP = "0.5n"
RATIO_LIMIT = 1.0e-9
DIFFERENCES = ("f0_diff_pct", "ratio_diff_pct", "a1_diff_pct")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class BehaviourError(Exception):
    pass


def spice_number(text, what):
    match = NUMBER.match(text.lower())
    if not match:
        raise BehaviourError(f"{what}: {text!r} is not a number")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise BehaviourError(f"{what}: {text!r} is not a finite number")
    return value


def read_text(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise BehaviourError(f"no {what} {path}") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise BehaviourError(f"cannot read the {what} {path}: {problem}") from None


# netlist lines with continuations joined and inline comments cut
def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BehaviourError(f"line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))
    return lines


def read_subcircuits(path):
    subcircuits = {}
    current = None
    for number, line in logical_lines(read_text(path, "netlist")):
        fields = line.split()
        keyword = fields[0].lower()
        where = f"{path}:{number}"
        if keyword == ".subckt":
            if current is not None or len(fields) < 2:
                raise BehaviourError(f"{where}: cannot parse the line {line!r}")
            current = fields[1].lower()
            subcircuits[current] = {"ports": [field.lower() for field in fields[2:]], "elements": []}
        elif keyword == ".ends":
            if current is None:
                raise BehaviourError(f"{where}: .ends with no .subckt")
            current = None
        elif keyword in (".end", ".option", ".options", ".param"):
            continue
        elif keyword in (".include", ".lib"):
            raise BehaviourError(f"{where}: {keyword} is not followed, the check reads one netlist file")
        elif keyword[0] in "xcrdm" and current is not None and len(fields) >= 3:
            subcircuits[current]["elements"].append((where, fields))
        else:
            raise BehaviourError(f"{where}: cannot parse the line {line!r}")
    if current is not None:
        raise BehaviourError(f"{path}: .subckt {current} has no .ends")
    if TOP not in subcircuits:
        raise BehaviourError(f"{path}: no .subckt {TOP}")
    return subcircuits


def parameters(fields):
    result = {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            result[key.lower()] = value
    return result


def positional(fields):
    return [field for field in fields if "=" not in field]


# MIMs and parasitic capacitors of the top cell, through its subcircuits
def capacitors(path):
    subcircuits = read_subcircuits(path)
    mims = []
    parasitics = []

    def walk(cell, nets, prefix):
        for where, fields in subcircuits[cell]["elements"]:
            kind = fields[0][0].lower()
            nodes = positional(fields[1:])
            if kind == "c":
                if len(nodes) != 3:
                    raise BehaviourError(f"{where}: cannot parse the capacitor {' '.join(fields)!r}")
                value = spice_number(nodes[2], f"{where}: capacitor {fields[0]}")
                parasitics.append((nets(nodes[0]), nets(nodes[1]), value))
            elif kind == "x":
                model = nodes[-1].lower()
                if model == MIM:
                    mims.append(mim(where, fields, nets))
                elif model in subcircuits:
                    ports = subcircuits[model]["ports"]
                    if len(nodes) - 1 != len(ports):
                        raise BehaviourError(f"{where}: {fields[0]} has {len(nodes) - 1} nets for the {len(ports)} ports of {model}")
                    inner = prefix + fields[0].lower() + "."
                    mapping = dict(zip(ports, (nets(node) for node in nodes[:-1])))
                    walk(model, lambda node, mapping=mapping, inner=inner: mapping.get(node.lower(), inner + node.lower()), inner)

    walk(TOP, lambda node: node.lower(), "")
    if not mims:
        raise BehaviourError(f"{path}: the netlist holds no MIM capacitor in {TOP}")
    return mims, parasitics


def mim(where, fields, nets):
    nodes = positional(fields[1:])
    if len(nodes) != 3:
        raise BehaviourError(f"{where}: cannot parse the MIM {' '.join(fields)!r}")
    values = parameters(fields[1:])
    size = {}
    for key in ("w", "l"):
        if key not in values:
            raise BehaviourError(f"{where}: the MIM {fields[0]} has no {key}, so its size is unknown")
        size[key] = spice_number(values[key], f"{where}: {key} of the MIM {fields[0]}")
        if size[key] <= 0.0:
            raise BehaviourError(f"{where}: the MIM {fields[0]} has {key} = {values[key]}, so its size is unknown")
    count = spice_number(values.get("m", "1"), f"{where}: m of the MIM {fields[0]}")
    return nets(nodes[0]), nets(nodes[1]), size["w"], size["l"], count


# area capacitance and width offset of the MIM at the header's corner
def mim_model(header):
    text = read_text(header, "header")
    factor = re.search(r"^\.param\s+corner_factor\s*=\s*(\S+)", text, re.M | re.I)
    include = re.search(r"^\.include\s+(\S*parameters_cap_[a-z]+\.spice)", text, re.M | re.I)
    if not factor or not include:
        raise BehaviourError(f"{header}: no corner_factor or MIM parameters file")
    factor = spice_number(factor.group(1), f"{header}: corner_factor")
    parameters_text = read_text(include.group(1), "MIM parameters file")
    model = {}
    for key, name in (("ca", "sw_cap_mim_ca"), ("dw", "sw_cap_mim_dw")):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([-+0-9.e]+)\+corner_factor\*([-+0-9.e]+)\}}", parameters_text, re.M | re.I)
        if not match:
            raise BehaviourError(f"{include.group(1)}: no value of {name}")
        model[key] = float(match.group(1)) + factor * float(match.group(2))
    return model


def pair(first, second):
    return frozenset((first, second))


# capacitance of each integrator and branch at the codes, in F
def branch_capacitances(mims, parasitics, model, codes):
    widen = model["dw"] * 1e6
    drawn = {}
    for top, bottom, width, length, count in mims:
        if top == "vss" and bottom == "vss":
            continue
        key = pair(top, bottom)
        drawn[key] = drawn.get(key, 0.0) + count * model["ca"] * (width + widen) * (length + widen)
    stray = {}
    for first, second, value in parasitics:
        key = pair(first, second)
        stray[key] = stray.get(key, 0.0) + value

    result = {}
    owned = set()

    def between(name, top, bottom):
        key = pair(top, bottom)
        if key not in drawn:
            raise BehaviourError(f"the netlist has no MIM of {name} between {top} and {bottom}")
        owned.add(key)
        return drawn[key] + stray.get(key, 0.0)

    for name, (top, bottom) in INTEGRATORS.items():
        result[name] = between(name, top, bottom)
    for name, (top, bottom, _) in BRANCHES.items():
        value = between(name, top, bottom)
        if bottom in BANKS:
            bank, width = BANKS[bottom]
            code = codes[bank]
            if not 0 <= code < 1 << width:
                raise BehaviourError(f"code {bank} = {code} does not fit {width} bits")
            for bit in range(width):
                part = between(f"{name} bit {bit}", top, f"{bottom}_{bit}")
                if code >> bit & 1:
                    value += part
        result[name] = value
    for key in drawn:
        if key not in owned:
            raise BehaviourError(f"a MIM between {' and '.join(sorted(key))} belongs to no branch")
    return result


def ratios(capacitances):
    return {name: capacitances[name] / capacitances[integrator] for name, (_, _, integrator) in BRANCHES.items()}


def run(arguments, **options):
    try:
        return subprocess.run(arguments, capture_output=True, text=True, **options)
    except OSError as problem:
        raise BehaviourError(f"cannot run {arguments[0]}: {problem.strerror}") from None


# normalised coefficients from bench/filter.tcl, as the calibration forms them
def coefficients(ratios):
    arguments = ["tclsh", str(ROOT / "bench" / "filter.tcl"), "coefficients"]
    for name in ("K0", "K1", "K2", "K3"):
        arguments += [name, repr(float(ratios[name]))]
    result = run(arguments)
    if result.returncode != 0:
        raise BehaviourError(f"bench/filter.tcl gave no coefficients: {result.stderr.strip()}")
    values = dict(re.findall(r"^(a0|a1|a2|b1|b2) = (\S+)$", result.stdout, re.M))
    if sorted(values) != ["a0", "a1", "a2", "b1", "b2"]:
        raise BehaviourError(f"bench/filter.tcl printed {result.stdout!r}")
    return {key: float(value) for key, value in values.items()}


def response(numerator, denominator, frequency):
    z = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / CLOCK)
    top = sum(value * z ** power for power, value in enumerate(numerator))
    bottom = sum(value * z ** power for power, value in enumerate(denominator))
    return top / bottom


# frequency of the largest magnitude, on a grid of 0.1 Hz at the end
def peak_frequency(numerator, denominator):
    low, high, step = 1.0e3, CLOCK / 2.0, 1.0e3
    for finer in (10.0, 0.1):
        grid = np.arange(low, high + step / 2.0, step)
        peak = grid[np.argmax(np.abs(response(numerator, denominator, grid)))]
        low, high, step = max(peak - step, 0.0), peak + step, finer
    grid = np.arange(low, high + step / 2.0, step)
    return float(grid[np.argmax(np.abs(response(numerator, denominator, grid)))])


# least-squares fit of order 2 with a shared denominator and one constant an output
def fit(x, y, v, first):
    x, y, v = (np.asarray(values, dtype=float) - VCM for values in (x, y, v))
    rows, right = [], []
    if first < 2:
        raise BehaviourError(f"the fit needs two periods before its first row, not {first}")
    for n in range(first, len(x)):
        inputs = [x[n], x[n - 1], x[n - 2]]
        rows.append([-y[n - 1], -y[n - 2]] + inputs + [0.0] * 3 + [1.0, 0.0])
        right.append(y[n])
        rows.append([-v[n - 1], -v[n - 2]] + [0.0] * 3 + inputs + [0.0, 1.0])
        right.append(v[n])
    matrix = np.array(rows)
    scale = np.linalg.norm(matrix, axis=0)
    if not np.all(scale > 0.0):
        raise BehaviourError("the fit is singular (a column of the samples is zero)")
    singular = np.linalg.svd(matrix / scale, compute_uv=False)
    if singular[-1] < RATIO_LIMIT * singular[0]:
        raise BehaviourError(f"the fit is singular (smallest to largest singular value {singular[-1] / singular[0]:.3g})")
    solution = np.linalg.lstsq(matrix / scale, np.array(right), rcond=None)[0] / scale
    b1, b2, a0, a1, a2, d0, d1, d2, out_offset, lp_offset = solution
    return {"b1": b1, "b2": b2, "out": [a0, a1, a2], "lp": [d0, d1, d2]}


# VLP over VOUT at a frequency, from two numerators
def output_ratio(lowpass, bandpass, frequency):
    z = cmath.exp(2j * math.pi * frequency / CLOCK)
    top = sum(value * z ** -power for power, value in enumerate(lowpass))
    bottom = sum(value * z ** -power for power, value in enumerate(bandpass))
    return top / bottom


def largest(differences):
    return max(abs(differences[name]) for name in DIFFERENCES)


# the three differences and their largest
def compare(model, fitted, k1):
    f0_model = peak_frequency([model["a0"], model["a1"], model["a2"]], [1.0, model["b1"], model["b2"]])
    f0_fit = peak_frequency(fitted["out"], [1.0, fitted["b1"], fitted["b2"]])
    expected = output_ratio([0.0, 0.0, k1], [0.0, 1.0, -1.0], f0_model)
    measured = output_ratio(fitted["lp"], fitted["out"], f0_model)
    result = {
        "f0_diff_pct": 100.0 * (f0_fit / f0_model - 1.0),
        "ratio_diff_pct": 100.0 * abs(measured / expected - 1.0),
        "a1_diff_pct": 100.0 * (fitted["out"][1] / model["a1"] - 1.0),
    }
    result["gap_pct"] = largest(result)
    result.update(f0_model_hz=f0_model, f0_fit_hz=f0_fit, a1_model=model["a1"], a1_fit=fitted["out"][1])
    return result


def sample_time(n):
    return n * PERIOD + SAMPLE_OFFSET


def stimulus(f0):
    periods = REST_PERIODS + 2 * BURST_PERIODS
    samples = [VCM] * periods
    for k in range(BURST_PERIODS):
        samples[REST_PERIODS + k] = VCM + PEAK * math.sin(2.0 * math.pi * f0 * k * PERIOD)
    return samples


def input_source(samples):
    points = [f"0 {samples[0]:.6f}"]
    for n in range(1, len(samples)):
        edge = n * PERIOD + INPUT_STEP
        points.append(f"{edge:.4e} {samples[n - 1]:.6f}")
        points.append(f"{edge + 1.0e-9:.4e} {samples[n]:.6f}")
    return "vin vin 0 pwl(" + " ".join(points) + ")"


def clocks(vdd):
    lines = []
    for phase, delay in ((1, "1.25n"), (2, "51.25n")):
        for suffix, width in (("", "46.25n"), ("e", "45.25n")):
            name = f"p{phase}{suffix}"
            lines.append(f"v{name} {name} 0 pulse(0 {vdd} {delay} 0.625n 0.625n {width} 100n)")
            lines.append(f"v{name}b {name}b 0 pulse({vdd} 0 {delay} 0.625n 0.625n {width} 100n)")
    return lines


def code_pins():
    pins = []
    for bank, width in sorted(BANKS.values()):
        pins += [f"{bank.lower()}t{bit}" for bit in range(width)]
    return pins


def code_sources(codes, vdd):
    lines = []
    for bank, width in sorted(BANKS.values()):
        for bit in range(width):
            on = codes[bank] >> bit & 1
            node = f"{bank.lower()}t{bit}"
            lines.append(f"v{node} {node} 0 dc {vdd if on else 0}")
            lines.append(f"v{node}b {node}b 0 dc {0 if on else vdd}")
    return lines


def charge_nodes():
    nodes = ["vga", "vgb", "ta", "tb"]
    for _, bottom, _ in BRANCHES.values():
        nodes.append(bottom)
    for bottom, (_, width) in BANKS.items():
        nodes += [f"{bottom}_{bit}" for bit in range(width)]
    return sorted(set(nodes))


def write_deck(path, header, netlist, vdd, ibias, codes, samples):
    ports = ["vdd", "0", "vcm", "ibias", "vin", "vout", "vlp", "p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb"]
    ports += code_pins() + [pin + "b" for pin in code_pins()]
    stop = sample_time(len(samples) - 1) + 2.0e-9
    lines = ["behavioural check of the biquad", f".include {header}", f".include {netlist}",
             f"vdd vdd 0 {vdd}", f"vcm vcm 0 {VCM}", f"iref vdd ibias {ibias}"]
    lines += clocks(vdd) + code_sources(codes, vdd) + [input_source(samples)]
    lines += [f"xdut {' '.join(ports)} {TOP}", f"cout vout 0 {LOAD}", f"clp vlp 0 {LOAD}"]
    starts = ["v(vout)", "v(vlp)"] + [f"v(xdut.{node})" for node in charge_nodes()]
    lines.append(".ic " + " ".join(f"{node}={VCM}" for node in starts))
    lines += [f".options {OPTIONS}", ".control", "set num_threads=1", f"tran {STEP} {stop:.4e} 0 {MAX_STEP}"]
    for n in range(len(samples)):
        for name, node in (("x", "vin"), ("y", "vout"), ("v", "vlp")):
            lines.append(f"meas tran {name}_{n} find v({node}) at={sample_time(n):.7e}")
    lines += ["quit", ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")


def refuse_failures(output):
    ignored = re.findall(r"^Warning : (IC|Nodeset) on non-existent node - (\S+), ignored", output, re.M)
    if ignored:
        nodes = ", ".join(f"{kind.lower()} {node}" for kind, node in ignored)
        raise BehaviourError(f"ngspice ignored a setting on a node that does not exist: {nodes}")
    for pattern in ("Timestep too small", r"simulation\(s\) aborted", "^Error"):
        match = re.search(rf"^.*(?:{pattern}).*$", output, re.M | re.I)
        if match:
            raise BehaviourError(f"the transient failed: {match.group(0)}")


def read_samples(output, count):
    samples = {"x": [], "y": [], "v": []}
    for n in range(count):
        for name in samples:
            match = re.search(rf"^{name}_{n}\s+=\s+(\S+)", output, re.M)
            if not match:
                raise BehaviourError(f"ngspice gave no sample {name}_{n}")
            samples[name].append(spice_number(match.group(1), f"sample {name}_{n}"))
    return samples


def simulate(folder, header, netlist, vdd, ibias, codes, samples):
    deck = Path(folder) / "behaviour.sp"
    write_deck(deck, header, netlist, vdd, ibias, codes, samples)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    result = run(["ngspice", "-b", deck.name], cwd=folder, env=environment)
    seconds = time.monotonic() - start
    output = result.stdout + result.stderr
    (Path(folder) / "behaviour.out").write_text(output)
    refuse_failures(output)
    if result.returncode != 0:
        raise BehaviourError(f"ngspice ended with status {result.returncode}")
    return read_samples(output, len(samples)), seconds


def environment():
    values = {}
    for key, name in (("header", "SIGNOFF_HEADER"), ("netlist", "SIGNOFF_NETLIST"), ("folder", "SIGNOFF_DIR"),
                      ("vdd", "SIGNOFF_VDD"), ("ibias", "SIGNOFF_IBIAS")):
        if not os.environ.get(name):
            raise BehaviourError(f"{name} is not set")
        values[key] = os.environ[name]
    for key in ("vdd", "ibias"):
        values[key] = spice_number(values[key], key)
    return values


def main():
    settings = environment()
    mims, parasitics = capacitors(settings["netlist"])
    capacitances = branch_capacitances(mims, parasitics, mim_model(settings["header"]), UNTRIMMED)
    model_ratios = ratios(capacitances)
    model = coefficients(model_ratios)
    f0 = peak_frequency([model["a0"], model["a1"], model["a2"]], [1.0, model["b1"], model["b2"]])
    samples = stimulus(f0)
    simulated, seconds = simulate(settings["folder"], settings["header"], settings["netlist"],
                                  settings["vdd"], settings["ibias"], UNTRIMMED, samples)
    fitted = fit(simulated["x"], simulated["y"], simulated["v"], FIRST)
    parts = compare(model, fitted, model_ratios["K1"])
    lines = [f"{name.lower()} = {value:.6g}" for name, value in sorted(model_ratios.items())]
    for name in ("f0_model_hz", "f0_fit_hz", "a1_model", "a1_fit", "f0_diff_pct", "ratio_diff_pct", "a1_diff_pct", "gap_pct"):
        lines.append(f"{name} = {parts[name]:.6g}")
    lines.append(f"transient_s = {seconds:.1f}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except BehaviourError as problem:
        print(f"behaviour: {problem}", file=sys.stderr)
        sys.exit(1)
