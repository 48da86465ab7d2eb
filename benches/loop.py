#!/usr/bin/env python3
"""Loop bench of the whole macro"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import numpy as np  # noqa: E402

PERIOD = 40e-9
# The specification's mean: 128 codes after 32 settling cycles, for the 50 and 100 mV tones.
SETTLE = 32
COUNT = 128
# The 0 mV point, the leak and the offset use a short window. Their figure is the mean corrected by
# the change of the integrator's output over the window, with the code step fitted in the same
# window, which accounts for the codes' quantization. The deck starts from its operating point.
SHORT_SETTLE = 4
SHORT_COUNT = 8
FULL_SCALE = 0.125
# design amplitudes of the slope, in full scale
LOW_TONE = 50.0
HIGH_TONE = 100.0
ROOT = pathlib.Path(__file__).resolve().parent.parent
LEVELS = ("circuits/ehmix.sp", "circuits/integrator.sp", "circuits/quantizer.sp", "circuits/ottava.sp",
          "benches/dwa_pointer_cosim.sp")
LEAVES = ("bias", "comparator", "ota", "strongarm", "dac")
PROBES = ["v(q0)", "v(q1)", "v(q2)", "v(xdut.clk)", "v(xdut.clk_b)", "v(xdut.intp)", "v(xdut.intn)",
          "v(xdut.xdac.xunit0.seld)", "v(xdut.xdac.xunit1.seld)", "v(xdut.xdac.xunit2.seld)",
          "i(vsupply)", "i(viref)", "v(iref)"]

DECK = """* ottava loop, {tone} mV in-phase tone
.include {header}
.include {netlist}
{levels}
.param rf_mv={tone} leak_mv={leak} leak_phase={phase} pd_level=0 pd_release=1u
.include {root}/benches/pins.sp
Xdut vdd 0 rf_p rf_n lo_p lo_n iref pd q0 q1 q2 clk_out ottava
Cpin0 q0 0 50f
Cpin1 q1 0 50f
Cpin2 q2 0 50f
Cpinclk clk_out 0 500f

* start at zero differential and at the common modes
.ic v(xdut.intp)={{vdd/2}} v(xdut.intn)={{vdd/2}} v(xdut.vgp)={{0.55*vdd}} v(xdut.vgn)={{0.55*vdd}}
* and with the latches and their set-reset latches holding count 2 (q0 q1 set): q high means op
* low. A latch left free is bistable in the operating point, which at ss_cold did not converge.
.ic v(q0)={{vdd}} v(xdut.xqnt.q0b)=0 v(xdut.xqnt.xlatch0.op)=0 v(xdut.xqnt.xlatch0.on)={{vdd}}
.ic v(q1)={{vdd}} v(xdut.xqnt.q1b)=0 v(xdut.xqnt.xlatch1.op)=0 v(xdut.xqnt.xlatch1.on)={{vdd}}
.ic v(q2)=0 v(xdut.xqnt.q2b)={{vdd}} v(xdut.xqnt.xlatch2.op)={{vdd}} v(xdut.xqnt.xlatch2.on)=0
* and with the mixer's hold latches as the LO's positive peak sets them: A, on RF plus LO, high
.ic v(xdut.xmix.ap)={{vdd}} v(xdut.xmix.an)=0 v(xdut.xmix.xcmpa.ln)=0 v(xdut.xmix.xcmpa.lp)={{vdd}}
.ic v(xdut.xmix.bp)=0 v(xdut.xmix.bn)={{vdd}} v(xdut.xmix.xcmpb.ln)={{vdd}} v(xdut.xmix.xcmpb.lp)=0
* and with the switched-capacitor reference at its settled state, from the start deck
{reference}
* Guess the OTA's turn node near the tail's level. From zero it floated in the first Newton steps,
* and the 100 mV deck at ss_cold stopped on a singular matrix there.
.nodeset v(xdut.xint.xota.turn)={{0.55*vdd-0.35}}

* Every node gets 1e12 ohm to ground, because the extracted OTA's rsil bodies and dummy poly bars
* are held by capacitance alone, and at ss_cold the operating point failed without it.
.option method={method} reltol={reltol} klu rshunt=1e12
.control
set num_threads=1

* Loosen the truncation tolerance that the co-simulation bridges cut to 1. At 7, runs stopped
* at latch edges with a time step of 1e-22 s; 3 and 1 gave the same mean code.
set xtrtol={xtrtol}
set wr_singlescale
set wr_vecnames
save {probes}
tran {step} {stop}
wrdata {table} {probes}
.endc
.end
"""


def typical_header(folder):
    """Model header of the typical corner, for runs outside sign-off."""
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice")
    lines = ["* tt"]
    for library, section in (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
                             ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"),
                             ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")):
        lines.append(f".lib {models}/models/{library} {section}")
    lines += [".temp 27", ".param vdd=1.2", ""]
    header = folder / "header.spice"
    header.write_text("\n".join(lines))
    cells = folder / "cells.spice"
    cells.write_text("".join((ROOT / "circuits" / f"{leaf}.sp").read_text() for leaf in LEAVES))
    init = [f"osdi {path}" for path in sorted((models / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1"] + init) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return header, cells


def write_deck(folder, header, netlist, tone, leak, phase, step, method, reltol, cycles, reference, xtrtol=3):
    levels = [inline_levels((ROOT / level).read_text()) for level in LEVELS]
    table = folder / "loop.txt"
    deck = DECK.format(tone=tone, leak=leak, phase=phase, header=header, netlist=netlist, levels="\n".join(levels),
                       root=ROOT, probes=" ".join(PROBES), step=step,
                       stop=f"{(cycles + 1.5) * PERIOD:.4g}", table=table, method=method, reltol=reltol, xtrtol=xtrtol,
                       reference="\n".join(f".ic v({node})={value}" for node, value in reference.items()))
    path = folder / "loop.sp"
    path.write_text(deck)
    return path, table


def reference_state(folder, header, netlist):
    """Settled node voltages of the reference at this corner and sample, from its start deck."""
    source = ROOT / "benches" / "reference_start.sp"
    text = inline_levels(source.read_text())
    title, body = text.split("\n", 1)
    run = folder / "reference_start"
    run.mkdir(parents=True, exist_ok=True)
    deck = run / source.name
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n" + body)
    process = start(deck)
    _, status, usage = os.wait4(process.pid, 0)
    if outcome(status, deck) != "ok":
        sys.exit(f"the reference start deck failed; see {deck.with_suffix('.log')}")
    pattern = re.compile(r"^ic_(\S+) = ([-+0-9.eE]+)$")
    values = {}
    for line in deck.with_suffix(".log").read_text(errors="replace").splitlines():
        match = pattern.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    if not values:
        sys.exit(f"the reference start deck printed no node; see {deck.with_suffix('.log')}")
    return values, usage.ru_utime + usage.ru_stime


def start(deck):
    """Start ngspice on one deck."""
    with open(deck.with_suffix(".log"), "w") as log:
        return subprocess.Popen(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=log,
                                stderr=subprocess.STDOUT)


def outcome(status, deck):
    """'ok', 'stopped' for a time step too small, or 'failed'."""
    text = deck.with_suffix(".log").read_text(errors="replace").lower()
    # A shorter step can't help an operating point that failed.
    if "transient op failed" in text or "initial timepoint" in text:
        return "failed"
    if "timestep too small" in text:
        return "stopped"
    errors = [line for line in text.splitlines() if line.startswith("error") or "simulation(s) aborted" in line]
    if os.waitstatus_to_exitcode(status) != 0 or errors:
        return "failed"
    return "ok"


def run_all(jobs, steps, complete=None):
    """Run every job, side by side; a run that stops on a time step too small is repeated with the
    next step limit, at most len(steps) times, unless complete(key) finds its record already long
    enough. jobs maps a key to a function of the step that writes a deck and returns its path.
    Returns the CPU seconds (repeats included) and the step of each key, and the number of repeated
    runs."""
    active = {}
    attempt = {}
    spent = {}
    done = {}
    for key, write in jobs.items():
        attempt[key] = 0
        spent[key] = 0.0
        deck = write(steps[0])
        active[start(deck).pid] = (key, deck)
    while active:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in active:
            continue
        key, deck = active.pop(pid)
        cpu = usage.ru_utime + usage.ru_stime
        spent[key] += cpu
        result = outcome(status, deck)
        if result == "ok":
            done[key] = (spent[key], steps[attempt[key]])
            continue
        if result == "stopped" and complete is not None and complete(key):
            print(f"loop: {key} stopped on a time step too small after {cpu:.0f} CPU seconds, past the end "
                  f"of its window, so its record is kept", flush=True)
            done[key] = (spent[key], steps[attempt[key]])
            continue
        if result == "stopped" and attempt[key] + 1 < len(steps):
            # Keep the stopped run's log beside the repeat.
            log = deck.with_suffix(".log")
            log.rename(log.with_suffix(f".stopped{attempt[key]}.log"))
            attempt[key] += 1
            print(f"loop: {key} stopped on a time step too small after {cpu:.0f} CPU seconds; "
                  f"repeated with step {steps[attempt[key]]}", flush=True)
            deck = jobs[key](steps[attempt[key]])
            active[start(deck).pid] = (key, deck)
            continue
        for other in active:
            os.kill(other, 15)
        sys.exit(f"ngspice failed on {deck}; see {deck.with_suffix('.log')}")
    return done, sum(attempt.values())


def step_limits(step):
    """The step limit and two slightly shorter ones for repeated runs."""
    value = float(step.rstrip("n")) if step.endswith("n") else float(step) * 1e9
    return [f"{value * factor:.4g}n" for factor in (1.0, 0.96, 0.92)]


def analyse(table, vdd, settle, count):
    """Codes, means, code step, delay, power and integrator state of one run."""
    data = measure.read_table(table, PROBES)
    time = data["time"]
    half = vdd / 2
    sampling = measure.crossings(time, data["v(xdut.clk)"], half, rising=True)
    register = measure.crossings(time, data["v(xdut.clk_b)"], half, rising=True)
    register = register[register > sampling[0]]
    if register.size < settle + count + 1:
        raise measure.MeasureError("the record ends before the window's last register edge")
    bits = [data["v(q0)"], data["v(q1)"], data["v(q2)"]]
    codes = measure.codes_at(time, bits, register, half)
    kept = measure.window(codes, settle, count)

    # DAC switching edges and their delay after the register edge
    switching = []
    for unit in range(3):
        node = data[f"v(xdut.xdac.xunit{unit}.seld)"]
        switching += list(measure.crossings(time, node, half, True)) + list(measure.crossings(time, node, half, False))
    delay = measure.worst_delay(sampling, switching)
    lag = measure.dac_lag(register, switching, PERIOD)

    # integrator state at each switching instant, so that cycle n holds code n alone
    differential = data["v(xdut.intp)"] - data["v(xdut.intn)"]
    instants = register[settle:settle + count + 1] + lag
    states = measure.sample(time, differential, instants)
    dv = np.diff(states)
    step, residual = measure.code_step_fit(dv, kept)

    start, stop = register[settle], register[settle + count]
    power = measure.average(time, -data["i(vsupply)"] * vdd + data["i(viref)"] * data["v(iref)"], start, stop)
    mean = measure.mean_fs(kept)
    return {
        "codes": codes,
        "mean": mean,
        "corrected": measure.corrected_mean(mean, states[0], states[-1], count, step),
        "step": step,
        "residual": residual,
        "jumps": measure.code_jumps(kept),
        "swing": (states.min(), states.max()),
        "settle": measure.settle_cycle(codes),
        "delay": delay,
        "power": power,
        "window": settle,
        "time": time,
        "differential": differential,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tones", type=float, nargs="+", default=[0.0, LOW_TONE, HIGH_TONE], help="in-phase mV peak")
    parser.add_argument("--leak", type=float, default=0.0, help="LO-frequency leak on the RF port, mV peak")
    parser.add_argument("--leak-phase", type=float, default=180.0,
                        help="phase of the leak's sine in degrees; 180 is in quadrature with the LO, 90 in phase")
    parser.add_argument("--figures", default="loop", choices=["loop", "leak", "offset", "mean"])
    parser.add_argument("--window", type=int, nargs=2, metavar=("SETTLE", "COUNT"),
                        help="settling cycles and codes of every tone, in place of the usual windows")
    parser.add_argument("--step", default="0.25n", help="transient step limit")
    parser.add_argument("--method", default="gear", choices=["trap", "gear"], help="integration method")
    parser.add_argument("--reltol", default="1e-3", help="relative tolerance")
    parser.add_argument("--xtrtol", default="3", help="truncation tolerance with the co-simulation bridges in")
    parser.add_argument("--folder", help="run folder outside sign-off (default build/loop)")
    parser.add_argument("--plot", help="PNG of the integrator output and codes of the last tone")
    parser.add_argument("--deck", help="run this plain deck of the macro in place of the tones, and pass on its figures")
    arguments = parser.parse_args()
    if arguments.plot:
        need_matplotlib()

    if "SIGNOFF_DIR" in os.environ:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        folder = pathlib.Path(arguments.folder).resolve() if arguments.folder else ROOT / "build" / "loop"
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist = typical_header(folder)
        vdd = 1.2

    if arguments.deck:
        run_deck(ROOT / arguments.deck, folder, header, netlist, arguments.step)
        return

    # Settle the reference once for every tone of this corner and sample.
    reference, reference_cpu = reference_state(folder, header, netlist)
    print(f"loop: reference settled in its start deck, {len(reference)} nodes, {reference_cpu:.0f} CPU seconds",
          flush=True)
    print(f"cpu_s_reference = {reference_cpu:.1f}")

    # Run the tones side by side, one ngspice process and one thread each.
    jobs = {}
    tables = {}
    for tone in arguments.tones:
        short = arguments.figures in ("leak", "offset") or tone == 0.0
        settle, count = (SHORT_SETTLE, SHORT_COUNT) if short else (SETTLE, COUNT)
        if arguments.window:
            settle, count = arguments.window
        name = f"{tone:g}".replace(".", "p")
        run = folder / f"tone_{name}"
        run.mkdir(parents=True, exist_ok=True)
        print(f"loop: {tone:g} mV tone, {arguments.leak:g} mV leak at {arguments.leak_phase:g} degrees, "
              f"{settle} + {count} cycles, step {arguments.step}, {arguments.method}", flush=True)
        jobs[f"{tone:g} mV"] = (lambda step, run=run, tone=tone, cycles=settle + count + 1:
                                write_deck(run, header, netlist, tone, arguments.leak, arguments.leak_phase, step,
                                           arguments.method, arguments.reltol, cycles, reference, arguments.xtrtol)[0])
        tables[tone] = (name, run / "loop.txt", settle, count)
    # A deck that stops after its window's last register edge has a complete record.
    def complete(key):
        name, table, settle, count = tables[float(key.split()[0])]
        try:
            analyse(table, vdd, settle, count)
        except (measure.MeasureError, ValueError, IndexError, OSError):
            return False
        return True

    done, repeats = run_all(jobs, step_limits(arguments.step), complete)

    results = {}
    for tone, (name, table, settle, count) in tables.items():
        cpu, step = done[f"{tone:g} mV"]
        result = analyse(table, vdd, settle, count)
        result["cpu"] = cpu
        results[tone] = result
        print(f"loop: {tone:g} mV, mean {result['mean']:+.4f} of full scale over {count} codes after {settle}, "
              f"corrected {result['corrected']:+.4f}, code step {result['step'] * 1e3:.1f} mV "
              f"(fit residual {result['residual'] * 1e3:.2f} mV), integrator from {result['swing'][0] * 1e3:+.0f} "
              f"to {result['swing'][1] * 1e3:+.0f} mV, leaves the end codes at cycle {result['settle']}, "
              f"step {step}, {cpu:.0f} CPU seconds", flush=True)
        print(f"loop: {tone:g} mV codes " + "".join(str(code) for code in result["codes"]), flush=True)
        print(f"cpu_s_{name} = {cpu:.1f}")
        print(f"mean_fs_{name} = {result['mean']:.5f}")
        print(f"corrected_fs_{name} = {result['corrected']:.5f}")
        print(f"code_step_mv_{name} = {result['step'] * 1e3:.2f}")
        print(f"settle_cycle_{name} = {result['settle']}")
    print(f"repeated_decks = {repeats}")
    print(f"code_jumps = {sum(result['jumps'] for result in results.values())}")

    if arguments.figures == "loop":
        # The specification's rows take raw means of the two tones; the 0 mV point has a short
        # window, so it enters as its corrected mean.
        ordered = sorted(results)
        levels = [results[tone]["mean"] if tone in (LOW_TONE, HIGH_TONE) else results[tone]["corrected"]
                  for tone in ordered]
        print(f"monotonic = {measure.monotonic(levels)}")
        if LOW_TONE in results and HIGH_TONE in results:
            ratio = measure.slope_ratio(results[LOW_TONE]["mean"], results[HIGH_TONE]["mean"], LOW_TONE / 1e3,
                                        HIGH_TONE / 1e3, FULL_SCALE)
            print(f"slope_ratio = {ratio:.4f}")
            corrected = measure.slope_ratio(results[LOW_TONE]["corrected"], results[HIGH_TONE]["corrected"],
                                            LOW_TONE / 1e3, HIGH_TONE / 1e3, FULL_SCALE)
            print(f"slope_ratio_corrected = {corrected:.4f}")
            if 0.0 in results:
                value = measure.compression(results[0.0]["corrected"], results[LOW_TONE]["corrected"],
                                            results[HIGH_TONE]["corrected"], LOW_TONE / 1e3 / FULL_SCALE,
                                            HIGH_TONE / 1e3 / FULL_SCALE)
                print(f"compression_signed = {value:.5f}")
                print(f"compression = {abs(value):.5f}")
        print(f"delay_ns = {max(result['delay'] for result in results.values()) * 1e9:.3f}")
        print(f"power_mw = {max(result['power'] for result in results.values()) * 1e3:.4f}")
    elif arguments.figures == "leak":
        print(f"mean_fs = {results[arguments.tones[0]]['corrected']:.5f}")
    elif arguments.figures == "offset":
        print(f"offset_mv = {results[arguments.tones[0]]['corrected'] * FULL_SCALE * 1e3:.4f}")

    if arguments.plot:
        plot(results[arguments.tones[-1]], arguments.tones[-1], arguments.plot)


def need_matplotlib():
    """Stop before any simulation when the plot can't be drawn."""
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        sys.exit("loop: the plot needs matplotlib; run 'make setup' or 'python3 -m pip install matplotlib'")


def inline_levels(text):
    """The deck with each '.include $ROOT/...' replaced by that file's text, itself inlined, so that
    a $ROOT inside an included level (the co-simulation's library path) is resolved too."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            lines.append(inline_levels((ROOT / words[1][len("$ROOT/"):]).read_text()))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def run_deck(source, folder, header, netlist, step):
    """Run a plain deck whose tran uses the step limit 0.25n, and print its figures."""
    text = inline_levels(source.read_text())
    if "tran 0.25n " not in text:
        sys.exit(f"{source} has no 'tran 0.25n' line to set the step limit on")
    title, body = text.split("\n", 1)
    run = folder / source.stem
    run.mkdir(parents=True, exist_ok=True)

    def write(limit):
        deck = run / source.name
        deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n"
                        + body.replace("tran 0.25n ", f"tran {limit} "))
        return deck

    print(f"loop: {source.name}, step {step}", flush=True)
    done, repeats = run_all({source.stem: write}, step_limits(step))
    cpu, used = done[source.stem]
    figure = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)$")
    figures = [line.strip() for line in (run / source.name).with_suffix(".log").read_text(errors="replace").splitlines()
               if figure.match(line.strip())]
    if not figures:
        sys.exit(f"{source.name} printed no figure")
    print(f"loop: {source.name} ran at step {used} in {cpu:.0f} CPU seconds", flush=True)
    for line in figures:
        print(line)
    print(f"repeated_decks = {repeats}")
    print(f"cpu_s = {cpu:.1f}")


def plot(result, tone, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=False)
    upper.plot(result["time"] * 1e6, result["differential"] * 1e3, linewidth=0.6)
    upper.set_ylabel("intp - intn (mV)")
    upper.set_xlabel("time (us)")
    lower.step(range(len(result["codes"])), result["codes"], where="post", linewidth=0.8)
    lower.axvline(result["window"], color="grey", linestyle=":")
    lower.set_ylabel("code")
    lower.set_xlabel(f"cycle (mean {result['mean']:+.3f} of full scale after {result['window']})")
    figure.suptitle(f"Typical loop, {tone:g} mV in-phase tone (schematic)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    print(f"loop: plot written to {path}")


if __name__ == "__main__":
    main()
