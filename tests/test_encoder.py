import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VVP = ROOT / "build" / "encoder.vvp"
VDD = 1.2
PERIOD = 20e-9


def read_vectors():
    reset_falls = []
    expected = []
    previous_reset = None
    for line in (CASES / "encoder_vectors.txt").read_text().splitlines():
        check = re.match(r"\* expect (\S+)n (\d+)$", line)
        if check:
            expected.append((float(check.group(1)) * 1e-9, int(check.group(2))))
            continue
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        time = float(fields[0].rstrip("n")) * 1e-9
        reset = fields[1] == "1s"
        if previous_reset and not reset:
            reset_falls.append(time)
        previous_reset = reset
    return expected, reset_falls


def run_deck(directory, build=ROOT / "build"):
    """Run the vector deck in directory, with the encoder linked from build. Returns ngspice's exit code and log."""
    include = directory / "encoder.sp"
    include.write_text((ROOT / "spice" / "encoder.sp").read_text().replace("$ROOT", str(ROOT)))

    deck = (CASES / "encoder.sp").read_text()
    deck = deck.replace("$ROOT/spice/encoder.sp", str(include)).replace("$ROOT/build", str(build))
    (directory / "deck.sp").write_text(deck.replace("$ROOT", str(ROOT)))

    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=directory,
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def codes(directory):
    table = np.loadtxt(directory / "encoder_codes.txt", skiprows=1)
    return table[:, 0], table[:, 1:6]


def test_codes_after_each_edge(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    assert VVP.is_file(), f"{VVP} is missing, run make build/encoder.vvp"
    expected, reset_falls = read_vectors()
    assert len(expected) == 51

    exit_code, log = run_deck(tmp_path)
    assert exit_code == 0, log[-3000:]
    assert not re.search(r"error|unable to open|cannot open|d_cosim failed|mismatched", log, re.I), log[-3000:]
    time, bits = codes(tmp_path)

    # levels and codes
    failures = []
    for when, code in expected:
        levels = np.array([np.interp(when, time, bits[:, b]) for b in range(5)])
        assert np.all((levels < 0.1 * VDD) | (levels > 0.9 * VDD)), (when, levels)
        measured = int(sum(1 << b for b in range(5) if levels[b] > 0.5 * VDD))
        if measured != code:
            failures.append((round(when * 1e9, 1), code, measured))
    assert failures == []

    # changes only after a rising edge or a reset
    for b in range(5):
        high = bits[:, b] > 0.5 * VDD
        for index in np.flatnonzero(high[1:] != high[:-1]):
            when = time[index + 1]
            after_edge = (when % PERIOD) < 1e-9
            after_reset = any(0 <= when - fall < 1e-9 for fall in reset_falls)
            assert after_edge or after_reset, (b, when)


def test_a_missing_encoder_is_named(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    empty = tmp_path / "Empty" / "build"
    empty.mkdir(parents=True)
    run = tmp_path / "run"
    run.mkdir()

    exit_code, log = run_deck(run, build=empty)
    assert exit_code != 0
    assert f"error: {empty}/encoder.vvp is missing, make build/encoder.vvp builds it".lower() in log.lower(), log[-3000:]
