#!/usr/bin/env python3
"""Flow of the pointer on ihp-sg13g2: ORFS from synthesis to routing, then DRC and timing"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
STAGE = pathlib.Path("ihp-sg13g2", "dwa_pointer", "base")
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
CELLS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
PORTS = ["clk", "rst_n", "therm0", "therm1", "therm2", "sel0", "sel1", "sel2", "vdd", "vss"]


class FlowError(Exception):
    pass


def route_violations(text):
    """Violations left by the detailed router, one 'violation type' entry each."""
    return len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))


def antenna_violations(log):
    """Net and pin violations of the last antenna check in the detailed router's log."""
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", log)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", log)
    if not nets or not pins:
        raise FlowError("the router's log has no antenna check")
    return int(nets[-1]) + int(pins[-1])


def drc_violations(text):
    """Items in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"unreadable DRC report: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("the DRC report has no item list")
    return len(items.findall("item"))


def timing(text):
    """Worst setup and hold slack over the slow and fast corners, with the derate of the constraints."""
    values = {}
    for check, corner, kind, value in re.findall(r"^timing: (setup|hold) (slow|fast) (derated|plain) (\S+)$", text,
                                                 flags=re.MULTILINE):
        try:
            values[check, corner, kind] = float(value)
        except ValueError:
            values[check, corner, kind] = math.nan
        if not math.isfinite(values[check, corner, kind]):
            raise FlowError(f"unreadable {check} slack '{value}' at the {corner} corner")
    derate = re.findall(r"^timing: derate_pct (\S+)$", text, flags=re.MULTILINE)
    output = re.findall(r"^timing: clock_to_sel slow derated (\S+)$", text, flags=re.MULTILINE)
    missing = [" ".join(key) for key in ((check, corner, kind) for check in ("setup", "hold")
               for corner in ("slow", "fast") for kind in ("derated", "plain")) if key not in values]
    if missing or len(derate) != 1 or len(output) != 1:
        raise FlowError("the timing report lacks " + (", ".join(missing) or "the derate or the clock to sel"))
    try:
        derate_pct = float(derate[0])
        clock_to_sel = float(output[0])
    except ValueError:
        derate_pct = clock_to_sel = math.nan
    if not (math.isfinite(derate_pct) and math.isfinite(clock_to_sel) and clock_to_sel > 0):
        raise FlowError(f"unreadable derate '{derate[0]}' or clock to sel '{output[0]}'")

    # The derate must have cost slack, or it was not applied.
    for check in ("setup", "hold"):
        if not any(values[check, corner, "derated"] < values[check, corner, "plain"] for corner in ("slow", "fast")):
            raise FlowError(f"the derate moved no {check} slack")
    figures = {f"{check}_{corner}_ns": values[check, corner, "derated"] for check in ("setup", "hold")
               for corner in ("slow", "fast")}
    figures.update({
        "setup_slack_ns": min(values["setup", corner, "derated"] for corner in ("slow", "fast")),
        "hold_slack_ns": min(values["hold", corner, "derated"] for corner in ("slow", "fast")),
        "derate_pct": derate_pct,
        "clock_to_sel_ns": clock_to_sel,
    })
    return figures


def cell_subcircuits(text):
    """Each subcircuit of the kit's cell netlist, with its port list and its text."""
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text, flags=re.MULTILINE | re.DOTALL | re.I):
        cells[match.group(1)] = (match.group(2).split(), match.group(0))
    return cells


def spice_net(name, ports):
    """A SPICE node for a Verilog net: port bits as therm0, inner bits as pointer_0."""
    name = name.strip().lstrip("\\").strip()
    bit = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    if bit:
        return f"{bit.group(1)}{bit.group(2)}" if bit.group(1) in ports else f"n_{bit.group(1)}_{bit.group(2)}"
    if not re.fullmatch(r"\w+", name):
        raise FlowError(f"net '{name}' can't be read")
    return name if name in ports else f"n_{name}"


def spice_netlist(verilog, cells_text, source):
    """The routed netlist as the kit's cell subcircuits, in one subcircuit dwa_pointer_cells."""
    if re.search(r"^\s*assign\b", verilog, flags=re.MULTILINE) or re.search(r"\d+'[bdh]", verilog):
        raise FlowError("the netlist has assignments or constants, which this writer does not map")
    cells = cell_subcircuits(cells_text)
    ports = {"clk", "rst_n", "therm", "sel"}
    instances = re.findall(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", verilog, flags=re.MULTILINE | re.DOTALL)
    if not instances:
        raise FlowError("the netlist has no cell instance")

    lines = [f"* dwa_pointer as the kit's standard cells, generated by flow/run.py from {source}",
             "", ".subckt dwa_pointer_cells " + " ".join(PORTS)]
    used = []
    names = set()
    for cell, name, body in instances:
        instance = "X" + re.sub(r"\W", "_", name.lstrip("\\"))
        if cell not in cells:
            raise FlowError(f"cell {cell} is not in the kit's cell netlist")
        pins = dict(re.findall(r"\.(\w+)\(\s*([^()]*?)\s*\)", body))
        nodes = []
        for pin in cells[cell][0]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin.lower())
            elif pins.get(pin):
                nodes.append(spice_net(pins.pop(pin), ports))
            else:
                pins.pop(pin, None)
                nodes.append(f"n_open_{instance}_{pin}")
        if pins:
            raise FlowError(f"{name} connects pins {sorted(pins)} that {cell} lacks")
        if instance in names:
            raise FlowError(f"two cells are named {instance}")
        names.add(instance)
        lines.append(f"{instance} " + " ".join(nodes) + f" {cell}")
        if cell not in used:
            used.append(cell)
    lines += [".ends dwa_pointer_cells", ""]
    for cell in used:
        lines += [cells[cell][1], ""]
    return "\n".join(lines), len(instances)


def run(command, log, **options):
    print("flow: " + " ".join(str(word) for word in command[:3]) + " ...", flush=True)
    with open(log, "w") as output:
        result = subprocess.run([str(word) for word in command], stdout=output, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        sys.stdout.write("".join(pathlib.Path(log).read_text(errors="replace").splitlines(True)[-30:]))
        raise FlowError(f"{command[0]} stopped with exit code {result.returncode}, see {log}")


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")))
    parser.add_argument("--netlist", type=pathlib.Path, help="also write the routed netlist as transistors here")
    args = parser.parse_args()
    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    results, reports, logs = (work / folder / STAGE for folder in ("results", "reports", "logs"))

    try:
        # synthesis to routing
        run(["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", "finish"],
            work / "orfs.log")

        # DRC of the merged layout
        # Density rules are left out: they hold for windows of the assembled chip, which gets its fill there.
        run(["klayout", "-b", "-r", PLATFORM / "drc" / "sg13g2_minimal.lydrc",
             "-rd", f"in_gds={results / '6_final.gds'}", "-rd", f"report_file={work / 'drc.lyrdb'}",
             "-rd", "densityRules=false", "-rd", "threads=1"], work / "drc.log")

        # timing at both corners, with and without the derate
        environment = dict(os.environ, RESULTS=str(results), SDC=str(FLOW / "constraint.sdc"),
                           SLOW_LIB=str(PLATFORM / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"),
                           FAST_LIB=str(PLATFORM / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib"))
        run(["openroad", "-no_init", "-threads", "1", "-exit", FLOW / "timing.tcl"], work / "timing.log",
            env=environment)

        # figures
        figures = {
            "route_violations": route_violations(read(reports / "5_route_drc.rpt")),
            "antenna_violations": antenna_violations(read(logs / "5_2_route.log")),
            "drc_violations": drc_violations(read(work / "drc.lyrdb")),
        }
        figures["violations"] = sum(figures.values())
        figures.update(timing(read(work / "timing.log")))

        if args.netlist:
            netlist, count = spice_netlist(read(results / "6_final.v"), read(CELLS), "ORFS's 6_final.v")
            args.netlist.parent.mkdir(parents=True, exist_ok=True)
            args.netlist.write_text(netlist)
            print(f"flow: wrote {args.netlist}, {count} cells", flush=True)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
