#!/usr/bin/env python3
"""VREF of the tc bench's short runs against the whole-macro points of a recorded tc table, temperature by
temperature: the short run's figures.txt (scripts/macro_run.py) against one column of the tc table in a
results file (scripts/results_table.py)."""
import argparse
import math
import pathlib
import re
import sys

POINT = re.compile(r"^vref_at_(m?)(\d+)c_v\s*=\s*(\S+)\s*$")


class CompareError(RuntimeError):
    """A figure that is missing, garbled or unmatched."""


def points(lines):
    """{temperature: VREF} from 'vref_at_[m]NNc_v = X' lines; a repeated temperature or a value that is
    not a number fails."""
    found = {}
    for line in lines:
        match = POINT.match(line.strip())
        if match is None:
            continue
        temp = -int(match.group(2)) if match.group(1) else int(match.group(2))
        if temp in found:
            raise CompareError(f"{temp} C is given twice")
        try:
            found[temp] = float(match.group(3))
        except ValueError:
            raise CompareError(f"unread value: {line.strip()}")
        if not math.isfinite(found[temp]):
            raise CompareError(f"value is not finite: {line.strip()}")
    if not found:
        raise CompareError("no vref_at_ figures")
    return found


def table_column(text, bench, column):
    """The rows of one column of the Markdown table under '### BENCH', as 'figure = value' lines."""
    section = re.search(rf"^### {re.escape(bench)}\s*$(.*?)(?=^#|\Z)", text, re.M | re.S)
    if section is None:
        raise CompareError(f"no table of {bench}")
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")]
            for line in section.group(1).splitlines() if line.strip().startswith("|")]
    if len(rows) < 3 or column not in rows[0]:
        raise CompareError(f"the {bench} table has no column {column}")
    index = rows[0].index(column)
    return [f"{row[0]} = {row[index]}" for row in rows[2:] if len(row) > index]


def compare(short, whole):
    """Rows (temperature, whole macro, short run, difference) over the temperatures of both; both must
    hold the same temperatures."""
    if sorted(short) != sorted(whole):
        raise CompareError(f"temperatures differ: {sorted(short)} against {sorted(whole)}")
    return [(temp, whole[temp], short[temp], short[temp] - whole[temp]) for temp in sorted(short)]


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("figures", type=pathlib.Path, help="figures.txt of the short runs' tc bench")
    parser.add_argument("results", type=pathlib.Path, help="a results file with the whole-macro tc table")
    parser.add_argument("column", help="the run's column in that table, such as tt or slow_cold_vdd_1.8")
    args = parser.parse_args(argv)
    try:
        short = points(args.figures.read_text().splitlines())
        whole = points(table_column(args.results.read_text(), "tc", args.column))
        rows = compare(short, whole)
    except (OSError, CompareError) as error:
        print(f"tc_compare: {error}", file=sys.stderr)
        return 1
    print("| Temperature (°C) | Whole macro (V) | Short run (V) | Difference (mV) |")
    print("|---|---|---|---|")
    for temp, macro, quick, difference in rows:
        print(f"| {temp} | {macro:.6f} | {quick:.6f} | {difference * 1e3:+.3f} |")
    print(f"largest_difference_mv = {max(abs(row[3]) for row in rows) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
