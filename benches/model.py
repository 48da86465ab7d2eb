#!/usr/bin/env python3
"""Model bench"""

import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402
import measure  # noqa: E402
import model_measure as mm  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD_NS = 40.0
RATE = 25e6
BAND = 125e3
FULL_SCALE = 0.125
CODES = 16384
SETTLE = 512
# coherent tones, in bins of RATE / CODES (1526 Hz), 13.7 to 111 kHz
TONE_BINS = (9, 11, 13, 17, 23, 29, 37, 47, 59, 73)
LEVELS_DBFS = (-2.0, -4.0, -6.0)
GAIN_TONE = 0.1
GAIN_CODES = 4096
# Summing network of the mixer, 61 ohm LO legs against 500 ohm RF legs, and the LO source's amplitude
LO_WEIGHT = 500.0 / 561.0
RF_WEIGHT = 61.0 / 561.0
LO_AMP = 0.5
# mixer sweep of model_mixer.sp
MIXER_AMPLITUDES = (0.0, 0.0625, 0.125)
# select patterns (sel0, sel1, sel2) of model_dac.sp, the second round of which is measured
DAC_PATTERNS = ((1, 1, 0), (0, 0, 1), (1, 0, 1), (0, 1, 0), (0, 1, 1), (1, 0, 0))
# DAC unit mismatch, sigma of each unit's current: the plan's allowance, drawn from fixed seeds
UNIT_SIGMA = 0.02
# output delay of the co-simulated pointer's bridges in the loop decks, in ns
POINTER_DELAY = 1.0
# virtual-ground over integrating capacitance, 2 pF against 3.2 pF
CVG_RATIO = 2.0 / 3.2


class Runner:
    """ngspice decks at one corner, with the CPU time of each. Two run at once, or one while the
    transistor loop runs beside them."""

    def __init__(self, folder, header, netlist, beside=None):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.beside = beside
        self.cpu = 0.0

    def slots(self):
        return 1 if self.beside is not None and self.beside.poll() is None else 2

    def write(self, name, values=None):
        text = loop.inline_levels((ROOT / "benches" / f"{name}.sp").read_text())
        for key, value in (values or {}).items():
            text, count = re.subn(rf"\b{key}=[-+0-9.eE]+", f"{key}={value:.6g}", text, count=1)
            if count != 1:
                raise SystemExit(f"model: {name}.sp has no parameter {key}")
        title, body = text.split("\n", 1)
        run = self.folder / name
        run.mkdir(parents=True, exist_ok=True)
        deck = run / f"{name}.sp"
        deck.write_text(f"{title}\n.include {self.header}\n.include {self.netlist}\n" + body)
        return deck

    def start(self, deck):
        log = open(deck.with_suffix(".log"), "w")
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=log,
                                   stderr=subprocess.STDOUT)
        log.close()
        return process

    def finish(self, process, deck, names):
        _, status, usage = os.wait4(process.pid, 0)
        seconds = usage.ru_utime + usage.ru_stime
        self.cpu += seconds
        text = deck.with_suffix(".log").read_text(errors="replace")
        if os.waitstatus_to_exitcode(status) != 0:
            raise SystemExit(f"model: ngspice failed on {deck}")
        try:
            figures = mm.deck_figures(text, names)
        except measure.MeasureError as error:
            raise SystemExit(f"model: {deck.name}: {error}")
        print(f"model: {deck.stem} ran in {seconds:.0f} CPU seconds", flush=True)
        return figures


def environment(arguments):
    if "SIGNOFF_DIR" in os.environ:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        return folder, pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    folder = pathlib.Path(arguments.folder).resolve() if arguments.folder else ROOT / "build" / "model"
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = loop.typical_header(folder)
    return folder, header, netlist


def block_parameters(runner):
    """Every parameter of the model from the block decks at this corner."""
    # settled bias currents first, since the mixer, DAC and quantizer decks take them
    deck = runner.write("model_reference")
    bias = runner.finish(runner.start(deck), deck, ["dac_ua", "mix_ua", "qnt_ua", "drift_pct"])
    if bias["drift_pct"] > 0.5:
        raise SystemExit(f"model: the reference has not settled, drift {bias['drift_pct']:.3g} %")

    mixer_names = ["i_mean_ua_0", "i_mean_ua_62p5", "i_mean_ua_125", "cint_pf", "lo_slope_v_ns", "chopped_rise_a_ns",
                   "chopped_fall_a_ns", "chopped_rise_b_ns", "chopped_fall_b_ns", "unchopped_rise_a_ns",
                   "unchopped_fall_a_ns", "unchopped_rise_b_ns", "unchopped_fall_b_ns"]
    dac_names = ["cint_pf", "driver_ns"] + [f"pattern_ua_{j}" for j in range(12)]
    quantizer_names = ["ladder_mv", "thr0_mv", "thr1_mv", "thr2_mv", "clk_delay_ns", "clk_high_ns", "decide_ns"]
    ota_names = ["ota_gain_db", "ota_noise_uv"]
    noise_names = ["noise_na", "cmp_noise_uv"]
    jobs = [("model_mixer", {"ibias_ua": bias["mix_ua"]}, mixer_names),
            ("model_quantizer", {"iqnt_ua": bias["qnt_ua"]}, quantizer_names),
            ("model_dac", {"ibias_ua": bias["dac_ua"]}, dac_names),
            ("model_ota", None, ota_names),
            ("model_noise", None, noise_names)]
    results = {}
    active = []
    for name, values, names in jobs:
        while len(active) >= runner.slots():
            done = active.pop(0)
            results[done[0]] = runner.finish(*done[1:])
        deck = runner.write(name, values)
        print(f"model: {name} started", flush=True)
        active.append((name, runner.start(deck), deck, names))
    for done in active:
        results[done[0]] = runner.finish(*done[1:])
    return derive(bias, results)


def derive(bias, results):
    """Model parameters from the figures of the block decks."""
    mixer = results["model_mixer"]
    dac = results["model_dac"]
    quantizer = results["model_quantizer"]
    ota = results["model_ota"]
    noise = results["model_noise"]

    # The pins divide the LO and RF sources alike, so the weights keep their ratio and take the LO's
    # measured slope at the summing node.
    divider = mixer["lo_slope_v_ns"] / (LO_WEIGHT * LO_AMP * 2 * math.pi / PERIOD_NS)
    if not 0.5 < divider < 1.05:
        raise SystemExit(f"model: the LO slope at the summing node is {divider:.3g} of the source's")
    lo_weight, rf_weight = LO_WEIGHT * divider, RF_WEIGHT * divider
    currents = [mixer["i_mean_ua_0"], mixer["i_mean_ua_62p5"], mixer["i_mean_ua_125"]]
    i_mix, cubic, c1, c3 = mm.mixer_calibration(MIXER_AMPLITUDES, currents, mixer["i_mean_ua_0"], lo_weight,
                                                rf_weight, LO_AMP)
    offset, units = mm.unit_currents(DAC_PATTERNS, [dac[f"pattern_ua_{j}"] for j in range(6, 12)])
    rise_a, fall_a = mm.comparator_timing(mixer["chopped_rise_a_ns"], mixer["chopped_fall_a_ns"],
                                          mixer["unchopped_rise_a_ns"], mixer["unchopped_fall_a_ns"], False)
    rise_b, fall_b = mm.comparator_timing(mixer["chopped_rise_b_ns"], mixer["chopped_fall_b_ns"],
                                          mixer["unchopped_rise_b_ns"], mixer["unchopped_fall_b_ns"], True)
    # The mixer's mean current with RF off is the asymmetry left after the chop, which delays each
    # bridge's rising edge by post: i0 = -4 I_mix post / T over both bridges.
    post = -mixer["i_mean_ua_0"] * PERIOD_NS / (4 * i_mix)
    # Bridge noise scales as the square root of the bridge current, which the noise deck sets at 10 uA.
    bridge = noise["noise_na"] * 1e-3 * math.sqrt(bias["mix_ua"] / 10.0)
    c_diff = dac["cint_pf"] / 2
    step_mv = 2 * np.mean(units) * PERIOD_NS / c_diff
    spacing_mv = (quantizer["thr2_mv"] - quantizer["thr0_mv"]) / 2
    return {
        "period": PERIOD_NS,
        "clk_delay": quantizer["clk_delay_ns"],
        "clk_high": quantizer["clk_high_ns"],
        "decide": quantizer["decide_ns"],
        "dac_delay": POINTER_DELAY + dac["driver_ns"],
        "lo_amp": LO_AMP,
        "lo_weight": lo_weight,
        "rf_weight": rf_weight,
        "cubic": cubic,
        "rise_a": rise_a, "fall_a": fall_a, "post_a": post,
        "rise_b": rise_b, "fall_b": fall_b, "post_b": post,
        "chop": 1,
        "i_mix": i_mix,
        "unit0": units[0], "unit1": units[1], "unit2": units[2],
        "c_diff": c_diff,
        "ota_gain": 10 ** (ota["ota_gain_db"] / 20),
        "cvg_ratio": CVG_RATIO,
        "thr0": quantizer["thr0_mv"] * 1e-3,
        "thr1": quantizer["thr1_mv"] * 1e-3,
        "thr2": quantizer["thr2_mv"] * 1e-3,
        "band_hz": BAND,
        "cmp_noise": noise["cmp_noise_uv"] * 1e-6,
        "bridge_noise": bridge,
        "ota_noise": ota["ota_noise_uv"] * 1e-6,
        # figures printed beside the parameters
        "_pin_divider": divider, "_c1": c1, "_c3": c3, "_mix_cubic_fs": -c3 / c1 * FULL_SCALE ** 2, "_dac_offset": offset,
        "_step_mv": step_mv, "_spacing_mv": spacing_mv, "_k": step_mv / spacing_mv,
        "_bias_dac_ua": bias["dac_ua"], "_bias_mix_ua": bias["mix_ua"], "_bias_qnt_ua": bias["qnt_ua"],
    }


class Model:
    """The SystemVerilog model, built once, run with one stimulus a process."""

    def __init__(self, folder, beside=None):
        self.beside = beside
        self.folder = folder / "model"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.binary = self.folder / "ottava"
        self.cpu = 0.0
        command = ["iverilog", "-g2012", "-Wall", "-o", str(self.binary), str(ROOT / "model" / "ottava.sv"),
                   str(ROOT / "rtl" / "dwa_pointer.sv")]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
            raise SystemExit(f"model: Icarus could not build the model:\n{result.stdout}{result.stderr}")

    def slots(self):
        return 1 if self.beside is not None and self.beside.poll() is None else 2

    def start(self, name, parameters, stimulus):
        record = self.folder / f"{name}.txt"
        if record.exists():
            record.unlink()
        arguments = [f"+{key}={value:.9g}" for key, value in parameters.items() if not key.startswith("_")]
        arguments += [f"+{key}={value:.9g}" if isinstance(value, float) else f"+{key}={value}"
                      for key, value in stimulus.items()]
        arguments.append(f"+record={record}")
        log = open(self.folder / f"{name}.log", "w")
        process = subprocess.Popen(["vvp", "-n", str(self.binary)] + arguments, cwd=self.folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        log.close()
        return process, record, stimulus["codes"]

    def finish(self, process, record, count):
        _, status, usage = os.wait4(process.pid, 0)
        self.cpu += usage.ru_utime + usage.ru_stime
        text = record.with_suffix(".log").read_text(errors="replace")
        if os.waitstatus_to_exitcode(status) != 0 or re.search(r"error|fatal", text, re.IGNORECASE):
            raise SystemExit(f"model: Icarus failed on {record.stem}; see {record.with_suffix('.log')}")
        try:
            data = np.loadtxt(record, ndmin=2)
        except (OSError, ValueError) as error:
            raise SystemExit(f"model: the record {record} cannot be read: {error}")
        if data.shape != (count, 1):
            raise SystemExit(f"model: {record} holds {data.shape[0]} codes, {count} expected")
        return data[:, 0]


def run_all(model, jobs):
    """Run the model jobs two at a time; jobs maps a name to (parameters, stimulus)."""
    results = {}
    active = []
    for name, (parameters, stimulus) in jobs.items():
        while len(active) >= model.slots():
            done = active.pop(0)
            results[done[0]] = model.finish(*done[1])
        active.append((name, model.start(name, parameters, stimulus)))
    for done in active:
        results[done[0]] = model.finish(*done[1])
    return results


def with_mismatch(parameters, seed):
    """The parameters with each DAC unit's current drawn around its measured value."""
    rng = np.random.default_rng(seed)
    drawn = dict(parameters)
    for unit in range(3):
        drawn[f"unit{unit}"] = parameters[f"unit{unit}"] * (1 + UNIT_SIGMA * rng.standard_normal())
    return drawn


def sndr_sweep(model, parameters):
    """SNDR of every level and tone, with each tone's DAC mismatch and noise from its own seed."""
    band_bin = int(BAND / RATE * CODES)
    jobs = {}
    for level in LEVELS_DBFS:
        amplitude = FULL_SCALE * 10 ** (level / 20)
        for index, tone in enumerate(TONE_BINS):
            stimulus = {"amplitude": amplitude, "tone_hz": tone * RATE / CODES, "tone_phase": 0.0,
                        "codes": CODES, "settle": SETTLE, "seed": 11 + index}
            jobs[f"level{-level:g}_bin{tone}"] = (with_mismatch(parameters, 101 + index), stimulus)
    records = run_all(model, jobs)
    figures = {}
    for level in LEVELS_DBFS:
        values = []
        for tone in TONE_BINS:
            codes = records[f"level{-level:g}_bin{tone}"]
            values.append(mm.sndr_db(mm.codes_fs(codes), tone, band_bin))
        figures[level] = values
        print(f"model: {level:g} dBFS, SNDR of each tone " + " ".join(f"{value:.1f}" for value in values)
              + f", worst {mm.worst(values):.2f} dB", flush=True)
    return figures


def breakdown(model, parameters, level):
    """Worst-tone SNDR at one level with each error source of the model left out in turn."""
    band_bin = int(BAND / RATE * CODES)
    cases = {
        "as measured": {},
        "without noise": {"cmp_noise": 0.0, "bridge_noise": 0.0, "ota_noise": 0.0},
        "without the comparator noise": {"cmp_noise": 0.0},
        "without the H-bridge noise": {"bridge_noise": 0.0},
        "without DAC mismatch": {"_nominal": 1},
        "without the mixer's cubic term": {"cubic": 0.0},
        "quantization and the limiters alone": {"cmp_noise": 0.0, "bridge_noise": 0.0, "ota_noise": 0.0,
                                                "_nominal": 1, "cubic": 0.0},
    }
    amplitude = FULL_SCALE * 10 ** (level / 20)
    for case, changes in cases.items():
        jobs = {}
        for index, tone in enumerate(TONE_BINS):
            varied = dict(parameters if "_nominal" in changes else with_mismatch(parameters, 101 + index))
            varied.update({key: value for key, value in changes.items() if not key.startswith("_")})
            stimulus = {"amplitude": amplitude, "tone_hz": tone * RATE / CODES, "tone_phase": 0.0,
                        "codes": CODES, "settle": SETTLE, "seed": 11 + index}
            jobs[f"breakdown_bin{tone}"] = (varied, stimulus)
        records = run_all(model, jobs)
        values = [mm.sndr_db(mm.codes_fs(records[f"breakdown_bin{tone}"]), tone, band_bin) for tone in TONE_BINS]
        print(f"model: breakdown at {level:g} dBFS, {case}: worst tone {mm.worst(values):.2f} dB", flush=True)


def model_gain(model, parameters):
    """Mean code of the model at the 100 mV in-phase tone, in full scale."""
    stimulus = {"amplitude": GAIN_TONE, "tone_hz": 0.0, "tone_phase": 0.0, "codes": GAIN_CODES, "settle": SETTLE,
                "seed": 7}
    codes = run_all(model, {"gain": (parameters, stimulus)})["gain"]
    return float(np.mean(mm.codes_fs(codes)))


def transistor_loop(folder):
    """Corrected mean of the whole macro at the 100 mV in-phase tone, and its ngspice CPU seconds."""
    run = folder / "loop"
    run.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(run))
    command = [sys.executable, str(ROOT / "benches" / "loop.py"), "--tones", "100", "--figures", "mean",
               "--window", "4", "8"]
    if "SIGNOFF_DIR" not in os.environ:
        command += ["--folder", str(run)]
        environment.pop("SIGNOFF_DIR")
    print("model: transistor loop, 100 mV in-phase tone, 4 + 8 cycles", flush=True)
    # its own session, so that a failure here can stop it and the ngspice it runs
    return subprocess.Popen(command, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            start_new_session=True)


def loop_result(process):
    output, _ = process.communicate()
    figures = {}
    cpu = 0.0
    for line in output.splitlines():
        match = re.match(r"^(cpu_s\w*|corrected_fs_100|mean_fs_100|code_step_mv_100) = ([-+0-9.eE]+)$", line.strip())
        if match:
            if match.group(1).startswith("cpu_s"):
                cpu += float(match.group(2))
            else:
                figures[match.group(1)] = float(match.group(2))
        print(f"model: loop: {line}", flush=True)
    if process.returncode != 0 or "corrected_fs_100" not in figures:
        raise SystemExit("model: the transistor loop failed or printed no corrected mean")
    return figures, cpu


def main():
    started = {}
    try:
        bench(started)
    finally:
        process = started.get("loop")
        if process is not None and process.poll() is None:
            os.killpg(process.pid, 15)
            process.wait()


def bench(started):
    """The whole bench; started holds the transistor loop's process while it runs."""
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder outside sign-off (default build/model)")
    parser.add_argument("--no-loop", action="store_true", help="leave out the transistor loop and its comparison")
    parser.add_argument("--breakdown", action="store_true",
                        help="after the figures, the worst-tone SNDR with each error source left out in turn")
    arguments = parser.parse_args()
    begun = time.time()
    folder, header, netlist = environment(arguments)

    # The transistor loop takes longest, so it runs beside the block decks, one ngspice each.
    loop_process = None
    if not arguments.no_loop:
        loop_process = started["loop"] = transistor_loop(folder)
    runner = Runner(folder, header, netlist, loop_process)
    parameters = block_parameters(runner)
    for key, value in parameters.items():
        print(f"model: parameter {key.lstrip('_')} = {value:.6g}")

    model = Model(folder, loop_process)
    gain = model_gain(model, parameters)
    print(f"model: conversion at 100 mV, mean {gain:+.5f} of full scale over {GAIN_CODES} codes", flush=True)
    figures = sndr_sweep(model, parameters)
    worsts = {level: mm.worst(values) for level, values in figures.items()}
    sndr = mm.best(worsts.values())

    print("model: the noise is an estimate from .noise at operating points: comparator at its crossing, "
          "H-bridge sources, OTA input")
    print(f"model_gain_fs = {gain:.5f}")
    for level, value in worsts.items():
        print(f"sndr_db_{-level:g}dbfs = {value:.2f}")
    print(f"sndr_db = {sndr:.2f}")
    print("model: sndr_db is judged against 55 dB and, as the stretch row, against 60 dB")
    cpu = runner.cpu
    if loop_process is not None:
        loop_figures, loop_cpu = loop_result(loop_process)
        cpu += loop_cpu
        transistor = loop_figures["corrected_fs_100"]
        print(f"transistor_gain_fs = {transistor:.5f}")
        print(f"gain_error_pct = {mm.gain_error_pct(gain, transistor):.3f}")
    if arguments.breakdown:
        breakdown(model, parameters, max(worsts, key=worsts.get))
    print(f"model: Icarus took {model.cpu:.0f} CPU seconds, ngspice {cpu:.0f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: every process together {children.ru_utime + children.ru_stime:.0f} CPU seconds, "
          f"{time.time() - begun:.0f} s of wall time")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
