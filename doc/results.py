import argparse
import csv
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CORNERS = ["tt", "slow", "fast"]

# WHERE A FIGURE COMES FROM
# Benches named here run something other than the whole DAC on the extracted core.
SOURCES = {
    "model": "model",
    "logic": "RTL",
    "flow": "routed logic",
    "array_static": "extracted",
    "protection_core": "extracted",
    "bias_point": "extracted",
    "driver_crossing": "extracted",
}
WHOLE_DAC = "extracted core"


class ResultsError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    config: str
    name: str
    figure: str
    about: str
    limit: str
    unit: str
    stretch: bool


# LIMITS
def read_rows(config_path):
    """Every [[spec]] row of a configuration and the files it includes, in file order."""
    config_path = Path(config_path)
    try:
        data = tomllib.loads(config_path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{config_path}: {error}")
    rows = []
    include = data.get("include")
    if include:
        rows += read_rows(config_path.parent.parent / include)
    name = config_path.stem.removesuffix(".limits")
    for spec in data.get("spec", []):
        bounds = []
        if "min" in spec:
            bounds.append(f"at least {spec['min']:g}")
        if "max" in spec:
            bounds.append(f"at most {spec['max']:g}")
        if not bounds:
            raise ResultsError(f"{config_path}: row {spec['name']} has no limit")
        rows.append(
            Row(
                config=name,
                name=spec["name"],
                figure=spec["figure"],
                about=spec.get("about", spec["name"]),
                limit=" and ".join(bounds),
                unit=spec.get("unit", ""),
                stretch=bool(spec.get("stretch", False)),
            )
        )
    return rows


# FIGURES
def read_values(path):
    """Figures of one run by row and corner: (least, greatest, netlist)."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = {"row", "where", "value", "netlist"} - set(reader.fieldnames or [])
            if missing:
                raise ResultsError(f"{path}: no column {', '.join(sorted(missing))}")
            for record in reader:
                corner = record["where"].split()[0]
                try:
                    value = float(record["value"])
                except ValueError:
                    raise ResultsError(f"{path}: row {record['row']} reads {record['value']!r}")
                key = (record["row"], corner)
                least, greatest, _ = values.get(key, (value, value, record["netlist"]))
                values[key] = (min(least, value), max(greatest, value), record["netlist"])
    except OSError as error:
        raise ResultsError(f"{path}: {error.strerror}")
    return values


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1:
        return f"{value:.4g}"
    return f"{value:.2g}"


def cell(values, row, corner):
    found = values.get((row.name, corner))
    if found is None:
        return ""
    least, greatest, _ = found
    if number(least) == number(greatest):
        return number(least)
    return f"{number(least)} to {number(greatest)}"


def source(row):
    bench = row.figure.split(".")[0]
    return SOURCES.get(bench, WHOLE_DAC)


def table(configs):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 34 13 6 11 11 11 14",
        "",
        "   * - row",
        "     - limit",
        "     - unit",
        "     - typical",
        "     - slow",
        "     - fast",
        "     - from",
    ]
    for config_path, values_path in configs:
        values = read_values(values_path)
        for row in read_rows(config_path):
            cells = [cell(values, row, corner) for corner in CORNERS]
            if not any(cells):
                raise ResultsError(f"{values_path}: no figure for row {row.name}")
            about = (row.about[0].upper() + row.about[1:]).replace("|", "\\|")
            limit = row.limit + (", stretch" if row.stretch else "")
            lines += [f"   * - {about} (``{row.config}:{row.name}``)", f"     - {limit}", f"     - {row.unit}"]
            lines += [f"     - {text}".rstrip() for text in cells]
            lines.append(f"     - {source(row)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/results.py")
    parser.add_argument("--run", required=True, help="the run's name for the table's caption")
    parser.add_argument("pairs", nargs="+", help="CONFIG.toml=values.csv for each configuration")
    arguments = parser.parse_args(argv)
    try:
        configs = []
        for pair in arguments.pairs:
            if "=" not in pair:
                raise ResultsError(f"{pair}: expected CONFIG.toml=values.csv")
            configs.append(tuple(pair.split("=", 1)))
        lines = [
            f".. Generated by doc/results.py from the values of {arguments.run}.",
            "",
            *table(configs),
        ]
    except ResultsError as error:
        print(f"results: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
