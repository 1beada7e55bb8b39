# Results tables of README.md and doc/datasheet.rst from a recorded sign-off run
import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE_LETTERS = {"M", "T", "X"}

# the logic and flow rows carry no source letter in their about text
BENCH_SOURCES = {"logic": "RTL", "flow": "flow"}

VERDICTS = {"PASS", "OPEN", "FAIL", "PARTIAL", "ERROR"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

README_BEGIN = "<!-- begin results table (datasheet/tables.py) -->"
README_END = "<!-- end results table -->"
DATASHEET_BEGIN = ".. begin electrical table (datasheet/tables.py)"
DATASHEET_END = ".. end electrical table"


class TableError(Exception):
    pass


class Row:
    def __init__(self, entry, origin, project):
        for key in ("name", "figure"):
            if key not in entry:
                raise TableError(f"{origin}: a [[spec]] entry has no {key}")
        self.name = entry["name"]
        self.figure = entry["figure"]
        self.bench = self.figure.split(".")[0]
        self.low = entry.get("min")
        self.high = entry.get("max")
        self.unit = entry.get("unit", "")
        self.about = entry.get("about", "")
        self.stretch = bool(entry.get("stretch", False))
        self.samples = entry.get("samples")
        self.corners = entry.get("corners")
        self.project = project
        self.values = {}
        self.status = None
        self.source, self.text = split_source(self.about, self.bench, self.name)

    def key(self):
        return self.about or self.name


def split_source(about, bench, name):
    match = re.search(r"\(([^()]*)\)\s*$", about)
    if match:
        letters = [letter.strip() for letter in match.group(1).split(",")]
        if all(letter in SOURCE_LETTERS for letter in letters):
            return ", ".join(letters), about[:match.start()].rstrip()
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench], about
    raise TableError(f"row {name} has no source letter (M, T, X) at the end of its about text: '{about}'")


def load_toml(path):
    if not os.path.isfile(path):
        raise TableError(f"no configuration file {path}")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path} is not TOML: {error}")


# Included files first, as their rows come first in signoff's own table
def read_config(path, root):
    top = load_toml(path)
    includes = top.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    documents = [(os.path.join(root, include), load_toml(os.path.join(root, include)), False)
                 for include in includes]
    documents.append((path, top, True))

    corners = []
    rows = []
    no_corners = set()
    for origin, document, project in documents:
        corners += [corner["name"] for corner in document.get("corner", [])]
        rows += [Row(entry, origin, project) for entry in document.get("spec", [])]
        no_corners |= {bench["name"] for bench in document.get("bench", []) if "no_corners" in bench}
    if not corners:
        raise TableError(f"{path} and its includes name no corner")
    if not rows:
        raise TableError(f"{path} and its includes hold no [[spec]] row")

    seen = set()
    keys = set()
    for row in rows:
        if row.name in seen:
            raise TableError(f"row {row.name} is written twice in {path} and its includes")
        if row.key() in keys:
            raise TableError(f"two rows share the about text '{row.key()}', so table.md can't tell them apart")
        seen.add(row.name)
        keys.add(row.key())
        if row.corners is None:
            row.corners = list(corners)
        unknown = [corner for corner in row.corners if corner not in corners]
        if unknown:
            raise TableError(f"row {row.name} names corners that are not configured: {', '.join(unknown)}")
        row.no_corners = row.bench in no_corners

    name = top.get("name", os.path.splitext(os.path.basename(path))[0])
    return name, corners, rows


def read_values(path, rows):
    if not os.path.isfile(path):
        raise TableError(f"no {path}")
    by_name = {row.name: row for row in rows}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise TableError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")

    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path} line {number}"
        if len(fields) != len(VALUES_HEADER):
            raise TableError(f"{where} is not row,where,value,unit,netlist: '{','.join(fields)}'")
        name, place, text, unit, _ = fields
        if name not in by_name:
            raise TableError(f"{where}: row {name} is not in the configuration")
        row = by_name[name]

        match = re.fullmatch(r"(\w+)(?: sample (\d+))?", place)
        if not match:
            raise TableError(f"{where}: '{place}' is neither a corner nor 'CORNER sample N'")
        corner, sample = match.group(1), match.group(2)
        if corner not in row.corners:
            raise TableError(f"{where}: row {name} is not run at {corner}")
        if (sample is None) != (row.samples is None):
            raise TableError(f"{where}: '{place}' does not fit row {name}, which has "
                             f"{row.samples or 'no'} mismatch samples")

        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{where}: value '{text}' is not a number")
        if not math.isfinite(value):
            raise TableError(f"{where}: value '{text}' is not a finite number")
        if unit != row.unit:
            raise TableError(f"{where}: unit '{unit}' of row {name} is not the configured '{row.unit}'")

        index = int(sample) if sample else 0
        samples = row.values.setdefault(corner, {})
        if index in samples:
            raise TableError(f"{where}: row {name} at '{place}' is recorded twice")
        samples[index] = value

    absent = [row.name for row in rows if not row.values]
    if absent:
        raise TableError(f"{path} holds no figure for these rows of the configuration: {', '.join(absent)}")


def parse_status(text, row, where):
    match = re.fullmatch(r"(not met|missed|not measured|met|measured)((?: (?:on|after) [\w ]+?)?)( \(stretch\))?", text)
    if not match:
        raise TableError(f"{where}: status '{text}' is none of met, not met, missed, measured and not measured")
    if match.group(3) and not row.stretch:
        raise TableError(f"{where}: table.md marks row {row.name} stretch, the configuration does not")
    # signoff says missed for a measured figure outside its limit
    return "not met" if match.group(1) == "missed" else match.group(1)


def read_table(path, rows):
    if not os.path.isfile(path):
        raise TableError(f"no {path}")
    by_key = {row.key(): row for row in rows}
    with open(path) as handle:
        lines = handle.read().splitlines()

    # signoff writes a pipe inside a cell as \|
    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            return None
        return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]

    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER or \
            cells(lines[1]) != ["---"] * len(TABLE_HEADER):
        raise TableError(f"{path} does not start with the header | {' | '.join(TABLE_HEADER)} |")

    for number, line in enumerate(lines[2:], start=3):
        where = f"{path} line {number}"
        fields = cells(line)
        if fields is None or len(fields) != len(TABLE_HEADER):
            raise TableError(f"{where} is not a row of {len(TABLE_HEADER)} cells: '{line}'")
        key, _, _, unit, _, _, _, status = fields
        if key not in by_key:
            raise TableError(f"{where}: '{key}' is the about text of no row of the configuration")
        row = by_key[key]
        if row.status is not None:
            raise TableError(f"{where}: row {row.name} is listed twice")
        row.status = parse_status(status, row, where)
        if unit != row.unit:
            raise TableError(f"{where}: unit '{unit}' of row {row.name} is not the configured '{row.unit}'")

    missing = [row.name for row in rows if row.status is None]
    if missing:
        raise TableError(f"{path} has no line for these rows of the configuration: {', '.join(missing)}")


def read_verdict(path, name):
    if not os.path.isfile(path):
        raise TableError(f"no {path}")
    with open(path) as handle:
        try:
            report = json.load(handle)
        except json.JSONDecodeError as error:
            raise TableError(f"{path} is not JSON: {error}")
    if not isinstance(report, dict) or report.get("verdict") not in VERDICTS:
        raise TableError(f"{path} holds no verdict ({', '.join(sorted(VERDICTS))})")
    if report.get("name") != name:
        raise TableError(f"{path} is the report of {report.get('name')}, not of {name}")
    return report["verdict"]


def all_values(row):
    return [value for corner in row.corners for value in row.values.get(corner, {}).values()]


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    digits = max(0, 3 - math.floor(math.log10(abs(value))))
    text = f"{value:.{digits}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return text


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}{unit}"
    if row.high is not None:
        return f"at most {row.high:g}{unit}"
    if row.low is not None:
        return f"at least {row.low:g}{unit}"
    return "no limit"


# The worst of a two-sided row is the value nearest either limit
def badness(row, value):
    if row.low is not None and row.high is not None:
        return -min(value - row.low, row.high - value)
    if row.high is not None:
        return value
    return -value


def worst_places(row, corners):
    places = [(corner, value) for corner in corners for value in row.values.get(corner, {}).values()]
    worst = max(badness(row, value) for _, value in places)
    value = next(value for _, value in places if badness(row, value) == worst)
    held = []
    for corner, candidate in places:
        if candidate == value and corner not in held:
            held.append(corner)
    return value, held


def sample_note(row, corners):
    count = sum(len(row.values.get(corner, {})) for corner in corners)
    expected = row.samples * len(corners)
    return f"{count} samples" if count == expected else f"{count} of {expected} samples"


def check_complete(row):
    missing = [corner for corner in row.corners if corner not in row.values]
    if missing and row.status == "met":
        raise TableError(f"row {row.name} is met in table.md with no figure at {', '.join(missing)}")


def corner_cell(row, corner):
    if corner not in row.corners:
        return ""
    samples = row.values.get(corner)
    if not samples:
        return "not measured"
    figures = list(samples.values())
    if row.low is None and row.high is None and len(figures) > 1:
        text = f"{number(min(figures))} to {number(max(figures))}"
    else:
        text = number(worst_places(row, [corner])[0])
    if row.samples is not None and len(figures) != row.samples:
        text += f" ({len(figures)} of {row.samples} samples)"
    return text


def worst_cell(row):
    measured = [corner for corner in row.corners if corner in row.values]
    if row.low is None and row.high is None:
        figures = all_values(row)
        text = f"{number(min(figures))} to {number(max(figures))}" if len(figures) > 1 else number(figures[0])
        notes = []
    else:
        value, held = worst_places(row, measured)
        text = number(value)
        notes = [] if row.no_corners else [", ".join(held)]
    if row.samples is not None:
        notes.append(sample_note(row, row.corners))
    return f"{text} ({', '.join(notes)})" if notes else text


def readme_label(row):
    tags = [row.source] + (["stretch"] if row.stretch else [])
    label = f"{row.name} ({', '.join(tags)})"
    if row.samples is not None:
        label += f", {row.samples} samples a corner"
    return label.replace("|", "\\|").replace("*", "\\*")


def datasheet_label(row):
    text = row.text
    if len(text) > 1 and text[0].isupper() and text[1].islower():
        text = text[0].lower() + text[1:]
    label = f"{row.name}, {text}" if text else row.name
    tags = (["stretch"] if row.stretch else []) + (["project row"] if row.project else [])
    if tags:
        label += f" ({', '.join(tags)})"
    return re.sub(r"([*`|\\])", r"\\\1", label)


def readme_table(rows, corners, label, verdict):
    lines = [
        f"Generated by `datasheet/tables.py` from the {label}, verdict SIGNOFF {verdict}.",
        "The letters after each row give its source: M for the model, T for transistors, X for the",
        "extracted first integrator, RTL for the start-up logic in Icarus and flow for the stock",
        "OpenROAD flow. A blank cell is a corner at which the row is not run, and the logic and flow",
        "rows, which no transistor corner bears on, stand under tt. Sampled rows give the worst",
        "sample at each corner, and rows without a limit give the range. The checks of",
        "`signoff/integrator1.toml` (DRC, LVS and the settling of the drawn integrator alone) come",
        "from their own run and are not in this table.",
        "",
        "| Row | Limit | " + " | ".join(corners) + " | Status |",
        "|---|---|" + "---|" * len(corners) + "---|",
    ]
    for row in rows:
        cells = [readme_label(row), limit_text(row)] + [corner_cell(row, corner) for corner in corners]
        lines.append("| " + " | ".join(cells + [row.status]) + " |")
    return lines


def datasheet_table(rows, label, verdict):
    lines = [
        f"Generated by ``datasheet/tables.py`` from the {label}, verdict SIGNOFF {verdict}.",
        "The worst figure is taken over the corners at which a row runs and over every mismatch",
        "sample of a sampled row. The checks of ``signoff/integrator1.toml`` come from their own",
        "run and are not in this table.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 36 14 22 6 10 12",
        "",
    ]
    header = ["Row", "Limit", "Worst (corner)", "From", "Status", "Bench"]
    for cells in [header] + [[datasheet_label(row), limit_text(row), worst_cell(row), row.source,
                              row.status, row.bench] for row in rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def splice(path, begin, end, body):
    if not os.path.isfile(path):
        raise TableError(f"no {path}")
    with open(path) as handle:
        lines = handle.read().split("\n")
    stripped = [line.rstrip() for line in lines]
    for marker in (begin, end):
        if stripped.count(marker) != 1:
            raise TableError(f"{path} holds the marker '{marker}' {stripped.count(marker)} times, not once")
    first, last = stripped.index(begin), stripped.index(end)
    if last < first:
        raise TableError(f"{path} has its end marker above its begin marker")
    return "\n".join(lines[:first + 1] + [""] + body + [""] + lines[last:])


def write(path, text):
    scratch = f"{path}.tables"
    with open(scratch, "w") as handle:
        handle.write(text)
    os.replace(scratch, path)
    print(f"tables: wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="results tables from a recorded sign-off run")
    parser.add_argument("run", help="run folder, e.g. build/signoff/jarrah_loop")
    parser.add_argument("label", help="the run as the tables name it, e.g. 'CI run of 1a2b3c4, 2026-12-24'")
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "jarrah_loop.toml"))
    parser.add_argument("--root", default=ROOT, help="folder that the configuration's include paths start from")
    parser.add_argument("--readme", default=os.path.join(ROOT, "README.md"))
    parser.add_argument("--datasheet", default=os.path.join(ROOT, "doc", "datasheet.rst"))
    arguments = parser.parse_args()
    if not arguments.label.strip():
        raise TableError("the run label is empty")

    name, corners, rows = read_config(arguments.config, arguments.root)
    read_values(os.path.join(arguments.run, "spec", "values.csv"), rows)
    read_table(os.path.join(arguments.run, "spec", "table.md"), rows)
    verdict = read_verdict(os.path.join(arguments.run, "report.json"), name)
    for row in rows:
        check_complete(row)

    # both files are spliced before either is written, so a fault leaves both as they were
    readme = splice(arguments.readme, README_BEGIN, README_END,
                    readme_table(rows, corners, arguments.label, verdict))
    datasheet = splice(arguments.datasheet, DATASHEET_BEGIN, DATASHEET_END,
                       datasheet_table(rows, arguments.label, verdict))
    write(arguments.readme, readme)
    write(arguments.datasheet, datasheet)


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        sys.stderr.write(f"tables: {error}\n")
        sys.exit(1)
