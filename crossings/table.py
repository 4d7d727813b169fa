"""Table of the crossing runs: one line a row, one column a crossing, misses marked."""

import csv
import sys
import tomllib

LIMIT_FILES = ["signoff/tia.limits.toml", "signoff/tia.toml"]


def limits():
    bounds = {}
    for path in LIMIT_FILES:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                bounds[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""),
                                        spec.get("stretch", False))
    return bounds


def main(path):
    bounds = limits()
    values = {}
    places = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SystemExit(f"error: {path} has no row, where and value columns")
        for record in reader:
            where = record["where"]
            if where not in places:
                places.append(where)
            values[(record["row"], where)] = float(record["value"])
    if not values:
        raise SystemExit(f"error: {path} holds no figure")

    rows = [name for name in bounds if any((name, where) in values for where in places)]
    print("| Row | Limit | " + " | ".join(places) + " |")
    print("|---|---|" + "---|" * len(places))
    for name in rows:
        low, high, unit, stretch = bounds[name]
        limit = " ".join(part for part in [f"≥ {low}" if low is not None else "",
                                           f"≤ {high}" if high is not None else "", unit] if part)
        cells = []
        for where in places:
            value = values.get((name, where))
            if value is None:
                cells.append("no figure")
                continue
            missed = (low is not None and value < low) or (high is not None and value > high)
            mark = " (stretch)" if missed and stretch else " **miss**" if missed else ""
            cells.append(f"{value:.4g}{mark}")
        print(f"| {name} | {limit} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: table.py VALUES_CSV")
    main(sys.argv[1])
