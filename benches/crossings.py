"""Judge the block decks run at the crossing corners against the specification's rows."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s.*)?")
# a deck with no row is listed by its figures named with a unit, not by its meas steps
UNIT_NAME = re.compile(r"\w+_(?:ps|ns|us|mv|v|pa|na|ua|uw|mw|pct|db|deg|clocks|counts)")
FIGURE_WORD = re.compile(rf"[a-z_]\w*=(?:{NUMBER})(?:\.\.{NUMBER})?(?:\(sigma \S+\))?")


class CrossingError(Exception):
    pass


def load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read {path}: {error}") from error


def load_rows(path, root):
    """Every [[spec]] row of a configuration and of the files it includes."""
    config = load_toml(path)
    included = config.get("include", [])
    rows = []
    for name in [included] if isinstance(included, str) else included:
        rows += load_rows(root / name, root)
    for row in config.get("spec", []):
        if "figure" not in row or "." not in row["figure"] or ("min" not in row and "max" not in row):
            raise CrossingError(f"row {row.get('name', '?')} in {path} has no figure or no limit")
        rows.append(row)
    return rows


def load_crossings(path):
    config = load_toml(path)
    corners = [corner["name"] for corner in config.get("corner", [])]
    benches = [bench["name"] for bench in config.get("bench", [])]
    if not corners or not benches:
        raise CrossingError(f"{path} names no corner or no bench")
    return corners, benches


def printed_values(text):
    """{name: [values]} of the lines 'name = number' that a deck printed."""
    values = {}
    for line in text.split("\n"):
        if match := VALUE_LINE.fullmatch(line):
            values.setdefault(match[1].lower(), []).append(float(match[2]))
    return values


def summary(text, bench, corner):
    """The rest of signoff's line 'BENCH CORNER: ...', or None when it printed none."""
    for line in text.split("\n"):
        if line.startswith(f"{bench} {corner}: "):
            return line[len(bench) + len(corner) + 3:].strip()
    return None


def run_fault(words):
    """Why a run counts as failed, from signoff's summary of it, or None."""
    if words is None:
        return "not run"
    figures = re.sub(r" and \d+ more$", "", words).split(", ")
    if not all(FIGURE_WORD.fullmatch(word) for word in figures):
        return "run failed: " + words
    return None


def worst(row, values):
    """The value nearest to failing the row, and whether every value meets it."""
    low, high = row.get("min", -math.inf), row.get("max", math.inf)
    value = min(values, key=lambda number: min(number - low, high - number))
    return value, all(low <= number <= high for number in values)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = [f"{bound} {row[bound]:g}" for bound in ("min", "max") if bound in row]
    return " ".join(parts) + unit


def judge_bench(bench, corner, stdout, runs, rows):
    """Lines (bench, corner, figure, value, limit, status) for one run."""
    fault = run_fault(summary(stdout, bench, corner))
    log = runs / "spec" / bench / corner / "run.log"
    if not fault and not log.is_file():
        fault = "run failed: no run log"
    if fault:
        return [(bench, corner, "-", "-", "-", fault)]

    values = printed_values(log.read_text(errors="replace"))
    if not values:
        return [(bench, corner, "-", "-", "-", "run failed: no figure printed")]
    own = [row for row in rows if row["figure"].split(".", 1)[0] == bench]
    if not own:
        named = {name: every for name, every in values.items() if UNIT_NAME.fullmatch(name)}
        if not named:
            return [(bench, corner, "-", "-", "-", "run failed: no figure printed")]
        return [(bench, corner, name, "..".join(f"{number:.5g}" for number in sorted({min(every), max(every)})), "no row", "printed")
                for name, every in named.items()]

    lines = []
    for row in own:
        name = row["figure"].split(".", 1)[1].lower()
        stretch = " (stretch)" if row.get("stretch") else ""
        every = values.get(name)
        if not every or any(math.isnan(number) for number in every):
            lines.append((bench, corner, name, "-", limit_text(row), "not met: not printed" + stretch))
            continue
        value, met = worst(row, every)
        lines.append((bench, corner, name, f"{value:.5g}", limit_text(row), ("met" if met else "not met") + stretch))
    return lines


def crossing_lines(config, rows_config, stdout, runs, root):
    corners, benches = load_crossings(config)
    rows = load_rows(rows_config, root)
    text = stdout.read_text(errors="replace") if stdout.is_file() else ""
    return [line for corner in corners for bench in benches for line in judge_bench(bench, corner, text, runs, rows)]


def write_table(lines, out, config):
    header = ("bench", "corner", "figure", "value", "limit", "status")
    widths = [max(len(line[column]) for line in [header, *lines]) for column in range(len(header) - 1)]
    text = [f"# schematic netlists, one run a corner: signoff sim {config} at each crossing"]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)) + "  " + line[-1]
             for line in [header, *lines]]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text) + "\n")


def failed(lines):
    return [line for line in lines if line[-1].startswith(("not", "run failed")) and "(stretch)" not in line[-1]]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--config", default="signoff/crossings.toml")
    parser.add_argument("--rows", default="signoff/rocca_tally.toml")
    parser.add_argument("--stdout", default="build/crossings.log", help="what signoff sim printed")
    parser.add_argument("--runs", default="build/crossings", help="the folder signoff sim ran in")
    parser.add_argument("--out", default="build/crossings.txt")
    parser.add_argument("--root", default=".", help="the project's root, for include paths")
    args = parser.parse_args(argv)
    try:
        lines = crossing_lines(Path(args.config), Path(args.rows), Path(args.stdout), Path(args.runs), Path(args.root))
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    write_table(lines, Path(args.out), args.config)
    print(Path(args.out).read_text(), end="")
    return 1 if failed(lines) else 0


if __name__ == "__main__":
    sys.exit(main())
