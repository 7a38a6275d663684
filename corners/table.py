import csv
import sys
from pathlib import Path


def pivot(folder):
    values = {}
    units = {}
    corners = []
    with open(folder / "values.csv", newline="") as table:
        for record in csv.DictReader(table):
            corner = record["where"].split()[0]
            if corner not in corners:
                corners.append(corner)
            values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
            units[record["row"]] = record["unit"]
    if not values:
        raise SystemExit(f"{folder / 'values.csv'}: no figures")
    return values, units, corners


def section(folder):
    values, units, corners = pivot(folder)
    lines = [f"## {folder.parent.name}", "",
             "| row | unit | " + " | ".join(corners) + " |",
             "|---" * (len(corners) + 2) + "|"]
    for row, by_corner in values.items():
        cells = [f"{max(by_corner[corner], key=abs):.4g}" if corner in by_corner else ""
                 for corner in corners]
        lines.append(f"| {row} | {units[row]} | " + " | ".join(cells) + " |")

    # Limits and verdicts as signoff printed them
    lines += ["", (folder / "table.md").read_text().strip()]
    return "\n".join(lines)


def main(folders):
    print("# Crossing runs\n")
    print("Written by `make corners` (corners/table.py) from the `signoff sim` runs of "
          "corners/sustain_sink.toml, corners/unit_array.toml and corners/protection.toml. "
          "A figure is the largest magnitude over the row's VDDH or temperature points at that "
          "corner. The second table of each section is signoff's own, with the limits and verdicts.\n")
    print("\n\n".join(section(Path(folder)) for folder in folders))


if __name__ == "__main__":
    main(sys.argv[1:])
