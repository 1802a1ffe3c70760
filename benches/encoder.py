import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ENCODER = ROOT / "rtl" / "encoder.sv"
MODEL = ROOT / "model" / "flash_adc_model.sv"
TIMEOUT_S = 120


class BenchError(Exception):
    pass


def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} took longer than {TIMEOUT_S} s, see {folder / log}")
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {folder / log}\n{result.stderr[-2000:]}")
    return result.stdout


def figures(text, names, log):
    """The one integer printed under each name. A missing, repeated or unreadable figure is an error."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(values) != 1 or not values[0].isdigit():
            raise BenchError(f"{log}: expected one '{name} = N' line, found {values}")
        found[name] = int(values[0])
    if "$finish called" not in text:
        raise BenchError(f"{log}: the bench did not reach its end")
    return found


def simulate(folder, name, top, sources, names):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *map(str, sources)], folder, f"{name}.compile.log")
    text = run(["vvp", "-n", str(image)], folder, f"{name}.log")
    return figures(text, names, f"{name}.log"), text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "encoder"))
    folder.mkdir(parents=True, exist_ok=True)

    bench_sources = [ENCODER, MODEL, ROOT / "benches" / "encoder" / "bench.sv"]
    reset_sources = [ENCODER, ROOT / "benches" / "encoder" / "reset_test.sv"]
    for path in bench_sources + reset_sources:
        if not path.is_file():
            raise BenchError(f"{path} is missing")

    bench, bench_text = simulate(folder, "bench", "encoder_bench", bench_sources,
                                 ["checks", "bubbled_periods", "unresolved_captures", "unresolved_failures", "failures"])
    reset, _ = simulate(folder, "reset_test", "encoder_reset_test", reset_sources,
                        ["checks", "unknown_outputs", "failures"])
    if min(bench["checks"], bench["bubbled_periods"], bench["unresolved_captures"], reset["checks"]) == 0:
        raise BenchError("a bench checked nothing")

    for line in bench_text.splitlines():
        if line.startswith(("mismatch", "unresolved THERM")):
            print(line)
    print(f"icarus_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.2f}")
    print(f"checked_codes = {bench['checks']}")
    print(f"bubbled_periods = {bench['bubbled_periods']}")
    print(f"unresolved_captures = {bench['unresolved_captures']}")
    print(f"unresolved_failures = {bench['unresolved_failures']}")
    # wrong known codes of the reset test count among the failures
    print(f"failures = {bench['failures'] + reset['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"encoder bench failed: {error}", file=sys.stderr)
        sys.exit(1)
