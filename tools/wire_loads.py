#!/usr/bin/env python3
"""Write doc/wire_loads.md from signoff's values.csv at wire = 1 and at wire = 2.

usage: tools/wire_loads.py "RUN AT WIRE 1" values1.csv "RUN AT WIRE 2" values2.csv [more wire = 2 csv ...]
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cavquad.limits.toml"
CONFIGURATION = ROOT / "signoff" / "cavquad.toml"
TARGET = ROOT / "doc" / "wire_loads.md"
CORNERS = ("tt", "ss", "ff")


def load_specs(limits=LIMITS, configuration=CONFIGURATION):
    """The locked rows, then the project's own rows of the configuration."""
    own = [dict(spec, own=True) for spec in tomllib.loads(Path(configuration).read_text()).get("spec", [])]
    return tomllib.loads(Path(limits).read_text())["spec"] + own


def place(where):
    """A run's place without the swept wire load, so that both loads' figures meet: 'tt duty_in=45 wire=2.0'."""
    return " ".join(word for word in where.split() if not word.startswith("wire="))


def order(where):
    corner = where.split()[0] if where else ""
    return (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), where)


def read_values(paths):
    """row -> corner -> value, from one or more values.csv files; a row given twice at a corner fails."""
    values = {}
    for path in paths:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise ValueError(f"{path}: not a signoff values.csv")
            for line in reader:
                if not line["value"]:
                    continue
                corner = place(line["where"])
                if corner in values.setdefault(line["row"], {}):
                    raise ValueError(f"{path}: {line['row']} at {corner} given twice")
                values[line["row"]][corner] = float(line["value"])
    return values


def margin(spec, value):
    """Distance to the nearer bound, positive when met, in the row's unit and in % of that bound."""
    found = []
    if "min" in spec:
        found.append((value - spec["min"], spec["min"]))
    if "max" in spec:
        found.append((spec["max"] - value, spec["max"]))
    if not found:
        raise ValueError(f"{spec['name']} has no bound")
    distance, bound = min(found)
    share = 100 * distance / abs(bound) if bound else float("nan")
    return distance, share


def margin_text(distance, share):
    """A margin in the row's unit, with its share of the bound where the bound is not zero."""
    return f"{distance:+.3g}" if share != share else f"{distance:+.3g} ({share:+.1f}%)"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts) + (f" {spec['unit']}" if spec.get("unit") else "")


def bounded(spec):
    return "min" in spec or "max" in spec


def table(specs, first, second):
    lines = ["| Row | Limit | Where | wire = 1 | margin | wire = 2 | margin |", "|---|---|---|---|---|---|---|"]
    for spec in specs:
        name = spec["name"]
        if spec.get("stretch") or not bounded(spec) or name not in second:
            continue
        label = name + (" (project row)" if spec.get("own") else "")
        for where in sorted(set(first.get(name, {})) | set(second[name]), key=order):
            cells = []
            for values in (first, second):
                value = values.get(name, {}).get(where)
                if value is None:
                    cells += ["not run", ""]
                else:
                    distance, share = margin(spec, value)
                    cells += [f"{value:.4g}", margin_text(distance, share)]
            lines.append(f"| {label} | {limit_text(spec)} | {where} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def least(specs, values):
    """Each bounded row's least margin over its places, as (row, place, value, distance, share)."""
    found = []
    for spec in specs:
        name = spec["name"]
        if spec.get("stretch") or not bounded(spec) or name not in values:
            continue
        where, value = min(values[name].items(), key=lambda item: margin(spec, item[1])[0])
        found.append((name, where, value) + margin(spec, value))
    return found


def least_table(specs, first, second):
    lines = ["| Row | Limit | Least margin at wire = 1 | Least margin at wire = 2 |", "|---|---|---|---|"]
    worst = [{name: (where, distance, share) for name, where, _, distance, share in least(specs, values)}
             for values in (first, second)]
    for spec in specs:
        if spec["name"] not in worst[1]:
            continue
        cells = []
        for found in worst:
            if spec["name"] in found:
                where, distance, share = found[spec["name"]]
                cells.append(f"{margin_text(distance, share)} at {where}")
            else:
                cells.append("not run")
        lines.append(f"| {spec['name']} | {limit_text(spec)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 5:
        sys.exit(__doc__)
    first_run, first_path, second_run, second_paths = argv[1], argv[2], argv[3], argv[4:]
    specs = load_specs()
    first, second = read_values([first_path]), read_values(second_paths)
    text = [
        "# Doubled wire loads",
        "",
        "Generated by `tools/wire_loads.py` from signoff's values.csv of two runs; do not edit by hand.",
        "",
        f"- wire = 1: {first_run}.",
        f"- wire = 2: {second_run}.",
        "",
        "Every figure is from the schematic. A margin is the distance to the nearer bound, positive when the row",
        "is met, in the row's unit and in % of that bound. Rows whose bench was not run at wire = 2 are left out,",
        "and so are the stretch rows and the rows without a bound.",
        "",
        "## Least margins",
        "",
        least_table(specs, first, second),
        "",
        "## Every place",
        "",
        table(specs, first, second),
        "",
    ]
    TARGET.write_text("\n".join(text))


if __name__ == "__main__":
    main(sys.argv)
