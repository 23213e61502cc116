"""Batch ngspice runs on the IHP SG13G2 kit, one thread each, with the raw output read back."""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"


class SpiceError(RuntimeError):
    """An ngspice run that failed, or whose output cannot be read."""


# CORNERS

@dataclass(frozen=True)
class Corner:
    mos: str
    res: str
    cap: str
    temp: float


CORNERS = {
    "tt": Corner("mos_tt", "res_typ", "cap_typ", 27),
    "ss_cold": Corner("mos_ss", "res_wcs", "cap_wcs", -40),
    "ff_hot": Corner("mos_ff", "res_bcs", "cap_bcs", 85),
    "sf_hot": Corner("mos_sf", "res_typ", "cap_typ", 85),
    "fs_cold": Corner("mos_fs", "res_typ", "cap_typ", -40),
}


def corner_lines(name):
    if name not in CORNERS:
        raise SpiceError(f"unknown corner {name!r}, the corners are {', '.join(CORNERS)}")
    corner = CORNERS[name]
    return [f".lib cornerMOShv.lib {corner.mos}",
            f".lib cornerRES.lib {corner.res}",
            f".lib cornerCAP.lib {corner.cap}",
            f".temp {corner.temp:g}"]


def kit_spiceinit(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SpiceError(f"the kit {kit} has no ngspice .spiceinit under PDK_ROOT ({path})")
    return path


def workers():
    """One worker a core that this process may use."""
    return max(1, len(os.sched_getaffinity(0)))


# RAW FILES

@dataclass
class Plot:
    name: str
    vectors: dict

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise SpiceError(f"the plot {self.name!r} has no vector {name} "
                             f"(it has {', '.join(self.vectors)})")
        return self.vectors[key]


def read_raw(path):
    """Every plot of an ngspice raw file, binary or ASCII."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no raw file {path}")
    data = path.read_bytes()
    if not data:
        raise SpiceError(f"{path} is empty")
    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(path, data, position)
        plots.append(plot)
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" "):
            position += 1
    return plots


def _read_plot(path, data, position):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise SpiceError(f"{path}: the header ends before its data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("\t") or line.startswith(" "):
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit():
                raise SpiceError(f"{path}: cannot read the variable line {line!r}")
            names.append(fields[1].lower())
            continue
        key, colon, value = line.partition(":")
        key = key.strip()
        if key in ("Binary", "Values"):
            break
        if key == "Variables":
            continue
        if not colon:
            raise SpiceError(f"{path}: cannot read the header line {line!r}")
        header[key] = value.strip()

    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: the header gives no variable or point count") from None
    if count != len(names) or count == 0:
        raise SpiceError(f"{path}: the header lists {len(names)} variables but counts {count}")
    complex_data = "complex" in header.get("Flags", "")
    width = 2 if complex_data else 1

    if key == "Binary":
        size = points * count * width * 8
        if len(data) - position < size:
            raise SpiceError(f"{path}: truncated, {len(data) - position} bytes of data where "
                             f"{points} points need {size}")
        values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
        position += size
        values = values.reshape(points, count * width)
        if complex_data:
            values = values[:, 0::2] + 1j * values[:, 1::2]
    else:
        values, position = _read_ascii(path, data, position, points, count, complex_data)

    vectors = {name: np.array(values[:, index]) for index, name in enumerate(names)}
    return Plot(header.get("Plotname", ""), vectors), position


def _read_ascii(path, data, position, points, count, complex_data):
    lines = data[position:].decode("latin-1").split("\n")
    values = np.empty((points, count), dtype=complex if complex_data else float)
    used = 0
    tokens = []
    for line in lines:
        used += len(line) + 1
        if line.strip():
            tokens.append(line.split())
        if len(tokens) == points * count:
            break
    if len(tokens) < points * count:
        raise SpiceError(f"{path}: truncated, {len(tokens)} ASCII values where {points * count} are needed")
    for index, fields in enumerate(tokens):
        text = fields[-1]
        try:
            if complex_data:
                real, imag = text.split(",")
                value = complex(float(real), float(imag))
            else:
                value = float(text)
        except ValueError:
            raise SpiceError(f"{path}: cannot read the value {text!r}") from None
        values[index // count, index % count] = value
    return values, position + used


# RUNS

ERROR_LINES = re.compile(
    r"\berror\b|\.meas.*\bfailed\b|measure.*\bfailed\b|non-existent node|timestep too small"
    r"|simulation\(s\) aborted|no \.measure possible|unknown (?:subckt|model)|could not find",
    re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


@dataclass
class Result:
    folder: Path
    output: str
    cpu_seconds: float
    plots: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)

    def plot(self, name="Transient Analysis"):
        for plot in self.plots:
            if plot.name.lower() == name.lower():
                return plot
        raise SpiceError(f"{self.folder}: no {name} in the raw file")


def run(deck, folder, raw=True, files=None, targets=(), kit=KIT):
    """Run deck (the text of a SPICE deck) alone in folder on one thread.

    files maps names in the folder to the text of the files that the deck includes. Every net in
    targets must exist in the deck. With raw=True ngspice writes every saved vector to out.raw,
    which is read back. Figures are the lines of the form name = value that the run prints.
    """
    folder = Path(folder)
    spiceinit = kit_spiceinit(kit).read_text()
    executable = shutil.which("ngspice")
    if executable is None:
        raise SpiceError("ngspice is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    raw_path = folder / "out.raw"
    raw_path.unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    (folder / "deck.sp").write_text(deck)
    if targets:
        check_targets(folder / "deck.sp", targets)

    command = [executable, "-b"] + (["-r", raw_path.name] if raw else []) + ["deck.sp"]
    environment = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    log_path = folder / "ngspice.log"
    with open(log_path, "wb") as log:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    output = log_path.read_text(errors="replace")

    for line in output.splitlines():
        if ERROR_LINES.search(line):
            raise SpiceError(f"{folder}: ngspice said: {line.strip()}")
    if process.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited with code {process.returncode}")

    result = Result(folder=folder, output=output, cpu_seconds=usage.ru_utime + usage.ru_stime)
    for line in output.splitlines():
        found = FIGURE_LINE.match(line)
        if found:
            result.figures[found.group(1).lower()] = float(found.group(2))
    if raw:
        result.plots = read_raw(raw_path)
        if not result.plots:
            raise SpiceError(f"{folder}: the raw file holds no plot")
    return result


def run_many(jobs, count=None):
    """Run each job, a dict of the arguments of run, in a folder of its own, one worker a core."""
    folders = [Path(job["folder"]).resolve() for job in jobs]
    if len(set(folders)) != len(folders):
        raise SpiceError("two runs share one run folder")
    with ThreadPoolExecutor(max_workers=count or workers()) as pool:
        futures = [pool.submit(run, **job) for job in jobs]
        return [future.result() for future in futures]


# NETS OF A DECK

NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2,
               "e": 4, "g": 4, "m": 4, "s": 4, "w": 2, "j": 3, "q": 3, "k": 0}


def logical_lines(path, seen=frozenset()):
    """The lines of a deck in lower case, continuations joined, includes read in, comments and control blocks left out."""
    path = Path(path).resolve()
    if path in seen:
        raise SpiceError(f"{path} includes itself")
    if not path.is_file():
        raise SpiceError(f"the deck includes {path}, which does not exist")
    lines = []
    in_control = False
    for raw_line in path.read_text(errors="replace").splitlines():
        line = raw_line.split(";")[0]
        line = re.split(r"\s\$\s", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        lower = line.lower()
        if lower.startswith(".control"):
            in_control = True
            continue
        if lower.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if line.startswith("+"):
            if not lines:
                raise SpiceError(f"{path}: a continuation line opens the file")
            lines[-1] = lines[-1] + " " + lower[1:].strip()
            continue
        if lower.startswith((".include", ".inc ")):
            target = line.split(None, 1)[1].strip().strip("'\"")
            lines.extend(logical_lines(path.parent / target, seen | {path}))
            continue
        lines.append(lower)
    return lines


def _element_nodes(tokens):
    name = tokens[0]
    kind = name[0]
    if kind == "x":
        positional = []
        for token in tokens[1:]:
            if "=" in token:
                break
            positional.append(token)
        if not positional:
            raise SpiceError(f"the instance {name} names no subcircuit")
        return positional[:-1], positional[-1]
    if kind not in NODE_COUNTS:
        raise SpiceError(f"cannot read the nodes of {name}")
    return tokens[1:1 + NODE_COUNTS[kind]], None


def nets(deck_path):
    """Every net of a deck, inner nets of its own subcircuits as instance.net, in lower case."""
    lines = logical_lines(deck_path)
    subcircuits = {}
    top = []
    current = None
    for line in lines:
        tokens = line.replace("(", " ").replace(")", " ").split() if line.startswith(".") else line.split()
        if tokens[0] == ".subckt":
            pins = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            current = (tokens[1], pins, [])
            continue
        if tokens[0] == ".ends":
            if current is None:
                raise SpiceError(f"{deck_path}: .ends without .subckt")
            subcircuits[current[0]] = current
            current = None
            continue
        if line.startswith("."):
            continue
        (current[2] if current else top).append(tokens)
    if current is not None:
        raise SpiceError(f"{deck_path}: .subckt {current[0]} has no .ends")

    def collect(elements, prefix, depth):
        found = set()
        for tokens in elements:
            nodes, model = _element_nodes(tokens)
            found.update(prefix + node for node in nodes)
            if model in subcircuits and depth < 20:
                _, pins, body = subcircuits[model]
                if len(pins) != len(nodes):
                    raise SpiceError(f"{tokens[0]} joins {len(nodes)} nets, {model} has {len(pins)} pins")
                inner = collect(body, "", depth + 1) - set(pins)
                found.update(f"{prefix}{tokens[0]}.{node}" for node in inner)
        return found

    return collect(top, "", 0)


def check_targets(deck_path, targets):
    """Stop when a probe or .ic target is not a net of the deck (ngspice would only warn)."""
    known = nets(deck_path)
    missing = sorted({target.lower() for target in targets} - known)
    if missing:
        raise SpiceError(f"{deck_path}: no net {', '.join(missing)} in the netlist")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2 or arguments[0] != "corner":
        print("usage: python -m micawave.ngspice corner NAME", file=sys.stderr)
        return 2
    try:
        print("\n".join(corner_lines(arguments[1])))
    except SpiceError as error:
        print(f"micawave.ngspice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
