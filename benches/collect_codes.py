import csv
import re
import sys
from pathlib import Path


def main():
    runs, target = Path(sys.argv[1]), Path(sys.argv[2])
    rows = []
    for folder in sorted(runs.iterdir()):
        log = folder / "command.log"
        text = log.read_text() if log.exists() else ""
        found = dict(re.findall(r"(?m)^(trim_code|offset_before_mv|residual_signed_mv) = (\S+)$", text))
        if len(found) != 3:
            raise SystemExit(f"{log} holds no complete trim result")
        rows.append([folder.name, int(found["trim_code"]), found["offset_before_mv"], found["residual_signed_mv"]])
    if not rows:
        raise SystemExit(f"{runs} holds no trim run")
    target.parent.mkdir(parents=True, exist_ok=True)
    with open(target, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["run", "code", "offset_before_mv", "residual_mv"])
        table.writerows(rows)
    print(f"{len(rows)} codes written to {target}")


if __name__ == "__main__":
    main()
