#!/usr/bin/env python3
"""Logic block flow and timing"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

PLATFORM = "sky130hd"
FLOW = Path("flow")
CORNERS = ("slow", "fast")

# One corner a session. The SDC switches to propagated clocks once the tree is built.
STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
set ::clock_tree_built 1
read_sdc {sdc}
read_spef {spef}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_parasitic_annotation
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
puts "electrical begin"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical end"
report_checks -path_delay max -format full_clock_expanded -fields {{slew cap fanout}} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {{slew cap fanout}} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

DRC_START = re.compile(r"violation type: \S")
DRC_SOURCES = re.compile(r"srcs:")
DRC_BOX = re.compile(r"bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+$")
DRC_LOG = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_LOG = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)


class FlowError(Exception):
    pass


def design_files(design):
    """The flow configuration and SDC of one design, from its folder under flow/."""
    folder = FLOW / design
    config, sdc = folder / "config.mk", folder / "constraint.sdc"
    for path in (config, sdc):
        if not path.is_file():
            raise FlowError(f"{path} is missing: is {design} a design under {FLOW}/?")
    return config.resolve(), sdc.resolve()


def work_folder(design):
    """$SIGNOFF_DIR under sign-off, otherwise build/flow/DESIGN."""
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return (Path("build/flow") / design).resolve()


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


def section(text, name):
    """The lines that the STA script printed between NAME begin and NAME end."""
    match = re.search(rf"^{name} begin\n(.*?)^{name} end$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError(f"the timing report has no complete {name} section")
    return [line for line in match.group(1).splitlines() if line.strip()]


def parse_timing(text):
    """Worst setup and hold slack (ns) of one corner's OpenSTA report."""
    for line in text.splitlines():
        if line.startswith(("Error", "Warning")):
            raise FlowError(f"OpenSTA reported: {line.strip()}")
    unchecked = section(text, "check_setup")
    if unchecked:
        raise FlowError("check_setup is not clean: " + "; ".join(unchecked))
    section(text, "electrical")

    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise FlowError(f"the timing report gives the worst {kind} slack twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"worst {kind} slack '{value}' is not a number") from None
        if not math.isfinite(found[kind]):
            raise FlowError(f"worst {kind} slack is {value}: no path is constrained")
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"the timing report has no worst {kind} slack")
    return found["max"], found["min"]


def worst(slacks):
    """Least setup and least hold slack over the corners, with the corner of each."""
    if not slacks:
        raise FlowError("no corner was timed")
    setup = min(slacks, key=lambda corner: slacks[corner][0])
    hold = min(slacks, key=lambda corner: slacks[corner][1])
    return (slacks[setup][0], setup), (slacks[hold][1], hold)


def figure_lines(slacks, markers, antennas):
    (setup, _), (hold, _) = worst(slacks)
    return [f"setup_slack_ns = {setup:.3f}", f"hold_slack_ns = {hold:.3f}",
            f"violations = {markers + antennas}"]


def parse_drc(text):
    """Markers in the detailed router's DRC report; an empty report has none."""
    count, open_marker = 0, False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if DRC_START.match(line):
            if open_marker:
                raise FlowError(f"DRC report line {number}: a marker has no bbox")
            count, open_marker = count + 1, True
        elif DRC_SOURCES.match(line) and open_marker:
            continue
        elif DRC_BOX.match(line) and open_marker:
            open_marker = False
        else:
            raise FlowError(f"DRC report line {number} is not understood: {line}")
    if open_marker:
        raise FlowError("the DRC report ends inside a marker")
    return count


def parse_route_log(text):
    """Violations after the last router pass, and antenna nets of the final check."""
    passes = DRC_LOG.findall(text)
    antennas = ANTENNA_LOG.findall(text)
    if not passes:
        raise FlowError("the route log gives no violation count")
    if not antennas:
        raise FlowError("the route log has no antenna check")
    return int(passes[-1]), int(antennas[-1])


def violations(drc_report, route_log):
    markers = parse_drc(drc_report)
    logged, antennas = parse_route_log(route_log)
    if markers != logged:
        raise FlowError(f"the DRC report holds {markers} markers, but the router logged {logged}")
    return markers, antennas


def corner_libraries(design, config, work):
    """Each corner's Liberty file, as the flow's make reads the design configuration."""
    names = {corner: f"{corner.upper()}_LIB_FILES" for corner in CORNERS}
    result = subprocess.run(make_command(config, work) + [f"print-{name}" for name in names.values()]
                            + ["print-DESIGN_NAME"], cwd=work, capture_output=True, text=True)

    # The flow files its results under DESIGN_NAME, so it must be the folder's name
    match = re.search(r"^DESIGN_NAME: (\S*)$", result.stdout, re.MULTILINE)
    if result.returncode or not match or match.group(1) != design:
        named = match.group(1) if match else "nothing"
        raise FlowError(f"{config} names the design {named}, not {design}")

    libraries = {}
    for corner, name in names.items():
        match = re.search(rf"^{name}: (.*)$", result.stdout, re.MULTILINE)
        files = match.group(1).split() if match and not result.returncode else []
        if len(files) != 1:
            raise FlowError(f"the flow configuration should give one file in {name}, not {len(files)}")
        libraries[corner] = files[0]
    return libraries


def make_command(config, work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the ORFS flow folder")

    # Leave KLayout out, because no GDS is streamed and every sub-make would start it to read its version
    return ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={config}",
            f"WORK_HOME={work}", "KLAYOUT_CMD="]


def run_flow(design, config, work):
    logs = work / "logs" / PLATFORM / design / "base"
    target = logs / "6_report.log"
    print(f"logic_flow: ORFS flow of {design} in {work}, log in {work / 'flow.log'}", flush=True)
    with open(work / "flow.log", "w") as log:
        process = subprocess.Popen(make_command(config, work) + [str(target)], cwd=work, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        for line in process.stdout:
            log.write(line)
            stage = re.match(r"Running (\S+)\.tcl, stage (\S+)", line) or \
                re.match(r"\S*/synth\.sh \S*/(\S+)\.tcl \S*/(\S+)\.log", line)
            elapsed = re.match(r"(\d_\w+)\s+(\d+)\s+\d+\s+\S+$", line)
            if stage:
                print(f"logic_flow: stage {stage.group(2)} ({stage.group(1)})", flush=True)
            elif elapsed:
                print(f"logic_flow:   {elapsed.group(1)} took {elapsed.group(2)} s", flush=True)
        process.wait()
    if process.returncode:
        raise FlowError(f"the flow stopped with status {process.returncode}; see {work / 'flow.log'}")
    return logs


# The flow's 6_final.v leaves out the antenna diodes with the fill and taps,
# while 6_final.spef names their pins, so time a netlist that keeps them.
NETLIST_SCRIPT = """\
read_db {database}
set removed {{}}
foreach lib [[::ord::get_db] getLibs] {{
    foreach master [$lib getMasters] {{
        set type [$master getType]
        if {{$type ne "CORE" && $type ne "CORE_ANTENNACELL"}} {{ lappend removed [$master getName] }}
    }}
}}
write_verilog -remove_cells $removed {netlist}
"""


def timing_netlist(results, work):
    """Write the routed design's netlist with every cell but the fill, taps and other spacers."""
    openroad = shutil.which("openroad")
    if not openroad:
        raise FlowError("OpenROAD (openroad) is not on the PATH")
    database, netlist = results / "6_final.odb", work / "6_final_timing.v"
    if not database.is_file():
        raise FlowError(f"{database} is missing")
    script = work / "timing_netlist.tcl"
    script.write_text(NETLIST_SCRIPT.format(database=database, netlist=netlist))
    netlist.unlink(missing_ok=True)
    with open(work / "timing_netlist.log", "w") as handle:
        result = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(script)], cwd=work,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode or not netlist.is_file():
        raise FlowError(f"OpenROAD did not write {netlist}; see {work / 'timing_netlist.log'}")
    return netlist


def run_sta(design, sdc, corner, liberty, netlist, results, work):
    sta = shutil.which("sta")
    if not sta:
        raise FlowError("OpenSTA (sta) is not on the PATH")
    spef = results / "6_final.spef"
    for path in (liberty, netlist, spef):
        if not Path(path).is_file():
            raise FlowError(f"{path} is missing")

    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, netlist=netlist, design=design, sdc=sdc, spef=spef))
    report = work / f"sta_{corner}.log"
    with open(report, "w") as handle:
        result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], cwd=work,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"OpenSTA stopped with status {result.returncode}; see {report}")
    return read(report)


def main(arguments):
    if len(arguments) != 1:
        raise FlowError("usage: logic_flow.py DESIGN, with DESIGN a folder under flow/")
    design = arguments[0]
    config, sdc = design_files(design)
    work = work_folder(design)

    # Start from empty flow folders so that make rebuilds every stage
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    libraries = corner_libraries(design, config, work)
    for corner, liberty in libraries.items():
        print(f"logic_flow: {corner} corner {Path(liberty).name}", flush=True)

    logs = run_flow(design, config, work)
    results = work / "results" / PLATFORM / design / "base"
    reports = work / "reports" / PLATFORM / design / "base"

    # Count routing violations
    markers, antennas = violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    print(f"logic_flow: {markers} DRC markers after detailed routing, {antennas} antenna nets", flush=True)

    # Time each corner on its own
    slacks = {}
    netlist = timing_netlist(results, work)
    for corner in CORNERS:
        print(f"logic_flow: OpenSTA at {corner}, {netlist.name} with 6_final.spef (OpenRCX), 5 % derate",
              flush=True)
        text = run_sta(design, sdc, corner, libraries[corner], netlist, results, work)
        slacks[corner] = parse_timing(text)
        print(f"logic_flow:   setup {slacks[corner][0]:.3f} ns, hold {slacks[corner][1]:.3f} ns", flush=True)
        electrical = section(text, "electrical")
        print(f"logic_flow:   slew, capacitance and fanout violators: {'none' if not electrical else ''}", flush=True)
        for line in electrical:
            print(f"logic_flow:     {line}", flush=True)
    (_, setup_corner), (_, hold_corner) = worst(slacks)
    print(f"logic_flow: worst setup at {setup_corner}, worst hold at {hold_corner}", flush=True)
    for line in figure_lines(slacks, markers, antennas):
        print(line, flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        print(f"logic_flow: error: {error}", file=sys.stderr)
        sys.exit(1)
