#!/usr/bin/env python3
"""pavcsa model bench"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
ELECTRON = 1.602176634e-19

# Files whose subcircuits signoff supplies in $SIGNOFF_NETLIST
CELL_FILES = {"inv.spice", "reference.spice", "core.spice", "shaper1.spice", "shaper2.spice", "disc.spice"}
# Drawn blocks among them, whose netlists signoff may give from an extraction
BLOCKS = {pathlib.Path(name).stem for name in CELL_FILES} - {"inv"}

# Pulses and range changes of the core testbench. Each change is made once 5 us
# after a pulse and once 2.5 us after one, with the pulse's start and range.
PULSES = {"high": (2e-6, 165e-15), "low": (12e-6, 40e-15)}
CHANGES = {"down": ((7e-6, 2e-6), (22.5e-6, 20e-6), "low"), "up": ((17e-6, 12e-6), (30e-6, 27.5e-6), "high")}
PULSE_CENTRE = 2.5e-9
FAST_WINDOW = 150e-9
TAIL_FROM, TAIL_TO = 0.3e-6, 1.5e-6


class BenchError(Exception):
    pass


def log(text):
    print(f"model: {text}", flush=True)


# ---- waveform and spectrum reading

def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, by name. A complex vector fills two columns of one name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path.name} holds no data")
    header = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchError(f"{path.name} has a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise BenchError(f"{path.name} has rows that do not match its {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds a value that is not finite")
    columns = {}
    for name in names:
        where = [index for index, word in enumerate(header) if word == name]
        if len(where) == 1:
            columns[name] = data[:, where[0]]
        elif len(where) == 2:
            columns[name] = data[:, where[0]] + 1j*data[:, where[1]]
        else:
            raise BenchError(f"{path.name} has no column {name}")
    return columns


# ---- core: charge into shaper1

def window(time, start, stop):
    return (time >= start) & (time <= stop)


def baseline(time, wave, start, what):
    """Mean of wave over the 0.5 us that end 10 ns before start."""
    before = window(time, start - 0.5e-6, start - 10e-9)
    if before.sum() < 10:
        raise BenchError(f"no baseline before {what} at {start*1e6:g} us")
    return wave[before].mean()


def tail_fit(time, current, start, stop):
    """Amplitude at start and time constant of the exponential that best fits
    current between start and stop. The time constant is searched on a grid and
    the amplitude solved for at each, so a tail of either sign, or none, is read
    without a logarithm."""
    inside = window(time, start, stop)
    if inside.sum() < 10:
        raise BenchError("the tail window holds fewer than 10 samples")
    t = time[inside] - start
    y = current[inside]
    best = None
    for tau in np.geomspace(0.1e-6, 30e-6, 400):
        shape = np.exp(-t/tau)
        amplitude = np.dot(shape, y)/np.dot(shape, shape)
        error = np.sum((y - amplitude*shape)**2)
        if best is None or error < best[0]:
            best = (error, amplitude, tau)
    return best[1], best[2]


def charge_response(time, current, start, charge):
    """Charge gain, rise, residue and decay of the current that a charge pulse
    at start drives out of the core. The fast charge is the integral over the
    first 150 ns less the part of the fitted tail inside it. The rise is the
    first moment of that fast charge after the pulse's centre, which a
    first-order lag of time constant tau delays by exactly tau."""
    excess = current - baseline(time, current, start, "the pulse")
    amplitude, decay = tail_fit(time, excess, start + TAIL_FROM, start + TAIL_TO)
    tail = amplitude*np.exp(-(time - start - TAIL_FROM)/decay)
    fast = window(time, start, start + FAST_WINDOW)
    t = time[fast]
    main = excess[fast] - tail[fast]
    fast_charge = np.trapezoid(main, t)
    if abs(fast_charge) < 1e-3*charge:
        raise BenchError(f"the pulse at {start*1e6:g} us drives no charge out of the core")
    rise = np.trapezoid((t - start)*main, t)/fast_charge - PULSE_CENTRE
    tail_charge = amplitude*decay*math.exp(TAIL_FROM/decay)
    return {"gain": abs(fast_charge)/charge, "sign": math.copysign(1, fast_charge),
            "rise": rise, "residue": tail_charge/fast_charge, "decay": decay}


def change_charge(time, current, start):
    """Charge driven out of the core in the first 150 ns after a range change,
    against the current before it."""
    fast = window(time, start, start + FAST_WINDOW)
    return np.trapezoid(current[fast] - baseline(time, current, start, "the range change"), time[fast])


def csa_step(time, voltage, start, charge):
    """Step per charge and decay of the CSA output after a charge pulse at
    start, from the exponential fitted between 0.3 and 1.5 us, carried back to
    the pulse's centre. A falling output gives a positive step."""
    rest = baseline(time, voltage, start, "the CSA pulse")
    amplitude, decay = tail_fit(time, voltage - rest, start + TAIL_FROM, start + TAIL_TO)
    step = -amplitude*math.exp((TAIL_FROM - PULSE_CENTRE)/decay)
    if step <= 0:
        raise BenchError(f"the CSA output does not fall after the pulse at {start*1e6:g} us")
    return step/charge, decay


def remaining(time, voltage, change, pulse):
    """What is left of a pulse's CSA step just before a range change, in the
    direction of a positive charge's step (falling)."""
    rest = baseline(time, voltage, pulse, "the CSA pulse")
    last = window(time, change - 20e-9, change - 1e-9)
    if last.sum() < 2:
        raise BenchError(f"no CSA level before the range change at {change*1e6:g} us")
    return rest - voltage[last].mean()


def switch_law(rest, after):
    """Charge of a range change as q0 + slope*v, from (v, q) at two remaining
    CSA steps v."""
    (v_rest, q_rest), (v_after, q_after) = rest, after
    if abs(v_after - v_rest) < 1e-3:
        raise BenchError("the two range changes see the same CSA level")
    slope = (q_after - q_rest)/(v_after - v_rest)
    return q_rest - slope*v_rest, slope


# ---- shaper1: transimpedance with a lag

def first_order_lag(frequency, response):
    """Fit -R/((1 + s tau)(1 + s lag)) to an .ac transimpedance from its first
    point down to a tenth of it, on 1/response weighted by its magnitude.
    Returns R, tau and lag, with tau the larger time constant."""
    magnitude = np.abs(response)
    inside = magnitude >= magnitude[0]/10
    if inside.sum() < 10 or inside.all():
        raise BenchError("the shaper1 response does not fall to a tenth within the sweep")
    omega = 2*np.pi*frequency
    top = omega[inside][-1]
    x = omega[inside]/top
    inverse = -1/response[inside]
    weight = magnitude[inside]
    even = np.vstack([np.ones_like(x), -x**2]).T
    c0, c2 = np.linalg.lstsq(even*weight[:, None], inverse.real*weight, rcond=None)[0]
    c1 = np.linalg.lstsq((x*weight)[:, None], inverse.imag*weight, rcond=None)[0][0]
    if c0 <= 0:
        raise BenchError("the shaper1 response is not inverting")
    total = c1/c0/top
    product = c2/c0/top**2
    spread = total**2 - 4*product
    if total <= 0 or product < 0 or spread < 0:
        raise BenchError("the shaper1 response has no pair of real poles")
    tau = (total + math.sqrt(spread))/2
    lag = (total - math.sqrt(spread))/2
    return 1/c0, tau, lag


# ---- noise

def output_density(front, shaper2_gain, shaper2_own):
    """Output noise density in V/sqrt(Hz): the density at the shaper2 input
    through its gain, plus shaper2's own noise at its output."""
    return np.sqrt(np.abs(shaper2_gain)**2*front**2 + shaper2_own**2)


def output_variance(frequency, front, shaper2_gain, shaper2_own):
    """Output noise power in V^2 over the sweep."""
    return np.trapezoid(output_density(front, shaper2_gain, shaper2_own)**2, frequency)


def quadratic(points):
    """Coefficients a, b, c of a + b x + c x^2 through three (x, y) points."""
    if len(points) != 3 or len({x for x, _ in points}) != 3:
        raise BenchError("the noise fit needs three distinct detector capacitances")
    x = np.array([p[0] for p in points])
    y = np.array([p[1] for p in points])
    return np.linalg.solve(np.vstack([np.ones(3), x, x**2]).T, y)


# ---- discriminator

def disc_parameters(found):
    """Trip point at code 40, step per code, hysteresis and delay of the
    discriminator from its block run's rising trip points at codes 40 and 140,
    its falling trip point at code 140 and its delay, in mV and ns."""
    trip40, trip140, fall140, delay = need(
        found, ["disc_trip40_mv", "disc_trip140_mv", "disc_fall140_mv", "disc_delay_ns"],
        "the discriminator testbench")
    step = (trip140 - trip40)/100
    hysteresis = trip140 - fall140
    if not all(math.isfinite(value) for value in (trip40, trip140, fall140, delay)):
        raise BenchError("the discriminator testbench printed a figure that is not a number")
    if step <= 0:
        raise BenchError("the discriminator's trip point does not rise with its code")
    if hysteresis < 0:
        raise BenchError("the discriminator falls back above the point where it rises")
    if delay <= 0:
        raise BenchError("the discriminator's hit comes before its input crosses the threshold")
    return {"DISC_TRIP40_MV": trip40, "DISC_LSB_MV": step, "DISC_HYST_MV": hysteresis, "DISC_DELAY_NS": delay}


# ---- ngspice and Icarus runs

def figures(text):
    """Every 'name = number' line of a run, the first of each name kept."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) not in found:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def error_lines(text):
    """Lines of a run that report an error, from ngspice or a testbench."""
    return [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]


def need(found, names, what):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{what} printed no {', '.join(missing)}")
    return [found[name] for name in names]


def prepare_deck(source, header, netlist, code=None):
    """A testbench with signoff's models and cells in place of its own. Its
    includes of the listed cells and its .lib line are dropped, the others
    are made absolute, and the trim code is written in."""
    lines = source.read_text().splitlines()
    body = []
    code_lines = 0
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)", line)
        if match:
            name = pathlib.Path(match.group(1))
            if name.name in CELL_FILES:
                continue
            line = f".include {(source.parent/name).resolve()}"
        elif line.startswith(".lib"):
            continue
        elif line.startswith(".csparam code=") and code is not None:
            line = f".csparam code={code}"
            code_lines += 1
        body.append(line)
    if code is not None and code_lines != 1:
        raise BenchError(f"{source.name} has no single .csparam code line")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def run_ngspice(folder, name, text):
    deck = folder/f"{name}.sp"
    deck.write_text(text)
    log(f"ngspice {name}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    output = done.stdout + done.stderr
    (folder/f"{name}.log").write_text(output)
    errors = error_lines(output)
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice {name} failed: {(errors or ['exit ' + str(done.returncode)])[0]}")
    return output


def run_icarus(folder, testbench):
    build = folder/f"{testbench.stem}.vvp"
    log(f"iverilog {testbench.name}")
    sources = [str(ROOT/"model"/"pavcsa.sv"), str(testbench)]
    done = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-I", str(ROOT/"model"), "-o", str(build)]
                          + sources, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(build)], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder/f"{testbench.stem}.log").write_text(output)
    if done.returncode != 0 or error_lines(output) or "FATAL" in output:
        raise BenchError(f"vvp {testbench.name} failed:\n{output[-800:]}")
    return output


# ---- parameters

def block_parameters(folder, header, netlist, code):
    """Run the core and shaper testbenches at the trim code and read the
    model's parameters from them."""
    core_text = run_ngspice(folder, "model_core", prepare_deck(ROOT/"benches"/"model_core.sp", header, netlist, code))
    shapers_text = run_ngspice(folder, "model_shapers",
                               prepare_deck(ROOT/"benches"/"model_shapers.sp", header, netlist, code))
    disc_text = run_ngspice(folder, "model_disc", prepare_deck(ROOT/"benches"/"model_disc.sp", header, netlist))
    core = figures(core_text)
    shapers = figures(shapers_text)
    disc = disc_parameters(figures(disc_text))
    rest = dict(zip(("high", "low"), need(core, ["rest_s1_diff_r1", "rest_s1_diff_r0"], "the core testbench")))
    gain2, fn, zeta, lag2, misfit, offset_mv, cm, swing = need(
        shapers, ["s2_gain", "s2_fn_mhz", "s2_zeta", "s2_lag_ns", "s2_misfit_pct", "s2_offset_mv", "cm_v",
                  "swing_max_v"], "the shaper testbench")

    # core from its transient
    wave = read_columns(folder/"core_tran.txt", ["time", "i(vpz)", "v(csa)"])
    time, current, csa = wave["time"], wave["i(vpz)"], wave["v(csa)"]
    core = {name: charge_response(time, current, start, charge) for name, (start, charge) in PULSES.items()}
    steps = {name: csa_step(time, csa, start, charge) for name, (start, charge) in PULSES.items()}
    signal = core["high"]["sign"]
    if core["low"]["sign"] != signal:
        raise BenchError("the two ranges drive the core's charge in opposite directions")

    # each range change as a detector charge that grows with the CSA step left
    switch = {}
    for name, (quiet, late, new_range) in CHANGES.items():
        points = []
        for change, pulse in (quiet, late):
            charge = change_charge(time, current, change)
            points.append((remaining(time, csa, change, pulse)*1e3,
                           charge/(signal*core[new_range]["gain"])*1e15))
        switch[name] = switch_law(*points)

    # shaper1 from the .ac transimpedance
    ac = read_columns(folder/"shapers_ac.txt", ["frequency", "z1", "bq_h"])
    resistance, tau1, lag1 = first_order_lag(ac["frequency"].real, ac["z1"])

    # output noise per range and detector
    own = read_columns(folder/"shaper2_noise.txt", ["frequency", "onoise_spectrum"])
    noise = {}
    for name, flag in (("high", 1), ("low", 0)):
        points = []
        for detector in (2, 10, 20):
            front = read_columns(folder/f"noise_r{flag}_{detector}p.txt", ["frequency", "onoise_spectrum"])
            grids = (front["frequency"], own["frequency"], ac["frequency"].real)
            if any(len(grid) != len(grids[0]) or not np.allclose(grid, grids[0], rtol=1e-6) for grid in grids):
                raise BenchError("the noise and .ac sweeps are not on one frequency grid")
            variance = output_variance(grids[0], front["onoise_spectrum"], ac["bq_h"], own["onoise_spectrum"])
            points.append((detector, variance*1e6))
        noise[name] = quadratic(points)

    return {
        "TRIM_CODE": int(code),
        "CORE_GAIN_HIGH": core["high"]["gain"], "CORE_GAIN_LOW": core["low"]["gain"],
        "CORE_RISE_HIGH_NS": core["high"]["rise"]*1e9, "CORE_RISE_LOW_NS": core["low"]["rise"]*1e9,
        "CORE_DECAY_HIGH_NS": core["high"]["decay"]*1e9, "CORE_DECAY_LOW_NS": core["low"]["decay"]*1e9,
        "CORE_RESIDUE_HIGH": core["high"]["residue"], "CORE_RESIDUE_LOW": core["low"]["residue"],
        "CSA_GAIN_HIGH_MV_FC": steps["high"][0]*1e-12, "CSA_GAIN_LOW_MV_FC": steps["low"][0]*1e-12,
        "CSA_DECAY_HIGH_NS": steps["high"][1]*1e9, "CSA_DECAY_LOW_NS": steps["low"][1]*1e9,
        "SWITCH_DOWN_FC": switch["down"][0], "SWITCH_UP_FC": switch["up"][0],
        "SWITCH_DOWN_FC_MV": switch["down"][1], "SWITCH_UP_FC_MV": switch["up"][1],
        "S1_GAIN_MV_FC": resistance/tau1*1e-12, "S1_DECAY_NS": tau1*1e9, "S1_LAG_NS": lag1*1e9,
        "S2_GAIN": gain2, "S2_FN_MHZ": fn, "S2_ZETA": zeta, "S2_LAG_NS": lag2,
        "BASE_HIGH_MV": 1000*gain2*rest["high"] + offset_mv, "BASE_LOW_MV": 1000*gain2*rest["low"] + offset_mv,
        "CM_V": cm, "SWING_V": swing,
        "NOISE_A_HIGH": noise["high"][0], "NOISE_B_HIGH": noise["high"][1], "NOISE_C_HIGH": noise["high"][2],
        "NOISE_A_LOW": noise["low"][0], "NOISE_B_LOW": noise["low"][1], "NOISE_C_LOW": noise["low"][2],
        **disc,
    }, misfit


COMMENTS = {
    "TRIM_CODE": "trim code of the block runs",
    "CORE_GAIN_HIGH": "charge into shaper1 over detector charge",
    "CORE_RISE_HIGH_NS": "first-order rise of that charge",
    "CORE_DECAY_HIGH_NS": "feedback decay",
    "CORE_RESIDUE_HIGH": "pole-zero residue, tail charge over main charge",
    "CSA_GAIN_HIGH_MV_FC": "CSA output step per detector charge",
    "CSA_DECAY_HIGH_NS": "and its decay",
    "SWITCH_DOWN_FC": "detector-referred charge of a change to the low range",
    "SWITCH_UP_FC": "and to the high range",
    "SWITCH_DOWN_FC_MV": "added charge per mV of CSA step left at the change",
    "S1_GAIN_MV_FC": "shaper1 step per charge at its input",
    "S1_LAG_NS": "shaper1 loop lag",
    "S2_GAIN": "shaper2 DC gain, differential",
    "S2_FN_MHZ": "shaper2 pole pair",
    "S2_LAG_NS": "one real pole beside the pair",
    "BASE_HIGH_MV": "differential baseline per range",
    "CM_V": "output common mode",
    "SWING_V": "largest differential output",
    "NOISE_A_HIGH": "output noise, mV^2 = A + B Cdet + C Cdet^2 with Cdet in pF",
    "DISC_TRIP40_MV": "discriminator trip point at code 40, rising",
    "DISC_LSB_MV": "trip point step per code",
    "DISC_HYST_MV": "rising less falling trip point, code 140",
    "DISC_DELAY_NS": "threshold crossing to hit, at 8 mV/ns",
}


def parameter_file(values, corner, source):
    lines = [f"// pavcsa model parameters at {corner}",
             f"// Generated by benches/model.py from the block testbenches ({source}). Do not edit.", ""]
    for name, value in values.items():
        kind = "int " if isinstance(value, int) else "real"
        text = f"{value:d}" if isinstance(value, int) else f"{value:.6g}"
        comment = COMMENTS.get(name)
        lines.append(f"localparam {kind} {name} = {text};" + (f"  // {comment}" if comment else ""))
    return "\n".join(lines) + "\n"


def electrons(variance_mv2, gain_mv_fc):
    """ENC in electrons from an output noise power in mV^2 and a gain in mV/fC."""
    return math.sqrt(variance_mv2)/(gain_mv_fc*ELECTRON/1e-15)


# ---- the bench

def main():
    parser = argparse.ArgumentParser(description="Block runs, the model's parameters and its comparison with the channel")
    parser.add_argument("--testbench", default="model/pavcsa_pulse_tb.sv", help="model testbench to run in Icarus")
    arguments = parser.parse_args()

    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the model bench runs under signoff")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    (folder/".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    extracted = re.findall(r"^\* (\w+), extracted by", pathlib.Path(netlist).read_text(), re.M)
    schematic = sorted(BLOCKS - set(extracted))
    if not schematic:
        source = "every block extracted"
    elif extracted:
        source = f"{', '.join(sorted(extracted))} extracted, {', '.join(schematic)} schematic"
    else:
        source = "every block schematic"

    # whole channel on transistors, for its trim code and the comparison
    channel = figures(run_ngspice(folder, "channel", prepare_deck(ROOT/"benches"/"channel.sp", header, netlist)))
    code, gain_high, gain_low, tp_high, tp_low = need(
        channel, ["code", "gain_high", "gain_low", "tp_high", "tp_low"], "the channel testbench")
    log(f"channel at {corner}: code {code:g}, {gain_high:.4g} and {gain_low:.4g} mV/fC")

    # blocks at that code
    values, misfit = block_parameters(folder, header, netlist, int(round(code)))
    text = parameter_file(values, corner, source)
    (folder/"pavcsa_params.svh").write_text(text)
    log(f"shaper2 fit within {misfit:.2g}%")

    # the model in Icarus
    testbench = ROOT/arguments.testbench
    model = figures(run_icarus(folder, testbench))
    if testbench.name == "pavcsa_tb.sv":
        print(f"failures = {need(model, ['failures'], 'the model testbench')[0]:g}")
        return
    model_high, model_low, model_tp_high, model_tp_low, settle_down, settle_up = need(
        model, ["gain_high", "gain_low", "tp_high", "tp_low", "settle_down_pct", "settle_up_pct"],
        "the model's pulse testbench")
    print(f"channel_gain_high = {gain_high:.5g}")
    print(f"channel_gain_low = {gain_low:.5g}")
    print(f"gain_high = {model_high:.5g}")
    print(f"gain_low = {model_low:.5g}")
    print(f"tp_high = {model_tp_high:.4g}")
    print(f"tp_low = {model_tp_low:.4g}")
    print(f"settle_down_pct = {settle_down:.4g}")
    print(f"settle_up_pct = {settle_up:.4g}")
    print(f"error_high_pct = {100*abs(model_high/gain_high - 1):.4g}")
    print(f"error_low_pct = {100*abs(model_low/gain_low - 1):.4g}")
    for name, gain in (("high", model_high), ("low", model_low)):
        a, b, c = (values[f"NOISE_{letter}_{name.upper()}"] for letter in "ABC")
        print(f"enc_{name} = {electrons(a + 10*b + 100*c, gain):.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"Error: {error}", flush=True)
        sys.exit(1)
