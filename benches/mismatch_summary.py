import csv
import sys
from collections import defaultdict
from pathlib import Path

RANGE_UNITS = 15


def main():
    values, corner = Path(sys.argv[1]), sys.argv[2]
    if not values.exists():
        raise SystemExit(f"{values} is missing, so the mismatch run did not finish")
    rows = defaultdict(list)
    with open(values, newline="") as stream:
        for row in csv.DictReader(stream):
            if row["where"].startswith(f"{corner} ") or row["where"].startswith(f"{corner},"):
                rows[row["row"]].append((row["where"], float(row["value"])))

    def single(name):
        found = rows.get(name, [])
        if len(found) != 1:
            raise SystemExit(f"{values} holds {len(found)} values of {name} at {corner}, not one")
        return found[0][1]

    sigma = single("offset_sigma_untrimmed")
    unit_use, unit_search = single("trim_unit_use"), single("trim_unit_search")
    spread = single("trim_carry_spread")
    carries = rows.get("trim_carry_step", [])
    if not carries:
        raise SystemExit(f"{values} holds no carry step at {corner}")

    print(f"corner {corner}, {len(carries)} seeds")
    print(f"offset sigma before trim   {sigma:.3f} mV")
    print(f"mean unit at use           {unit_use:.3f} mV")
    print(f"mean unit at 1.2 V, 27 C   {unit_search:.3f} mV")
    print(f"trim range                 {RANGE_UNITS * unit_use / sigma:.2f} sigma")
    print(f"carry step sigma/mean      {spread:.3f}")
    print("carry step of each seed, mV")
    for where, value in sorted(carries, key=lambda item: int(item[0].split()[-1])):
        print(f"  {where:20s} {value:.4f}")


if __name__ == "__main__":
    main()
