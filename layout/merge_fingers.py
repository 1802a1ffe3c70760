import argparse
import re
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos$", re.I)


def merge(text):
    """The netlist with parallel MOS fingers of one size joined into one device of m copies.

    Fingers are parallel when they share gate, bulk, model, width and length, and their drain and
    source nets with those nets' junction areas, in either order. The first finger keeps its name
    and its orientation.
    """
    lines = re.sub(r"\n\+", " ", text).split("\n")
    kept, counts, index = [], {}, {}
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or fields[0][0] not in "xX" or not MOS.match(fields[5]):
            kept.append(line)
            continue
        params = dict(field.split("=", 1) for field in fields[6:])
        if "w" not in params or "l" not in params:
            raise ValueError(f"a MOS line without its width and length: {line}")
        if params.get("m", "1") != "1" or params.get("ng", "1") != "1":
            raise ValueError(f"a MOS line that is already multiplied: {line}")
        drain, gate, source, bulk = (field.lower() for field in fields[1:5])
        sides = frozenset([(drain, params.get("ad"), params.get("pd")), (source, params.get("as"), params.get("ps"))])
        key = (sides, gate, bulk, fields[5].lower(), params["w"], params["l"])
        if key in counts:
            counts[key] += 1
            continue
        counts[key] = 1
        index[key] = len(kept)
        kept.append(fields)
    for key, position in index.items():
        fields = kept[position]
        kept[position] = " ".join([*fields, f"m={counts[key]}"]) if counts[key] > 1 else " ".join(fields)
    return "\n".join(kept)


def main():
    parser = argparse.ArgumentParser(description="join the parallel fingers of an extracted netlist")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args()
    args.target.write_text(merge(args.source.read_text()))


if __name__ == "__main__":
    main()
