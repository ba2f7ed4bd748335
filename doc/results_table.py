#!/usr/bin/env python3
"""Results table of the datasheet from a sign-off run."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = re.compile(r"^sample \d+$")


class BadRun(ValueError):
    """A sign-off folder or configuration that lacks a row, or holds one that does not add up."""


def configuration(path):
    """(corner names, spec rows) of a sign-off configuration, its includes first."""
    if not path.is_file():
        raise BadRun(f"{path} is missing")
    data = tomllib.loads(path.read_text())
    corners, rows = [], []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = configuration(ROOT / include)
        corners += more_corners
        rows += more_rows
    corners += [corner["name"] for corner in data.get("corner", [])]
    rows += data.get("spec", [])
    return corners, rows


def judged_values(path):
    """[(row, where, value)] from a values.csv, in its order."""
    if not path.is_file():
        raise BadRun(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise BadRun(f"{path} has no row, where and value columns")
        found = []
        for number, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise BadRun(f"{path} line {number}: value {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise BadRun(f"{path} line {number}: value {value} is not finite")
            found.append((line["row"], line["where"], value))
    return found


def judged_limit(row):
    """A row's limit as the sign-off writes it in table.md."""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) or "no limit"


def statuses(path, rows):
    """{row name: status} from the sign-off's table.md, each line matched by its text and limit."""
    if not path.is_file():
        raise BadRun(f"{path} is missing")
    lines = [line for line in path.read_text().split("\n") if line.startswith("| ")]
    if not lines or not lines[0].startswith("| Row |"):
        raise BadRun(f"{path} has no table of rows")
    found = {}
    for line in lines[1:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise BadRun(f"{path}: line {line[:60]!r} does not hold 8 cells")
        names = [row["name"] for row in rows if row.get("about", "") == cells[0] and judged_limit(row) == cells[1]]
        if len(names) != 1 or names[0] in found:
            raise BadRun(f"{path}: row {cells[0]!r} at {cells[1]!r} matches no single row of the configuration")
        found[names[0]] = cells[7].replace(" on the schematic", "").replace(" on the layout", "")
    return found


def number(value):
    return f"{value:#.3g}" if abs(value) < 100 else f"{value:.0f}"


def limit(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    elif "max" in row:
        text = f"at most {row['max']:g}"
    else:
        return "reported"
    return f"{text} {unit}".strip()


def table_lines(corners, rows, values, status):
    """Markdown lines, one for each row and condition, with a column for each corner."""
    unknown = {row_name for row_name, _, _ in values} - set(status)
    if unknown:
        raise BadRun(f"values.csv holds rows that no table.md judged: {', '.join(sorted(unknown))}")
    lines = []
    for row in rows:
        name = row["name"]
        if name not in status:
            continue

        # group values by condition, then by corner
        groups = {}
        for row_name, where, value in values:
            if row_name != name:
                continue
            corner, _, condition = where.replace(",", " ", 1).partition(" ")
            if corner not in corners:
                raise BadRun(f"{name} at {where!r}: {corner} is not a corner of the configuration")
            condition = condition.strip()
            if SAMPLE.match(condition):
                condition = "every sample"
            groups.setdefault(condition, {}).setdefault(corner, []).append(value)
        if not groups:
            groups[""] = {}

        # write a range where a condition holds several samples
        for condition, by_corner in groups.items():
            cells = []
            for corner in corners:
                found = by_corner.get(corner, [])
                if len(found) > 1:
                    cells.append(f"{number(min(found))} to {number(max(found))} ({len(found)})")
                else:
                    cells.append(number(found[0]) if found else "")
            lines.append([name, condition, limit(row), *cells, status[name]])

    # leave out the condition column where no row has a condition
    header = ["Row", "Condition", "Limit", *corners, "Status"]
    if not any(line[1] for line in lines):
        header.pop(1)
        lines = [line[:1] + line[2:] for line in lines]
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + \
        ["| " + " | ".join(line) + " |" for line in lines]


def splice(document, lines, source, table="results"):
    """The document with one of its generated tables replaced."""
    begin, end = f"<!-- {table} table begins -->", f"<!-- {table} table ends -->"
    if document.count(begin) != 1 or document.count(end) != 1 or document.index(begin) > document.index(end):
        raise BadRun(f"the document has no single pair of {table} table markers")
    head, rest = document.split(begin)
    _, tail = rest.split(end)
    note = f"<!-- generated by doc/results_table.py from {source}; do not edit by hand -->"
    return head + begin + "\n" + note + "\n" + "\n".join(lines) + "\n" + end + tail


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", type=Path, nargs="+", help="spec folders of sign-off runs")
    parser.add_argument("--run", required=True, help="the run that made the folders, for the note")
    parser.add_argument("--partial", action="store_true", help="accept runs that judged only some rows")
    parser.add_argument("--table", default="results", help="name of the table's markers in the document")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/pitcap.toml")
    parser.add_argument("--into", type=Path, default=ROOT / "doc/datasheet.md")
    arguments = parser.parse_args(argv[1:])

    # read the configuration and every run
    try:
        corners, rows = configuration(arguments.config)
        print(f"read {len(corners)} corners and {len(rows)} rows from {arguments.config}")
        values, status = [], {}
        for folder in arguments.folders:
            more = statuses(folder / "table.md", rows)
            if set(more) & set(status):
                raise BadRun(f"{folder} judges rows that another folder judged: {', '.join(sorted(set(more) & set(status)))}")
            status.update(more)
            values += judged_values(folder / "values.csv")
            print(f"read {len(more)} rows from {folder}")
        missing = [row["name"] for row in rows if row["name"] not in status]
        if missing and not arguments.partial:
            raise BadRun(f"no run judged {', '.join(missing)}")
        lines = table_lines(corners, rows, values, status)
        document = splice(arguments.into.read_text(), lines, arguments.run, arguments.table)
    except (OSError, BadRun, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # write the table into the document
    arguments.into.write_text(document)
    print(f"wrote {len(lines) - 2} table lines into {arguments.into}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
