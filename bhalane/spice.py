"""Corner headers, kit cells, ngspice runs and raw files."""

import os
import re
import subprocess
import threading
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bhalane.limits.toml"
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
KIT_LIBRARY = "asap7sc7p5t_28_L.sp"
KIT_SCHEMATIC = "asap7sc7p5t_28_L.cdl"


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return Path(root)


def corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def corner_header(name, seed=1, limits=LIMITS):
    """The same header that signoff writes for a corner."""
    corner = corners(limits)[name]
    model = pdk_root() / "asap7" / "models" / "ngspice" / MODEL_FILES[corner["process"]]
    lines = [f"* {name}", f".include {model}", f".option seed={seed}",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def corner_values(name, limits=LIMITS):
    corner = corners(limits)[name]
    values = {"vdd": corner["vdd"], "temp": corner["temp"]}
    values.update(corner.get("params", {}))
    return values


def _kit_subcircuits():
    text = (pdk_root() / "asap7" / "netlist" / KIT_LIBRARY).read_text()
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends", text, re.M | re.S):
        blocks[match.group(1)] = match.group(0)
    return blocks


def kit_schematic_cells(names, wire_loads=False):
    """Kit standard cells from the kit's CDL, without extracted parasitics.

    Ports are put in the order of the extracted .sp, so a bench can swap one for the other.
    With wire_loads, every internal net carries the house wire load of 0.15 fF.
    """
    extracted = _kit_subcircuits()
    text = (pdk_root() / "asap7" / "netlist" / KIT_SCHEMATIC).read_text()
    blocks = {match.group(1): match.group(0) for match in
              re.finditer(r"^\.SUBCKT\s+(\S+).*?^\.ENDS", text, re.M | re.S | re.I)}
    out = []
    for name in dict.fromkeys(names):
        if name not in blocks or name not in extracted:
            raise SimulationError(f"kit cell {name} is not in {KIT_SCHEMATIC}")
        ports = extracted[name].splitlines()[0].split()[2:]
        lines = blocks[name].splitlines()
        body = [f".subckt {name} {' '.join(ports)}"]
        for line in lines[1:-1]:
            if line.startswith("*") or not line.strip():
                continue
            line = re.sub(r"^M(\S+)", r"NM\1", line)
            body.append(re.sub(r"\s+w=\S+", "", line, flags=re.I))
        if wire_loads:
            body += _wire_loads(body[1:], ports)
        body.append(f".ends {name}")
        out.append("\n".join(body))
    return "\n".join(out) + "\n"


def _wire_loads(devices, ports):
    """A wire load on each net of the device lines (drain, gate, source) that is not a port."""
    ground = next((port for port in ports if port.upper() == "VSS"), None)
    if ground is None:
        raise SimulationError(f"kit cell with ports {ports} has no VSS")
    outside = {port.upper() for port in ports}
    nets = []
    for line in devices:
        for net in line.split()[1:4]:
            if net.upper() not in outside and net not in nets:
                nets.append(net)
    return [f"Cw_{net} {net} {ground} {{0.15f*wire_scale*cap_scale}}" for net in nets]


def kit_cells(names):
    """Kit standard cells with their parasitic subcircuits, devices renamed for the OSDI model."""
    blocks = _kit_subcircuits()
    wanted, order = list(names), []
    while wanted:
        name = wanted.pop()
        if name in order:
            continue
        if name not in blocks:
            raise SimulationError(f"kit cell {name} is not in {KIT_LIBRARY}")
        order.append(name)
        for line in blocks[name].splitlines():
            for ref in re.findall(r"(PM_\S+)", line):
                if ref in blocks and ref not in order:
                    wanted.append(ref)
    out = []
    for name in order:
        body = re.sub(r"^M(\S+)", r"NM\1", blocks[name], flags=re.M)
        # BSIM-CMG takes fins, not a width
        body = re.sub(r"^(NM.*?)\s+W=\S+", r"\1", body, flags=re.M)
        out.append(body)
    return "\n".join(out) + "\n"


def spiceinit(folder):
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    Path(folder, ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {osdi}\n")


def run(deck, folder, name="deck", minutes=30, cpu=False):
    """Runs ngspice in batch on a deck text; returns the log text (and its CPU seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        spiceinit(folder)
        env["SPICE_USERINIT_DIR"] = str(folder)
    log = folder / f"{name}.log"
    # The run's own rusage, from wait4, so that runs made side by side from threads do not
    # count each other's CPU time
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=env,
                                   stdout=stream, stderr=subprocess.STDOUT)
        expired = threading.Event()

        def expire():
            expired.set()
            process.kill()

        timer = threading.Timer(minutes * 60, expire)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise SimulationError(f"ngspice ran past {minutes} minutes on {path}")
    seconds = usage.ru_utime + usage.ru_stime
    text = log.read_text()
    check_log(text, path)
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited {process.returncode} on {path}; see {log}")
    return (text, seconds) if cpu else text


FATAL = re.compile(r"(?i)(^error|\berror:|timestep too small|"
                   r"simulation\(s\) aborted|no such vector|unknown subckt|"
                   r"could not find|cannot compute|measure .* failed|"
                   r"meas\w*\s+.*\s+failed)", re.M)


def check_log(text, path="deck"):
    bad = [line for line in text.splitlines() if FATAL.search(line)]
    if bad:
        raise SimulationError(f"ngspice reported a failure on {path}: {bad[0].strip()}")


def read_raw(path):
    """Reads an ngspice binary or ASCII raw file into a dict of arrays (real transient only)."""
    data = Path(path).read_bytes()
    header_end = data.find(b"Binary:\n")
    binary = header_end >= 0
    if not binary:
        header_end = data.find(b"Values:\n")
        if header_end < 0:
            raise SimulationError(f"{path} is not an ngspice raw file")
    header = data[:header_end].decode("latin-1").splitlines()
    fields, names = {}, []
    reading = False
    for line in header:
        if reading:
            parts = line.split()
            if len(parts) >= 3:
                names.append(parts[1])
            continue
        if line.startswith("Variables:"):
            reading = True
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    count = int(fields.get("no. variables", 0))
    points = int(fields.get("no. points", 0))
    if "complex" in fields.get("flags", ""):
        raise SimulationError(f"{path}: complex raw files are not read here")
    if count == 0 or len(names) != count:
        raise SimulationError(f"{path}: garbled variable list")
    if binary:
        body = data[header_end + len(b"Binary:\n"):]
        values = np.frombuffer(body, dtype="<f8", count=count * points)
        if values.size != count * points:
            raise SimulationError(f"{path}: truncated, {values.size} of {count * points} values")
        table = values.reshape(points, count)
    else:
        tokens = data[header_end + len(b"Values:\n"):].decode("latin-1").split()
        numbers = [float(token) for index, token in enumerate(tokens)
                   if index % (count + 1) != 0]
        if len(numbers) != count * points:
            raise SimulationError(f"{path}: truncated ASCII values")
        table = np.array(numbers).reshape(points, count)
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def bench_netlist(corner, cells):
    """Header and leaf cells as the sign-off tool hands them to a command bench.

    Outside the tool, the corner header is made here and the cells are read from analog/.
    """
    header_path = os.environ.get("SIGNOFF_HEADER")
    header = Path(header_path).read_text() if header_path else corner_header(corner)
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    if netlist_path:
        return header + Path(netlist_path).read_text()
    return header + cells_text([f"analog/{name}.sp" for name in cells])


def cells_text(paths):
    """Cell files pasted into one deck, with their relative includes made absolute."""
    out = []
    for path in paths:
        path = Path(ROOT, path)
        text = re.sub(r"^(\.include\s+)(?![/$])(\S+)",
                      lambda match: match.group(1) + str(path.parent / match.group(2).strip("'\"")),
                      path.read_text(), flags=re.M | re.I)
        out.append(text + "\n")
    return "".join(out)
