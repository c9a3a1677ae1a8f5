import math
import os
import pathlib
import re
import subprocess

import numpy as np

import revtap_model as model

DECKS = pathlib.Path(__file__).resolve().parent / "decks"
CELLS = DECKS.parent.parent / "cells"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
ANALYSIS_FREQUENCY = 1e6
AC_DRIVE = 0.5

# ngspice carries on after most failures, so its log is searched for them
FAILURES = re.compile(
    r"^\s*error\b|simulation\(s\) aborted|timestep too small|singular matrix|could not find|unknown subckt|unknown model",
    re.IGNORECASE | re.MULTILINE,
)


class BlockRunError(RuntimeError):
    pass


class Environment:
    """The corner and sample that signoff hands to a command bench."""

    def __init__(self, variables=None):
        variables = os.environ if variables is None else variables
        try:
            self.directory = pathlib.Path(variables["SIGNOFF_DIR"])
            self.header = pathlib.Path(variables["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(variables["SIGNOFF_NETLIST"])
            self.temperature = float(variables["SIGNOFF_TEMP"])
            self.corner = variables["SIGNOFF_CORNER"]
            seed = variables.get("SIGNOFF_SEED", "")
            pdk_root = pathlib.Path(variables["PDK_ROOT"])
        except KeyError as missing:
            raise BlockRunError(f"{missing.args[0]} is not set") from None
        self.seed = int(seed) if seed.strip() else None
        self.kit_cells = pdk_root / KIT_CELLS
        for path in (self.directory, self.header, self.netlist, self.kit_cells):
            if not path.exists():
                raise BlockRunError(f"{path} does not exist")


def run_deck(environment, name, replacements=None, outputs=()):
    """Write deck NAME into the run folder with its includes filled in, run it, and check its log."""
    text = (DECKS / f"{name}.sp").read_text()
    text = text.replace(".include HEADER", f".include {environment.header}")
    text = text.replace(".include NETLIST", f".include {environment.netlist}")
    text = text.replace(".include KIT_CELLS", f".include {environment.kit_cells}")
    text = text.replace(".include CELLS/", f".include {CELLS}/")
    for key, value in (replacements or {}).items():
        text = text.replace(key, value)
    folder = environment.directory
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    check_log(log.read_text(), name, status)
    return [folder / output for output in outputs]


def check_log(text, name="deck", status=0):
    if status != 0:
        raise BlockRunError(f"ngspice stopped with status {status} on {name}")
    failure = FAILURES.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:text.find("\n", failure.end())]
        raise BlockRunError(f"{name}: {line.strip()}")


def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BlockRunError(f"{path.name} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BlockRunError(f"{path.name} holds no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BlockRunError(f"{path.name} line {number} has {len(fields)} fields for {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BlockRunError(f"{path.name} line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BlockRunError(f"{path.name} holds a value that is not finite")
    table = dict(zip(names, data.T))
    missing = [column for column in columns if column not in table]
    if missing:
        raise BlockRunError(f"{path.name} lacks {', '.join(missing)}")
    return table


def read_trials(path):
    """Trip search log: one 'level decision' pair a line, decision 1 when CMP went high."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BlockRunError(f"{path.name} was not written")
    trials = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise BlockRunError(f"{path.name} line {number} is not a level and a decision")
        try:
            level, decision = float(fields[0]), float(fields[1])
        except ValueError:
            raise BlockRunError(f"{path.name} line {number} is not numeric") from None
        if decision not in (0.0, 1.0):
            raise BlockRunError(f"{path.name} line {number} has decision {fields[1]}")
        trials.append((level, decision == 1.0))
    if len(trials) < 3:
        raise BlockRunError(f"{path.name} holds {len(trials)} trials")
    return trials


def trip_point(trials):
    lows = [level for level, high in trials if not high]
    highs = [level for level, high in trials if high]
    if not lows or not highs:
        raise BlockRunError("the trip search never saw both decisions")
    if max(lows) >= min(highs):
        raise BlockRunError("the comparator's decisions are not monotonic in its input")
    return (max(lows) + min(highs)) / 2


def crossing(time, values, level, start=None):
    """First time after start at which values cross level, linearly interpolated."""
    mask = np.ones_like(time, bool) if start is None else time >= start
    t, v = time[mask], values[mask] - level
    sign = np.nonzero(np.sign(v[1:]) != np.sign(v[:-1]))[0]
    if len(sign) == 0:
        raise BlockRunError(f"no crossing of {level:g}")
    i = sign[0]
    return t[i] + (t[i + 1] - t[i]) * v[i] / (v[i] - v[i + 1])


def trapezoid(y, x):
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


# capacitances and taps

def capacitances(environment):
    return parse_capacitances(*run_deck(environment, "arrays", outputs=("taps.data", "charges.data")))


def parse_capacitances(taps_file, charges_file):
    taps = read_table(taps_file, ["vrefp_v", "t3_v", "mid_v", "t1_v", "vrefn_v"])
    groups = ["7", "6", "5", "4", "3", "2", "1", "0", "e", "t2", "t4"]
    charges = read_table(charges_file, ["q_top_p", "q_top_n"] + [f"q_{side}{g}" for side in "pn" for g in groups])

    # the positive top plate is driven at +0.5 V and the negative one at -0.5 V
    scale = 2 * math.pi * ANALYSIS_FREQUENCY * AC_DRIVE
    sides = []
    for side, sign in (("p", 1.0), ("n", -1.0)):
        plates = np.array([sign * charges[f"q_{side}{g}"][0] / scale for g in groups])
        total = -sign * charges[f"q_top_{side}"][0] / scale
        if np.any(plates <= 0) or total <= plates.sum():
            raise BlockRunError("capacitances are not positive, or the top plate holds less than its array")
        sides.append(model.Side(plates[:8], plates[8], plates[9], plates[10], total - plates.sum()))
    levels = {name: float(taps[f"{name}_v"][0]) for name in ("vrefp", "t3", "mid", "t1", "vrefn")}
    if not levels["vrefn"] < levels["t1"] < levels["mid"] < levels["t3"] < levels["vrefp"]:
        raise BlockRunError("the tap levels are out of order")
    return sides, levels


# comparator

def comparator_nodes(netlist_text):
    if re.search(r"^\s*\.subckt\s+revtap_core_comparator\b", netlist_text, re.IGNORECASE | re.MULTILINE):
        return "xcore.xcomparator.di_p", "xcore.xcomparator.di_n"
    return "xcore.xcomparator_di_p", "xcore.xcomparator_di_n"


def first_stage(netlist_text):
    """The comparator's input pair and tail, copied from the netlist with the strobe held on."""
    roles = {"di_p": "DP", "di_n": "DN", "tail": "TAIL", "strobe": "VDDA", "topp": "GP", "topn": "GN", "vssa": "VSSA"}

    def role(node):
        node = node.lower()
        for suffix in ("di_p", "di_n", "tail", "strobe"):
            if node.endswith(suffix):
                return suffix
        return node

    devices = []
    inside = False
    for line in netlist_text.splitlines():
        tokens = line.split("$")[0].split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() in ("revtap_core", "revtap_core_comparator")
            continue
        if keyword.startswith(".ends"):
            inside = False
            continue
        if not inside or not keyword.startswith("x") or len(tokens) < 6 or "fet" not in tokens[5]:
            continue
        terminals = [role(node) for node in tokens[1:5]]
        drain, gate, source, body = terminals
        pair = gate in ("topp", "topn") and {drain, source} <= {"di_p", "di_n", "tail"}
        tail = gate == "strobe" and {drain, source} == {"tail", "vssa"}
        if (pair or tail) and body == "vssa":
            devices.append(" ".join([tokens[0]] + [roles[node] for node in terminals] + tokens[5:]))
    gates = " ".join(devices)
    if " GP " not in gates or " GN " not in gates or " VDDA " not in gates:
        raise BlockRunError("the comparator's input pair or tail was not found in the netlist")
    return ".subckt first_stage DP DN GP GN VDDA VSSA\n" + "\n".join(devices) + "\n.ends first_stage\n"


def comparator(environment, vdd):
    netlist_text = environment.netlist.read_text()
    node_p, node_n = comparator_nodes(netlist_text)
    trials_file, integration_file = run_deck(
        environment, "comparator", {"DI_P": node_p, "DI_N": node_n}, outputs=("trials.txt", "integration.data")
    )
    offset = trip_point(read_trials(trials_file))
    integration, drain = parse_integration(integration_file, node_p, node_n, vdd)

    # ngspice has no periodic noise analysis. The pair's input-referred density is taken with its
    # drains held at their mid-integration level and integrated up to 1/(2 t_int), the noise
    # bandwidth of an integration over t_int. The latch's own noise is left out.
    (environment.directory / "first_stage.spice").write_text(first_stage(netlist_text))
    (noise_file,) = run_deck(environment, "comparator_noise", {"DRAIN_LEVEL": f"{drain:.6f}"}, outputs=("noise.data",))
    noise = parse_noise(noise_file, integration)
    return {"offset": offset, "integration": integration, "noise": noise}


def parse_integration(path, node_p, node_n, vdd):
    """Time from the clock's falling edge to the first-stage outputs at half the supply, and their mid level."""
    data = read_table(path, ["time", "v(clk)", node_p, node_n])
    time = data["time"]
    common = (data[node_p] + data[node_n]) / 2
    strobe = crossing(time, data["v(clk)"], vdd / 2)
    integration = crossing(time, common, vdd / 2, start=strobe) - strobe
    return integration, float(np.interp(strobe + integration / 2, time, common))


def parse_noise(path, integration):
    """Input-referred rms noise from 10 Hz to 1/(2 t_int)."""
    spectrum = read_table(path, ["frequency", "inoise_spectrum"])
    frequency, density = spectrum["frequency"], spectrum["inoise_spectrum"]
    bandwidth = 1 / (2 * integration)
    if frequency[0] > 10 or frequency[-1] < bandwidth or np.any(density <= 0):
        raise BlockRunError("the noise sweep does not span 10 Hz to the integration bandwidth")
    band = frequency < bandwidth
    edge = np.exp(np.interp(np.log(bandwidth), np.log(frequency), np.log(density)))
    noise = math.sqrt(trapezoid(np.append(density[band], edge) ** 2, np.append(frequency[band], bandwidth)))
    if not (math.isfinite(noise) and noise > 0):
        raise BlockRunError("the comparator noise is not finite and positive")
    return noise


# sampler

def sampler(environment):
    return parse_sampler(*run_deck(environment, "sampler", outputs=("ron.data", "injection.data")))


def parse_sampler(ron_file, injection_file):
    sweep = read_table(ron_file, ["v-sweep", "drop_p", "current_p", "drop_n", "current_n"])
    levels = sweep["v-sweep"]
    if levels[0] > 0.35 + 1e-9 or levels[-1] < 1.35 - 1e-9 or np.any(np.diff(levels) <= 0):
        raise BlockRunError("the on-resistance sweep does not cover 0.35 to 1.35 V")
    if np.any(sweep["current_p"] <= 0) or np.any(sweep["current_n"] <= 0):
        raise BlockRunError("the sampler passes no current somewhere in the sweep")
    ron_positive = sweep["drop_p"] / sweep["current_p"]
    ron_negative = sweep["drop_n"] / sweep["current_n"]

    # injection: error change across each opening, at inputs of +1, 0 and -1 V
    data = read_table(injection_file, ["time", "error_p", "error_n"])
    time, error = data["time"], data["error_p"] - data["error_n"]
    if time[-1] < 7.2e-6:
        raise BlockRunError("the injection transient ended early")
    steps = []
    for opening in (7.0e-6, 4.5e-6, 2.0e-6):
        before = np.interp(opening - 1e-9, time, error)
        after = np.interp(opening + 200e-9, time, error)
        steps.append(float(after - before))
    return {"levels": levels, "ron_positive": ron_positive, "ron_negative": ron_negative, "injection": tuple(steps)}


def injection_parts(injection):
    """Gain part and largest residue of a straight line through the three injection errors."""
    low, middle, high = injection
    mean = (low + middle + high) / 3
    slope = (high - low) / 2
    residue = max(abs(high - mean - slope), abs(middle - mean), abs(low - mean + slope))
    return 2 * slope, residue


# settling

def settling_time_constant(time, values, start, end):
    """Dead time and time constant of a step, from the points 10% and 1% of it short of its end."""
    mask = (time >= start) & (time <= end)
    t, v = time[mask], values[mask]
    initial, final = v[0], np.interp(end, t, v)
    if abs(initial - final) < 1e-3:
        raise BlockRunError("a plate did not move")
    remaining = np.abs((v - final) / (initial - final))

    def last_above(level):
        above = np.nonzero(remaining > level)[0]
        if len(above) == 0 or above[-1] + 1 >= len(t):
            raise BlockRunError("a plate did not settle within its window")
        i = above[-1]
        return t[i] + (t[i + 1] - t[i]) * (remaining[i] - level) / (remaining[i] - remaining[i + 1])

    tenth, hundredth = last_above(0.1), last_above(0.01)
    tau = (hundredth - tenth) / math.log(10)
    delay = tenth - start - tau * math.log(10)
    return max(delay, 0.0), tau


def settling(environment):
    (settling_file,) = run_deck(environment, "settling", outputs=("settling.data",))
    return parse_settling(settling_file)


def parse_settling(path):
    columns = ["time", "topp", "topn", "mid", "btp4", "btn4", "bep", "ben"]
    columns += [f"b{side}{bit}" for side in "pn" for bit in range(7, -1, -1)]
    data = read_table(path, columns)
    time = data["time"]
    if time[-1] < 1.02e-6:
        raise BlockRunError("the settling transient ended early")

    def at(values, instant):
        return float(np.interp(instant, time, values))

    # DAC plates: every bit moves at 150 ns (plus the buffer's delay)
    delay = np.zeros((2, 8))
    tau = np.zeros((2, 8))
    for s, side in enumerate("pn"):
        for g, bit in enumerate(range(7, -1, -1)):
            delay[s, g], tau[s, g] = settling_time_constant(time, data[f"b{side}{bit}"], 149e-9, 399e-9)

    # Bank, differential: bit 4 moves at 400 ns. The bank plate is taken as first order behind the
    # top plate, tau*y + integral(y) = k*tau*x, which gives k*tau from the whole step and tau at
    # the time the top plate is halfway.
    mask = (time >= 399e-9) & (time <= 640e-9)
    t = time[mask]
    x = (data["topp"] - data["topn"])[mask]
    y = (data["btp4"] - data["btn4"])[mask]
    x, y = x - x[0], y - y[0]
    if abs(x[-1]) < 5e-3:
        raise BlockRunError("the top plates did not step for the bank measurement")
    coupled = trapezoid(y, t) / x[-1]
    half = np.nonzero(np.abs(x) >= abs(x[-1]) / 2)[0][0]
    bank_tau = (coupled * x[half] - trapezoid(y[:half + 1], t[:half + 1])) / y[half]
    if not (bank_tau > 0 and coupled > 0):
        raise BlockRunError("the bank's differential time constant is not positive")

    # Bank, common mode: a kick through the fixture capacitors at 650 ns, its tail 60 and 160 ns later
    common = (data["btp4"] + data["btn4"]) / 2
    before = at(common, 649e-9)
    early = at(common, 710e-9) - before
    late = at(common, 810e-9) - before
    if not (early > late > 0):
        raise BlockRunError("the bank's common-mode kick did not decay")
    bank_common_tau = 100e-9 / math.log(early / late)

    # Extension unit: both units go to MID at 900 ns and are judged at the strobe 124 ns later.
    # The error then is set by MID recovering through the string, not by the tap switch, so the
    # time constant kept is the single exponential that leaves the measured error at the strobe.
    # Errors below 1 uV, the transient's own accuracy, count as 1 uV.
    quiet = at(data["mid"], 899e-9)
    extension_taus = []
    for plate in ("bep", "ben"):
        step = at(data[plate], 899e-9) - quiet
        error = max(abs(at(data[plate], 1024e-9) - quiet), 1e-6)
        extension_taus.append(124e-9 / math.log(abs(step) / error))
    extension_tau = max(extension_taus)

    return {
        "group_delay": delay,
        "group_tau": tau,
        "bank_tau": float(bank_tau),
        "bank_coupling": float(coupled / bank_tau),
        "extension_tau": extension_tau,
        "bank_common_tau": bank_common_tau,
    }


def bank_step(environment):
    """Differential top-plate step of the test bank on the transistors, in volts."""
    (step_file,) = run_deck(environment, "bank_step", outputs=("bank_step.data",))
    return parse_bank_step(step_file)


def parse_bank_step(path):
    data = read_table(path, ["time", "topp", "topn"])
    time = data["time"]
    if time[-1] < 299e-9:
        raise BlockRunError("the bank step transient ended early")
    difference = data["topp"] - data["topn"]
    return float(np.interp(275e-9, time, difference) - np.interp(149e-9, time, difference))


# PGA

PGA_CODES = (0, 1, 2)
PGA_NOISE_BAND = (10.0, 100e6)


def pga(environment, full_scale):
    """The PGA at every gain from its transfer, step and noise runs."""
    for kind in ("transfer", "step", "noise"):
        run_deck(environment, f"pga_{kind}", outputs=[f"pga_{kind}_{code}.data" for code in PGA_CODES])
    folder = environment.directory
    stages = {}
    for code in PGA_CODES:
        inputs, outputs = parse_pga_transfer(folder / f"pga_transfer_{code}.data", 1.0 / 2 ** code)
        gain, offset = pga_gain_offset(inputs, outputs, full_scale)
        stages[code] = model.Pga(
            inputs=inputs,
            outputs=outputs,
            gain=gain,
            offset=offset,
            tau=parse_pga_step(folder / f"pga_step_{code}.data"),
            noise=parse_pga_noise(folder / f"pga_noise_{code}.data"),
        )
    return stages


def parse_pga_transfer(path, span):
    """Differential input at the pins and output of a DC sweep that covers +-span at the pins."""
    sweep = read_table(path, ["input", "output"])
    inputs, outputs = sweep["input"], sweep["output"]
    if np.any(np.diff(inputs) <= 0):
        raise BlockRunError(f"{pathlib.Path(path).name}: the input at the pins does not rise through the sweep")
    if inputs[0] > -span or inputs[-1] < span:
        raise BlockRunError(f"{pathlib.Path(path).name}: the sweep does not cover +-{span:g} V at the pins")
    return inputs, outputs


def pga_gain_offset(inputs, outputs, full_scale):
    """Slope and intercept of the least-squares line through the points whose output lies within full scale."""
    inside = np.abs(outputs) <= full_scale
    if np.count_nonzero(inside) < 10:
        raise BlockRunError("fewer than ten points of the PGA's transfer lie within full scale")
    gain, offset = np.polyfit(inputs[inside], outputs[inside], 1)
    if gain <= 0:
        raise BlockRunError(f"the PGA's gain is {gain:.4g}, so its output is inverted")
    return float(gain), float(offset)


def parse_pga_step(path, start=1e-6, end=6e-6):
    """Closed-loop time constant from the tail of a small step at start."""
    data = read_table(path, ["time", "output"])
    if data["time"][-1] < end - 1e-9:
        raise BlockRunError(f"{pathlib.Path(path).name}: the step transient ended early")
    _, tau = settling_time_constant(data["time"], data["output"], start, end)
    return tau


def parse_pga_noise(path, band=PGA_NOISE_BAND):
    """Output noise, rms differential, integrated over the band."""
    spectrum = read_table(path, ["frequency", "onoise_spectrum"])
    frequency, density = spectrum["frequency"], spectrum["onoise_spectrum"]
    low, high = band
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6) or np.any(density <= 0):
        raise BlockRunError(f"{pathlib.Path(path).name}: the noise sweep does not span {low:g} to {high:g} Hz")
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    noise = math.sqrt(trapezoid(density[inside] ** 2, frequency[inside]))
    if not (math.isfinite(noise) and noise > 0):
        raise BlockRunError("the PGA's noise is not finite and positive")
    return noise


def parameters(environment, vdd):
    """Every block run of the model at this corner and sample, and the converter they describe."""
    sides, levels = capacitances(environment)
    compare = comparator(environment, vdd)
    switch = sampler(environment)
    settle = settling(environment)
    p = model.Parameters(
        positive=sides[0],
        negative=sides[1],
        vrefp=levels["vrefp"],
        vrefn=levels["vrefn"],
        t1=levels["t1"],
        mid=levels["mid"],
        t3=levels["t3"],
        offset=compare["offset"],
        comparator_noise=compare["noise"],
        temperature=environment.temperature,
        thermal_noise=True,
        ron_levels=switch["levels"],
        ron_positive=switch["ron_positive"],
        ron_negative=switch["ron_negative"],
        injection=switch["injection"],
        group_delay=settle["group_delay"],
        group_tau=settle["group_tau"],
        extension_tau=settle["extension_tau"],
        bank_tau=settle["bank_tau"],
        bank_coupling=settle["bank_coupling"],
    )
    return p, {"comparator": compare, "sampler": switch, "settling": settle}
