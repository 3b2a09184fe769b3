"""Noise source table from the noise bench"""

import argparse
import re
import sys
from pathlib import Path

from .amplifier import read_log
from .cell import NUMBER, StudyError

COLUMNS = ("vdd", "temp", "bitline_na", "latch_na")


class NoiseTableError(StudyError):
    pass


def run_point(run):
    """Supply and temperature of one noise run, from its deck"""
    deck = Path(run) / "run.sp"
    if not deck.is_file():
        raise NoiseTableError(f"{deck} is missing")
    text = deck.read_text()
    temps = re.findall(rf"^\.temp\s+({NUMBER})\s*$", text, re.MULTILINE)
    vdds = set(re.findall(rf"^\.param\s+vdd\s*=\s*({NUMBER})\s*$", text, re.MULTILINE))
    if len(temps) != 1 or len(vdds) != 1:
        raise NoiseTableError(f"{deck} sets {len(temps)} temperatures and {len(vdds)} supplies, not one each")
    return float(vdds.pop()), float(temps[0])


def table(folder):
    """One row for each run of the noise bench under folder"""
    runs = sorted(path.parent for path in Path(folder).glob("*/run.log"))
    if not runs:
        raise NoiseTableError(f"no noise runs under {folder}")
    rows = {}
    for run in runs:
        vdd, temp = run_point(run)
        figures = read_log(run / "run.log", ["bitline_source_na", "latch_source_na"])
        if (vdd, temp) in rows:
            raise NoiseTableError(f"{run} repeats {vdd:g} V and {temp:g} C")
        rows[vdd, temp] = (figures["bitline_source_na"], figures["latch_source_na"])
    return dict(sorted(rows.items(), key=lambda item: (item[0][1], item[0][0])))


def write(rows, path, note):
    lines = [f"# {note}", ",".join(COLUMNS)]
    lines += [f"{vdd:g},{temp:g},{bitline:.4g},{latch:.4g}" for (vdd, temp), (bitline, latch) in rows.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m daedal.studies.noisetable",
                                     description="Write the noise sources of the statistics benches")
    parser.add_argument("folder", help="the noise bench's spec folder, holding one folder per run")
    parser.add_argument("--out", required=True)
    parser.add_argument("--note", required=True, help="first line of the table, naming its generator")
    args = parser.parse_args(argv)
    try:
        rows = table(args.folder)
        write(rows, args.out, args.note)
        print(f"noise table: {len(rows)} points written to {args.out}")
    except StudyError as error:
        print(f"noise table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
