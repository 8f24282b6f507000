# =============================================================================
# datasheet.py  Results tables of the datasheet from a sign-off run
# =============================================================================
#
#   python3 -m sbpll.datasheet VALUES.csv RUN OUT.rst
#
# VALUES.csv is build/signoff/sbpll/spec/values.csv of a whole sign-off run and
# RUN names that run in the table's caption. The tables list figures as
# printed, with no verdict: signoff and the pending list give those.

import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

from .edges import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "sbpll.toml"
CORNERS = ("tt", "ss", "ff")

# where a bench's figures come from, where the cells it holds don't say
SOURCES = {
    "model": "model",
    "logic": "RTL, Icarus",
    "reset": "RTL, Icarus",
    "flow":  "routed layout",
    "loop":  "extracted ring, schematic, two-run fallback",
}

# the loop bench's settling runs take every band that the search can keep at N = 28,
# and its transistor runs the one of those bands that locks at the lowest VCTRL
KEPT_BANDS = {
    "lock_typical":      " (worst band that the search can keep at N = 28)",
    "lock_corners":      " (worst band that the search can keep at N = 28)",
    "power":             " (band that the search can keep at N = 28 with the lowest VCTRL)",
    "loop_power_budget": " (band that the search can keep at N = 28 with the lowest VCTRL)",
    "model_agreement":   " (band that the search can keep at N = 28 with the lowest VCTRL)",
}


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def load_rows(config=CONFIG):
    """Every [[spec]] row of the configuration and the files it includes, in order."""
    rows, seen = [], set()

    def read(path):
        path = Path(path)
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasurementError(f"cannot read {path}: {error}") from None
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            read(ROOT / include)
        rows.extend(data.get("spec", []))

    read(config)
    if not rows:
        raise MeasurementError(f"{config} holds no [[spec]] row")
    return rows


def load_values(path):
    """Figures of a run by row and corner, each a list over its mismatch samples and conditions."""
    values = defaultdict(lambda: defaultdict(list))
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise MeasurementError(f"{path} has no row, where and value columns")
            for line in reader:
                # a row's conditions (at = {...}) follow its corner as NAME=VALUE
                match = re.fullmatch(r"(tt|ss|ff)( sample \d+)?( \w+=[^\s=]+)*", line["where"].strip())
                if not match:
                    raise MeasurementError(f"{path}: unknown place {line['where']!r} for {line['row']}")
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise MeasurementError(f"{path}: {line['row']} has value {line['value']!r}") from None
                values[line["row"]][match.group(1)].append(value)
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    return values


def bench_cells(config=CONFIG):
    """Whether each bench of the configuration simulates the ring."""
    data = tomllib.loads(Path(config).read_text())
    library = data.get("library", {}).get("cells", [])
    holds = {}
    for bench in data.get("bench", []):
        if "cell" in bench:
            holds[bench["name"]] = "ring" in bench["cell"]
        elif "deck" in bench:
            deck = (ROOT / bench["deck"]).read_text()
            holds[bench["name"]] = "ring" in library and re.search(r"(?im)^x\S*\s.*\sring\s*$", deck) is not None
    return holds


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def number(value):
    return f"{value:.4g}"


def corner_figure(samples):
    """One figure, or the range over mismatch samples."""
    if not samples:
        return ""
    low, high = min(samples), max(samples)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    text = ", ".join(parts) or "printed"
    return f"{text} {unit}".strip()


def source(bench, holds_ring):
    if bench in SOURCES:
        return SOURCES[bench]
    if bench not in holds_ring:
        return "no bench of that name"
    if holds_ring.get(bench):
        return "extracted ring, schematic"
    return "schematic"


def table(rows, values, holds_ring, run):
    lines = [f"The following table gives every row of the specification and of the project, with the figure that "
             f"{run} printed at each corner. A range is the spread over the mismatch samples. An empty cell was "
             f"not measured at that corner.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 34 14 12 12 12 16",
             "",
             "   * - Row",
             "     - Limit",
             "     - tt",
             "     - ss",
             "     - ff",
             "     - Bench (source)"]
    for row in rows:
        bench = row["figure"].split(".", 1)[0]
        about = row.get("about", row["name"])
        about += KEPT_BANDS.get(row["name"], "")
        if row.get("stretch"):
            about += " (stretch)"
        lines += [f"   * - {about}", f"     - {limit_text(row)}"]
        lines += [f"     - {corner_figure(values.get(row['name'], {}).get(corner, []))}" for corner in CORNERS]
        lines.append(f"     - {bench} ({source(bench, holds_ring)})")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m sbpll.datasheet VALUES.csv RUN OUT.rst", file=sys.stderr)
        return 2
    values_path, run, out = argv
    try:
        rows = load_rows()
        values = load_values(values_path)
        unknown = sorted(set(values) - {row["name"] for row in rows})
        if unknown:
            raise MeasurementError(f"{values_path} holds rows the configuration lacks: {', '.join(unknown)}")
        text = table(rows, values, bench_cells(), run)
    except MeasurementError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    header = (f".. Generated by python3 -m sbpll.datasheet from the values of {run}.\n"
              ".. Do not edit; run the generator again.\n\n")
    Path(out).write_text(header + text)
    print(f"datasheet: {len(rows)} rows written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
