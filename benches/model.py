#!/usr/bin/env python3
"""Model bench"""
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mysplin import codes, model  # noqa: E402

CELLS = ("bias", "ota", "gainnet", "refbuf", "thermdac", "finedac", "comparator")
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RTL = ("rtl/mysplin_rnm.sv", "rtl/mysplin_model.sv", "rtl/mysplin_ctrl.sv", "benches/model_bench.sv")

# comparator sweeps: common modes about the tops' range, far trim codes
COMMON_MODES = {"cm_low": 0.7, "cm_mid": 0.9, "cm_high": 1.1}
TRIM_FAR = 16
SWEEP_SPAN = 0.02
SWEEP_STEP = 1e-3

# fine array run: bit b on the high rail for 0.5 us from its start time
BIT_START = {4: 3.5e-6, 3: 4.5e-6, 2: 5.5e-6, 1: 6.5e-6, 0: 7.5e-6}
ALL_HIGH = 8.5e-6
BIT_SWING = 0.1
TERM_SWING = 0.1
NEG_SWING = 0.1

# records on the model
LINEAR_MAP = (16, 32, 48)
RAMP_STEP = 12.5e-3 / 100
RAMP_MARGIN = 10e-3
SINE_MAP = (24, 32, 40)
SINE_COUNT = 2048
SINE_CYCLES = 67
SEED = 1

# Transistor conversions, map 8/28/56: one in segment 0, one 3.1 mV above the
# join at B1 and one in segment 3. Each is one ngspice run of one thread in its
# own folder, and the three start together before the block runs. The code is
# read 0.5 us after VALID, which the fixture raises at 16.5 us, and the run
# lasts 3 us past that.
CONVERT_MAP = (8, 28, 56)
CONVERT_INPUTS = (-0.7031, -0.5969, 0.6969)
CONVERT_STOP = "20u"
ERROR_LINE = re.compile(r"^\s*(Error|Fatal)", re.MULTILINE | re.IGNORECASE)


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


class Runner:
    """Runs decks in the bench's folder and adds up their CPU time"""

    def __init__(self, work, header, netlist):
        self.work = work
        self.header = header
        self.netlist = netlist
        self.cpu = {}

    def deck(self, name, folder=None, **fields):
        text = (ROOT / "benches" / f"{name}.sp").read_text()
        fields = dict(header=self.header, netlist=self.netlist, root=ROOT, **fields)
        for key, value in fields.items():
            text = text.replace("{" + key + "}", str(value))
        path = (folder or self.work) / f"{name}.sp"
        path.write_text(text)
        return path

    def run(self, label, command, log_name):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(command, cwd=self.work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        self.cpu[label] = self.cpu.get(label, 0) + seconds
        (self.work / log_name).write_text(result.stdout)
        if result.returncode != 0:
            raise SystemExit(f"model: {label} exited with {result.returncode}, see {self.work / log_name}")
        return result.stdout

    def spice(self, name, **fields):
        path = self.deck(name, **fields)
        text = self.run(name, ["ngspice", "-b", path.name], f"{name}.log")
        if ERROR_LINE.search(text):
            raise SystemExit(f"model: {name} reports an error, see {self.work / (name + '.log')}")
        log(f"{name} took {self.cpu[name]:.1f} CPU seconds")
        return text


def check_cells(netlist):
    defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.MULTILINE | re.IGNORECASE))
    missing = [cell for cell in CELLS if cell not in defined]
    if missing:
        raise SystemExit(f"model: the netlist lacks {', '.join(missing)}")


# block runs

def driver_run(runner):
    text = runner.spice("model_driver")
    xs, drive = model.read_sweep(runner.work / "driver_dc.txt")
    parameters = model.driver(xs, drive)
    noise = model.read_figures(text, ["onoise_total"])["onoise_total"]
    parameters["drv_noise"] = noise / parameters["drv_gain"]
    log(f"driver gain {parameters['drv_gain']:.5f}, offset {parameters['drv_offset'] * 1e3:+.3f} mV, "
        f"output noise {noise * 1e6:.1f} uV rms")
    return parameters


def reference_run(runner, vrefp, vrefn, vcm):
    text = runner.spice("model_refs")
    names = [f"{kind}{side}_{code}" for kind in ("top", "bus") for side in "lh" for code in (8, 32, 56)]
    values = model.read_figures(text, names)
    parameters = {}
    for side, word in (("l", "low"), ("h", "high")):
        levels = {code: values[f"top{side}_{code}"] for code in (8, 32, 56)}
        buses = {code: values[f"bus{side}_{code}"] for code in (8, 32, 56)}
        gain, offset = model.thermometer(levels, vrefp, vrefn, vcm)
        parameters[f"therm_{word}_gain"] = gain
        parameters[f"therm_{word}_offset"] = offset
        for (level, error), point in zip(model.buffer_offsets(levels, buses), ("low", "mid", "high")):
            if side == "l":
                parameters[f"refbuf_level_{point}"] = level
            parameters[f"refbuf_{side}_offset_{point}"] = error
        log(f"thermometer {word}: gain {gain:.5f}, code 32 off by {offset * 1e3:+.3f} mV; buffer {side.upper()} "
            + ", ".join(f"{parameters[f'refbuf_{side}_offset_{point}'] * 1e3:+.3f} mV"
                        for point in ("low", "mid", "high")))
    return parameters


def fine_lines():
    """PWL sources of the fine bits, and the measures around each bit's step"""
    edge = 1e-9
    bus_on = 2.551e-6
    sources, measures = [], []
    for bit, start in BIT_START.items():
        stop = start + 0.5e-6
        high = [(0, 0), (start, 0), (start + edge, 1), (stop, 1), (stop + edge, 0),
                (ALL_HIGH, 0), (ALL_HIGH + edge, 1)]
        low = [(0, 0), (bus_on - edge, 0), (bus_on, 1), (start - edge, 1), (start, 0), (stop + edge, 0),
               (stop + 2 * edge, 1), (ALL_HIGH - edge, 1), (ALL_HIGH, 0)]
        for name, points in ((f"hi{bit}", high), (f"lo{bit}", low)):
            wave = " ".join(f"{t:.4e} {{vdd*{level}}}" for t, level in points)
            inverse = " ".join(f"{t:.4e} {{vdd*{1 - level}}}" for t, level in points)
            sources.append(f"v{name} {name} 0 pwl({wave})")
            sources.append(f"v{name}b {name}b 0 pwl({inverse})")
        measures.append(f"meas tran bit{bit}_before find topdiff at={start - 50e-9:.4e}")
        measures.append(f"meas tran bit{bit}_after find topdiff at={start + 450e-9:.4e}")
    return "\n".join(sources), "\n".join(measures)


def fine_run(runner):
    bits, measures = fine_lines()
    text = runner.spice("model_fine", bits=bits, measures=measures)
    names = ["topn_before", "topn_after", "term_before", "term_after"]
    names += [f"bit{bit}_{when}" for bit in BIT_START for when in ("before", "after")]
    values = model.read_figures(text, names)
    steps = {bit: values[f"bit{bit}_after"] - values[f"bit{bit}_before"] for bit in BIT_START}
    shares = model.fine_shares(steps, values["term_after"] - values["term_before"],
                               values["topn_before"] - values["topn_after"], BIT_SWING, TERM_SWING, NEG_SWING)
    log("fine shares " + ", ".join(f"{name[11:] or name} {value:.5f}" for name, value in shares.items()))
    return shares


def comparator_sweeps():
    """ngspice lines: one DC sweep of the input a point, written to its own file"""
    points = [(name, cm, 32) for name, cm in COMMON_MODES.items()]
    points += [("trim_low", COMMON_MODES["cm_mid"], 32 - TRIM_FAR), ("trim_high", COMMON_MODES["cm_mid"], 32 + TRIM_FAR)]
    lines = []
    for name, cm, code in points:
        lines += [f"alterparam cm={cm}", f"alterparam trim={code}", "reset",
                  f"dc vid {-SWEEP_SPAN} {SWEEP_SPAN} {SWEEP_STEP}",
                  "let preamp = v(xcmp.pa) - v(xcmp.pb)", f"wrdata cmp_{name}.txt preamp", ""]
    return "\n".join(lines)


def comparator_run(runner):
    text = runner.spice("model_comparator", sweeps=comparator_sweeps())
    sweeps = {}
    for name in list(COMMON_MODES) + ["trim_low", "trim_high"]:
        inputs, preamp = model.read_sweep(runner.work / f"cmp_{name}.txt")
        # the preamp output falls as INP rises, so its negative crosses zero upwards at the trip point
        sweeps[name] = (inputs, -preamp)
    parameters, gain = model.comparator(sweeps, TRIM_FAR)
    for name, cm in COMMON_MODES.items():
        parameters[f"cmp_{name}"] = cm
    noise = model.read_figures(text, ["onoise_total"])["onoise_total"]
    parameters["cmp_noise"] = noise / gain
    log(f"comparator offset {parameters['cmp_offset_low'] * 1e3:+.3f}, {parameters['cmp_offset_mid'] * 1e3:+.3f}, "
        f"{parameters['cmp_offset_high'] * 1e3:+.3f} mV at its input for CM 0.7, 0.9, 1.1 V; trim step "
        f"{parameters['cmp_trim_step'] * 1e3:+.4f} mV; preamp gain {gain:.2f}, noise {parameters['cmp_noise'] * 1e6:.1f} uV rms")
    return parameters


# model runs

def model_run(runner, vvp, label, inputs, breakpoints, vcm, parameters_path):
    path = runner.work / f"{label}_inputs.txt"
    np.savetxt(path, inputs, fmt="%.9f")
    map_value = breakpoints[0] * 4096 + breakpoints[1] * 64 + breakpoints[2]
    text = runner.run("icarus", ["vvp", "-n", str(vvp), f"+inputs={path.name}", f"+model_params={parameters_path.name}",
                                 f"+model_seed={SEED}", f"+map={map_value}", f"+vcm={vcm}"], f"{label}.log")
    if "FATAL" in text or "ERROR" in text:
        raise SystemExit(f"model: the {label} run failed, see {runner.work / (label + '.log')}")
    results = model.read_codes(text)
    if len(results) != len(inputs):
        raise SystemExit(f"model: {len(results)} codes for {len(inputs)} inputs in the {label} run")
    return results


# transistor conversions

def mysplin_text():
    return (ROOT / "spice" / "mysplin.sp").read_text().replace("$ROOT", str(ROOT))


def start_conversions(runner, header):
    """One ngspice run for each input, each in its own folder, all started at once"""
    standard = ""
    if "sky130_fd_sc_hd" not in Path(header).read_text():
        standard = f".include {Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / STANDARD_CELLS}"
    maps = " ".join(f"map{index + 1}={value} map{index + 1}b={value}" for index, value in enumerate(CONVERT_MAP))
    started = []
    for number, x in enumerate(CONVERT_INPUTS, start=1):
        folder = runner.work / f"convert_{number}"
        folder.mkdir(exist_ok=True)
        inputs = " ".join(f"x{index}={x}" for index in range(1, 9))
        path = runner.deck("model_convert", folder=folder, standard=standard, inputs=inputs, maps=maps,
                           mysplin=mysplin_text(), stop=CONVERT_STOP)
        with open(folder / "model_convert.log", "w") as output:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        started.append((folder, process))
    return started


def stop_conversions(started):
    for _, process in started:
        if process.poll() is None:
            process.kill()


def finish_conversions(runner, started):
    """Waits for every conversion run, adds its CPU time and reads its code"""
    results = []
    for folder, process in started:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        runner.cpu["model_convert"] = runner.cpu.get("model_convert", 0) + usage.ru_utime + usage.ru_stime
        text = (folder / "model_convert.log").read_text()
        if process.returncode != 0 or ERROR_LINE.search(text):
            raise SystemExit(f"model: the conversion in {folder} failed, see {folder / 'model_convert.log'}")
        results += codes.conversions(codes.read_wave(folder / "converter_wave.txt"), float(os.environ["SIGNOFF_VDD"]))
    log(f"model_convert took {runner.cpu['model_convert']:.1f} CPU seconds in {len(started)} runs side by side")
    return model.pair_conversions(results, CONVERT_INPUTS, CONVERT_MAP)


def main():
    env = os.environ
    work = Path(env["SIGNOFF_DIR"])
    header, netlist = Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"])
    vrefp, vrefn, vcm = (float(env[f"SIGNOFF_{name}"]) for name in ("VREFP", "VREFN", "VCM"))
    corner = env.get("SIGNOFF_CORNER", "?")
    log(f"corner {corner}")
    work.mkdir(parents=True, exist_ok=True)
    check_cells(netlist)
    runner = Runner(work, header, netlist)
    start = time.time()
    conversions = start_conversions(runner, header)
    try:
        measure(runner, corner, vrefp, vrefn, vcm, conversions)
    finally:
        stop_conversions(conversions)
    total = sum(runner.cpu.values())
    log("CPU seconds " + ", ".join(f"{label} {seconds:.1f}" for label, seconds in runner.cpu.items())
        + f", {time.time() - start:.0f} s wall")
    print(f"cpu_s = {total:.1f}")


def measure(runner, corner, vrefp, vrefn, vcm, conversions):
    """Block runs, the model's records in Icarus, and the transistor codes"""
    work = runner.work

    # block runs
    parameters = {"vrefp": vrefp, "vrefn": vrefn, "vcm": vcm}
    parameters.update(driver_run(runner))
    parameters.update(reference_run(runner, vrefp, vrefn, vcm))
    parameters.update(fine_run(runner))
    parameters.update(comparator_run(runner))
    parameters_path = work / "model_params.txt"
    model.write_parameters(parameters_path, parameters, f"block runs at {corner}")

    # noise estimates at x
    gain = parameters["drv_gain"] * (parameters["fine_share_4"] + parameters["neg_share"]) / 2
    comparator_x = parameters["cmp_noise"] / gain
    print(f"noise_driver_x_mv = {parameters['drv_noise'] * 1e3:.4f}")
    print(f"noise_comparator_x_mv = {comparator_x * 1e3:.4f}")
    print(f"noise_x_mv = {np.hypot(parameters['drv_noise'], comparator_x) * 1e3:.4f}")
    log(f"noise at x, an estimate from .noise: driver {parameters['drv_noise'] * 1e3:.3f} mV rms, "
        f"comparator {comparator_x * 1e3:.3f} mV rms")

    # model in Icarus
    vvp = work / "model.vvp"
    runner.run("icarus", ["iverilog", "-g2012", "-o", str(vvp)] + [str(ROOT / name) for name in RTL], "iverilog.log")
    low, high = codes.threshold(0) - RAMP_MARGIN, codes.threshold(64) + RAMP_MARGIN
    ramp = model.ramp(low, high, RAMP_STEP)
    dnl, inl, hits = model.histogram(model_run(runner, vvp, "ramp", ramp, LINEAR_MAP, vcm, parameters_path),
                                     low, RAMP_STEP, LINEAR_MAP)
    log(f"ramp of {len(ramp)} conversions, {hits[1:127].min()} to {hits[1:127].max()} hits a code; "
        f"worst DNL at code {int(np.argmax(abs(dnl))) + 1}, worst INL at code {int(np.argmax(abs(inl))) + 1}")
    print(f"dnl_lsb = {dnl.min():.4f}")
    print(f"dnl_lsb = {dnl.max():.4f}")
    print(f"inl_lsb = {inl.min():.4f}")
    print(f"inl_lsb = {inl.max():.4f}")

    edges = (codes.threshold(SINE_MAP[0]), codes.threshold(SINE_MAP[1]))
    lsb = (edges[1] - edges[0]) / 32
    sine = model.sine(sum(edges) / 2, (edges[1] - edges[0]) / 2 - lsb / 4, SINE_COUNT, SINE_CYCLES)
    sndr = model.sndr_db(model_run(runner, vvp, "sine", sine, SINE_MAP, vcm, parameters_path), SINE_MAP, SINE_CYCLES)
    print(f"sndr_db = {sndr:.3f}")

    model_codes = model_run(runner, vvp, "agreement", np.array(CONVERT_INPUTS), CONVERT_MAP, vcm, parameters_path)
    log(f"model codes {model_codes}, waiting for the same inputs on transistors")
    transistor_codes = finish_conversions(runner, conversions)
    for x, model_code, transistor_code in zip(CONVERT_INPUTS, model_codes, transistor_codes):
        log(f"x = {x * 1e3:+.1f} mV: model {model_code}, transistors {transistor_code}")
        print(f"code_diff = {model_code - transistor_code}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        raise SystemExit(f"model: {error}")
