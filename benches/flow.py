#!/usr/bin/env python3
"""Flow bench: the logic through the kit's ORFS flow, timed at its slow, fast and typical Liberty corners
with the routed wires as drawn and doubled."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
DESIGN = ("asap7", "bhalane_logic", "base")
CORNERS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}
# The lane at tt takes the word lines' arrival from the typical cells; no row holds its slack.
TYPICAL = ("typical", "TC_NLDM_LIB_FILES")
LANE_CORNERS = {"typical": "tt", "slow": "ss", "fast": "ff"}
# Report sections of the doubled wires carry this prefix, and their figures this suffix
WIRES = {"": "", "doubled rc ": "_doubled_rc"}
WORD_LINES = 4
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


# Report readers

def worst_slacks(text):
    """Worst setup and hold slack (ps) from report_worst_slack -max and -min."""
    found = {}
    for side, value in re.findall(rf"^\s*worst slack (max|min)\s+({NUMBER})\s*$", text, re.M):
        if side in found:
            raise FlowError(f"worst slack {side} is reported twice")
        found[side] = float(value)
    missing = {"max", "min"} - set(found)
    if missing:
        raise FlowError(f"no worst slack {' '.join(sorted(missing))} in the timing log")
    return {"setup": found["max"], "hold": found["min"]}


def section(text, title):
    """Lines after '== title' up to the next '== ' line; a missing or doubled section raises."""
    parts = re.split(r"^== (.+?)\s*$", text, flags=re.M)
    bodies = [body for name, body in zip(parts[1::2], parts[2::2]) if name == title]
    if len(bodies) != 1:
        raise FlowError(f"the timing log has {len(bodies)} sections '{title}'")
    return bodies[0]


def path_arrivals(text):
    """Arrival (ps) at each endpoint of a report_checks text, counted from the launching edge at the clock port.

    The edge time and the clock's source latency are taken off, and the tree stays in.
    """
    arrivals = {}
    for block in re.split(r"^Startpoint:", text, flags=re.M)[1:]:
        endpoint = re.search(r"^Endpoint:\s+(\S+)", block, re.M)
        # The data path ends on its arrival line, before the required time and the summary
        arrival = re.search(rf"^\s*({NUMBER})\s+data arrival time", block, re.M)
        required = block.find("data required time")
        if arrival and 0 <= required < arrival.start():
            arrival = None
        launch = block[:arrival.start()] if arrival else ""
        edge = re.search(rf"^\s*({NUMBER})\s+({NUMBER})\s+clock \S+ \((?:rise|fall) edge\)", launch, re.M)
        latency = re.search(rf"^\s*({NUMBER})\s+({NUMBER})\s+clock source latency", launch, re.M)
        if not (endpoint and edge and arrival):
            raise FlowError("a path in the word report has no endpoint, clock edge or arrival")
        source = float(latency.group(1)) if latency else 0.0
        time = float(arrival.group(1)) - float(edge.group(2)) - source
        name = endpoint.group(1)
        if name in arrivals:
            raise FlowError(f"two paths end on {name}")
        arrivals[name] = time
    return arrivals


def word_arrivals(text, prefix=""):
    """Earliest and latest arrival (ps) of the word lines over both ck2 launching edges."""
    early, late = [], []
    for edge in ("rise", "fall"):
        for side, into in (("max", late), ("min", early)):
            title = f"{prefix}word {edge} {side}"
            arrivals = path_arrivals(section(text, title))
            if len(arrivals) != WORD_LINES:
                raise FlowError(f"{title}: {len(arrivals)} lines timed, expected {WORD_LINES}")
            into.extend(arrivals.values())
    return {"min": min(early), "max": max(late)}


def derate_pct(sdc_text):
    """Smallest derate (%) of the four early and late, cell and net factors in a written SDC."""
    factors = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        value = float(words[-1])
        sides = [word[1:] for word in words[1:-1] if word in ("-early", "-late")]
        kinds = [word[1:] for word in words[1:-1] if word in ("-cell_delay", "-net_delay")]
        for side in sides:
            for kind in kinds or ["cell_delay", "net_delay"]:
                factors[(side, kind)] = value
    needed = [(side, kind) for side in ("early", "late") for kind in ("cell_delay", "net_delay")]
    missing = [f"{side} {kind}" for side, kind in needed if (side, kind) not in factors]
    if missing:
        raise FlowError(f"no derate for {', '.join(missing)}")
    margins = [(1 - factors[("early", kind)]) if side == "early" else (factors[("late", kind)] - 1)
               for side, kind in needed]
    return 100 * min(margins)


def route_violations(metrics):
    """DRC count of the final detailed route from the route stage's metrics."""
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"the route metrics have no {key}")
    return int(metrics[key])


def arrival_gap(figures, table):
    """Largest gap (ps) between the routed latest word-line arrival and the lane's table."""
    gaps = []
    for corner, lane_corner in LANE_CORNERS.items():
        key = f"word_arrival_{corner}_max_ps"
        if key not in figures or table.get(lane_corner) is None:
            raise FlowError(f"no {key} or no lane arrival at {lane_corner}")
        gaps.append(abs(figures[key] - float(table[lane_corner])))
    return max(gaps)


def lane_table():
    sys.path.insert(0, str(ROOT))
    from bhalane import lane
    return lane.ROUTED_WORD_ARRIVAL_PS


# Flow runs

def make_command(flow_home, folder, cores, *targets):
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={folder}", f"NUM_CORES={cores}", *targets]


def tool_environment():
    env = dict(os.environ, TMPDIR="/tmp")
    # abc hangs without a usable terminal type
    if env.get("TERM", "dumb") == "dumb":
        env["TERM"] = "xterm"
    return env


def run_logged(command, log, cwd, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"{' '.join(command[:3])} ... exited {result.returncode}, see {log}")
    return Path(log).read_text()


def flow_files(flow_home, folder, cores, variable, env):
    result = subprocess.run(make_command(flow_home, folder, cores, f"print-{variable}"), cwd=folder,
                            env=env, capture_output=True, text=True)
    match = re.search(rf"^{variable}: (.+)$", result.stdout, re.M)
    if result.returncode or not match:
        raise FlowError(f"the flow does not give {variable}")
    files = match.group(1).split()
    if not files or not all(Path(name).is_file() for name in files):
        raise FlowError(f"{variable} lists a missing file")
    return files


def time_corner(corner, files, rules, folder, results, env):
    """Slacks and word-line arrivals with the wires as drawn and doubled, keyed by WIRES, and the derate."""
    log = folder / f"timing_{corner}.log"
    readback = folder / f"timing_{corner}.sdc"
    doubled = folder / f"timing_{corner}_doubled_rc.spef"
    for stale in (readback, doubled):
        stale.unlink(missing_ok=True)
    corner_env = dict(env, TIMING_LIB_FILES=" ".join(files), TIMING_ODB=str(results / "6_final.odb"),
                      TIMING_SPEF=str(results / "6_final.spef"), BHALANE_SDC=str(SDC),
                      TIMING_READBACK=str(readback), TIMING_RCX_RULES=rules,
                      TIMING_DOUBLED_SPEF=str(doubled))
    text = run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING_SCRIPT)], log, folder, corner_env)
    if re.search(r"^\[?ERROR|^Error", text, re.M):
        raise FlowError(f"openroad reported an error, see {log}")
    # A constraint naming nothing is only a warning to the timer
    if re.search(rf"WARNING .*{re.escape(SDC.name)}", text):
        raise FlowError(f"the timer dropped a line of {SDC.name}, see {log}")
    for written in (readback, doubled):
        if not written.is_file():
            raise FlowError(f"the timing run wrote no {written.name}")
    timed = {prefix: (worst_slacks(section(text, f"{prefix}worst slack")), word_arrivals(text, prefix))
             for prefix in WIRES}
    return timed, derate_pct(readback.read_text())


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cores = os.environ.get("NUM_CORES", "2")
    env = tool_environment()

    figures = {}
    try:
        home = os.environ.get("FLOW_HOME")
        if not home or not (Path(home) / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not hold the ORFS flow")
        for tool in ("make", "yosys", "openroad"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not installed")
        flow_home = Path(home)

        # Each run starts clean so that no stage is taken from an older design
        for part in ("logs", "objects", "reports", "results"):
            shutil.rmtree(folder / part, ignore_errors=True)
        run_logged(make_command(flow_home, folder, cores, "finish"), folder / "make.log", folder, env)

        results = folder.joinpath("results", *DESIGN)
        metrics = folder.joinpath("logs", *DESIGN, "5_2_route.json")
        if not metrics.is_file():
            raise FlowError(f"the flow wrote no {metrics.name}")
        figures["route_violations"] = route_violations(json.loads(metrics.read_text()))

        rules = flow_files(flow_home, folder, cores, "RCX_RULES", env)
        if len(rules) != 1:
            raise FlowError("RCX_RULES names more than one file")
        derates = []
        for corner, variable in [*CORNERS.items(), TYPICAL]:
            files = flow_files(flow_home, folder, cores, variable, env)
            timed, derate = time_corner(corner, files, rules[0], folder, results, env)
            for prefix, (slacks, arrivals) in timed.items():
                suffix = WIRES[prefix]
                figures[f"setup_slack_{corner}{suffix}_ps"] = slacks["setup"]
                figures[f"hold_slack_{corner}{suffix}_ps"] = slacks["hold"]
                figures[f"word_arrival_{corner}{suffix}_min_ps"] = arrivals["min"]
                figures[f"word_arrival_{corner}{suffix}_max_ps"] = arrivals["max"]
            derates.append(derate)
        figures["derate_pct"] = min(derates)
        figures["lane_arrival_gap_ps"] = arrival_gap(figures, lane_table())
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
