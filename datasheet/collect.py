import argparse
import csv
import re
import shutil
import subprocess
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$", re.I | re.M)


def figures(spec):
    """Every 'name = number' line that a bench printed, by bench and run folder."""
    rows = []
    for log in sorted(spec.glob("*/*/*.log")):
        if log.name not in ("command.log", "run.log"):
            continue
        for name, value in FIGURE.findall(log.read_text(errors="replace")):
            rows.append((log.parent.parent.name, log.parent.name, name.lower(), value))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="words that name the run, such as 'clean-clone CI run'")
    parser.add_argument("--build", default=str(ROOT / "build"), help="the build folder of that run")
    args = parser.parse_args()
    target = ROOT / "doc" / "results"
    target.mkdir(parents=True, exist_ok=True)

    build = Path(args.build)
    for name in ("virta", "comparator"):
        values = build / "signoff" / name / "spec" / "values.csv"
        if not values.is_file():
            raise SystemExit(f"{values} is missing; a whole signoff run of signoff/{name}.toml makes it")
        shutil.copyfile(values, target / f"{name}_rows.csv")
        with open(target / f"{name}_figures.csv", "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["bench", "where", "name", "value"])
            writer.writerows(figures(build / "signoff" / name / "spec"))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=build.parent, capture_output=True, text=True).stdout.strip()
    (target / "run.txt").write_text(f"{args.run} of commit {commit or 'unknown'}, collected {date.today().isoformat()}\n")


if __name__ == "__main__":
    main()
