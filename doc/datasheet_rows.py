import csv
import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGS = ("reeva", "ota", "capbank")

# Where each bench's figures come from. The column benches simulate the extractions
# of the ota, the cmfb and the capacitor array, and every other cell from its schematic.
COLUMN = "transistors, core extracted"
SOURCES = {
    "model": "model against the extracted transistors",
    "logic": "RTL in Icarus",
    "reset": "RTL in Icarus",
    "flow": "routed logic, stock flow",
    "rules": "drawn layouts",
    "ota_gain": "transistors, all four cells extracted",
    "capbank": "extracted array",
}


def specs(name):
    rows = []
    for path in (f"signoff/{name}.limits.toml", f"signoff/{name}.toml"):
        full = os.path.join(ROOT, path)
        if os.path.exists(full):
            with open(full, "rb") as handle:
                rows += tomllib.load(handle).get("spec", [])
    return rows


def read_values(run):
    values = {}
    for name in CONFIGS:
        path = os.path.join(run, name, "spec", "values.csv")
        if not os.path.exists(path):
            sys.exit(f"error: {path} is missing")
        with open(path, newline="") as handle:
            for line in csv.DictReader(handle):
                values.setdefault((name, line["row"]), []).append((line["where"], float(line["value"])))
    return values


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) or "reported"


def worst(row, found):
    """The value nearest its limit, with its margin as the share of the limit."""
    def margin(value):
        gaps = []
        if "min" in row:
            gaps.append(value - row["min"])
        if "max" in row:
            gaps.append(row["max"] - value)
        return min(gaps) if gaps else 0.0
    where, value = min(found, key=lambda item: margin(item[1]))
    return where, value, margin(value)


def main():
    arguments = [a for a in sys.argv[1:] if a != "--markdown"]
    markdown = "--markdown" in sys.argv
    if len(arguments) != 1:
        sys.exit("usage: datasheet_rows.py [--markdown] SIGNOFF_RUN_FOLDER  (build/signoff of a whole run)")
    values = read_values(arguments[0])
    header = ["row", "limit", "tt", "worst", "margin", "where", "source"]
    if markdown:
        print("| " + " | ".join(header) + " |\n|" + "---|" * len(header))
    else:
        print(".. list-table::\n   :header-rows: 1\n   :widths: 18 14 12 12 12 14 18\n")
        print("   * - " + "\n     - ".join(header))
    for name in CONFIGS:
        for row in specs(name):
            bench = row["figure"].split(".")[0]
            found = values.get((name, row["name"]))
            unit = row.get("unit", "")
            limited = "min" in row or "max" in row
            label = row["name"] + (" (stretch)" if row.get("stretch") and limited else "")
            if not found:
                cells = [label, limit_text(row), "", "not measured", "", "", ""]
            elif not limited:
                # reported rows: the spread over every corner and sample
                low, high = min(v for _, v in found), max(v for _, v in found)
                typical = [v for where, v in found if where.split()[0].rstrip(",") == "tt"]
                spread = f"{typical[0]:.5g}" if len(typical) == 1 else (
                    f"{min(typical):.5g} to {max(typical):.5g}" if typical else "")
                what = row.get("statistic", "")
                cells = [label, "reported" + (f" ({what})" if what else ""), spread,
                         f"{low:.5g} to {high:.5g} {unit}".strip(), "",
                         f"{len(found)} " + ("corners" if what else "runs"), SOURCES.get(bench, COLUMN)]
            else:
                typical = [item for item in found if item[0].split()[0] == "tt"]
                where, value, gap = worst(row, found)
                typical = [worst(row, typical)[1]] if typical else []
                cells = [label, f"{limit_text(row)} {unit}".strip(),
                         f"{typical[0]:.5g}" if typical else "",
                         f"{value:.5g} {unit}".strip(),
                         f"{gap:.3g} {unit}".strip() if ("min" in row or "max" in row) else "",
                         where, SOURCES.get(bench, COLUMN)]
            if markdown:
                print("| " + " | ".join(cells) + " |")
            else:
                print("   * - " + "\n     - ".join(cells))


if __name__ == "__main__":
    main()
