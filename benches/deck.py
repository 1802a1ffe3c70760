import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
# the shared library prefixes its lines with stdout or stderr
ERROR = re.compile(r"^(stderr )?\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                   r"unable to open|is not a valid|undefined parameter|too (few|many) parameters|doanalyses: .*fail",
                   re.I | re.M)
TEMPERATURE = re.compile(rf"Doing analysis at TEMP\s*=\s*({NUMBER})")


def inline(path, seen=()):
    """The deck's text with the project's own includes read in and $ROOT filled in, so that it runs from any folder."""
    path = Path(path).resolve()
    if path in seen:
        raise ValueError(f"{path} includes itself")
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        target = match and (path.parent / match[1]).resolve()
        if target and target.is_relative_to(ROOT) and target.exists():
            lines += inline(target, (*seen, path)).split("\n")
        else:
            lines.append(line)
    return "\n".join(lines)


def compose(deck, folder, params=None, header=None):
    """A runnable copy of a plain deck in folder: its title, the corner's header and cells, then its body."""
    title, _, body = inline(deck).partition("\n")
    header, netlist = header or os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    extra = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    text = f"{title}\n.include {header}\n.include {netlist}\n{body}"
    # params follow the deck's own, since the last definition wins
    text = re.sub(r"(?im)^\.end\s*$", extra.replace("\\", "\\\\") + ".end", text)
    target = Path(folder) / Path(deck).name
    target.write_text(text)
    return target


def run(deck, folder):
    """Run ngspice in batch in folder, and raise on any error it reports. Returns the log's text."""
    log = Path(folder) / (Path(deck).stem + ".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or (found := ERROR.search(text)):
        where = found[0] if done.returncode == 0 else f"exit code {done.returncode}"
        raise RuntimeError(f"ngspice failed on {deck} ({where}); see {log}")
    return text


def check_temperature(printed, expected):
    """Raise unless ngspice reported at least one analysis and ran every one at expected degrees C.

    printed is a log's text or a list of its lines.
    """
    text = printed if isinstance(printed, str) else "\n".join(printed)
    found = [float(value) for value in TEMPERATURE.findall(text)]
    if not found:
        raise RuntimeError(f"ngspice reported no analysis temperature, where {expected:g} C was asked for")
    wrong = [value for value in found if abs(value - expected) > 1e-3]
    if wrong:
        raise RuntimeError(f"ngspice ran {len(wrong)} of {len(found)} analyses at {wrong[0]:g} C, not {expected:g} C")
    return len(found)


def measures(text):
    """{name: value} of the 'name = number' lines that ngspice printed."""
    found = {}
    for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\b", text):
        found[name.lower()] = float(value)
    return found


def columns(path):
    """The time column and the value columns of a wrdata file, which repeats the time before each vector."""
    table = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    if not table or len({len(row) for row in table}) != 1 or len(table[0]) % 2:
        raise ValueError(f"{path} is not a wrdata table")
    data = np.array(table, dtype=float)
    return data[:, 0], [data[:, i] for i in range(1, data.shape[1], 2)]


def raw(path):
    """{name: values} of an ngspice binary raw file of real vectors, time among them."""
    data = Path(path).read_bytes()
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise ValueError(f"{path} is not a binary raw file")
    header = head.decode(errors="replace")
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)", header)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)", header)
    if not count or not points or "Flags: real" not in header:
        raise ValueError(f"{path} has no real vectors with their counts")
    count, points = int(count[1]), int(points[1])
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", header.partition("\nVariables:")[2])
    if len(names) != count or len(body) != 8 * count * points:
        raise ValueError(f"{path} holds {len(body)} bytes for {count} vectors of {points} points")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name.lower(): table[:, i] for i, name in enumerate(names)}


def codes(times, time, bits, vdd):
    """The output codes at times, from the waveforms of the code bits, least significant first."""
    return sum((np.interp(times, time, bit) > vdd / 2).astype(int) << i for i, bit in enumerate(bits))
