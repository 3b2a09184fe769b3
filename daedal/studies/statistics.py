"""Checks of the statistics benches"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from . import metrics
from .reads import BITS, COLUMNS, NUMBER, ReadError


class StatisticsError(ReadError):
    pass


def read_responses(run):
    """Rows of one run's responses.csv, with the bitline levels as numbers"""
    path = Path(run) / "responses.csv"
    if not path.is_file():
        raise StatisticsError(f"{path} is missing")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise StatisticsError(f"{path} holds no chip")
    for row in rows:
        try:
            row["levels"] = [float(row[f"bl{column}_v"]) for column in range(COLUMNS)]
            metrics.parse_response(row["response"])
        except (KeyError, TypeError, ValueError) as error:
            raise StatisticsError(f"{path}: {error}") from None
    return rows


def ideal_response(levels):
    """Bits that ideal comparators give on the bitline levels at the sense edge"""
    if len(levels) != COLUMNS:
        raise StatisticsError(f"{len(levels)} bitline levels, not {COLUMNS}")
    return "".join("1" if levels[bit + 1] > levels[bit] else "0" for bit in range(BITS))


def chips(runs, read):
    """(run, chip, response, levels) of one read label over several runs"""
    found = []
    for run in runs:
        for row in read_responses(run):
            if row["read"] == read:
                found.append((str(run), row["chip"], row["response"], row["levels"]))
    if not found:
        raise StatisticsError(f"no read {read!r} in {len(runs)} runs")
    return found


def challenge_check(runs):
    """Challenge distance of the bench and of ideal comparators on the same chips"""
    first, second = chips(runs, "a"), chips(runs, "b")
    if [chip[:2] for chip in first] != [chip[:2] for chip in second]:
        raise StatisticsError("the runs do not hold both challenges of every chip")
    bench = metrics.challenge_distance_pct([chip[2] for chip in first], [chip[2] for chip in second])
    ideal = metrics.challenge_distance_pct([ideal_response(chip[3]) for chip in first],
                                           [ideal_response(chip[3]) for chip in second])
    follow = sum(bit == ideal_bit for chip in first + second
                 for bit, ideal_bit in zip(chip[2], ideal_response(chip[3])))
    return {"chips": len(first), "bench_pct": bench, "ideal_pct": ideal,
            "follow_ideal_pct": 100 * follow / (BITS * 2 * len(first))}


def repeat_check(runs):
    """Share of bits that differ between two reads of the same chips, with its binomial error"""
    first, second = chips(runs, "first"), chips(runs, "second")
    if [chip[:2] for chip in first] != [chip[:2] for chip in second]:
        raise StatisticsError("the runs do not hold both reads of every chip")
    bits = BITS * len(first)
    differ = sum(metrics.hamming(a[2], b[2]) for a, b in zip(first, second))
    share = differ / bits
    return {"chips": len(first), "bits": bits, "differ": differ, "differ_pct": 100 * share,
            "error_pct": 100 * math.sqrt(max(share * (1 - share), 1 / bits) / bits)}


def read_bench_response(log):
    """Response of the settled (first) read of a read bench run, from its log"""
    path = Path(log)
    if not path.is_file():
        raise StatisticsError(f"{path} is missing")
    text = path.read_text()
    supply = re.search(rf"^supply\s*=\s*({NUMBER})", text, re.MULTILINE)
    finals = re.findall(rf"^final(\d)\s*=\s*({NUMBER})", text, re.MULTILINE)
    if not supply or len(finals) < BITS or [int(bit) for bit, _ in finals[:BITS]] != list(range(BITS)):
        raise StatisticsError(f"{path} does not print the supply and the {BITS} bits of its first read")
    half = float(supply.group(1)) / 2
    return "".join("1" if float(value) > half else "0" for _, value in finals[:BITS])


def settled_check(pairs):
    """Bits of the short read against the read bench's settled read, run by run"""
    listed = []
    for short_run, read_log in pairs:
        rows = read_responses(short_run)
        if len(rows) != 1:
            raise StatisticsError(f"{short_run} holds {len(rows)} reads, not one")
        short, full = rows[0]["response"], read_bench_response(read_log)
        listed.append((str(short_run), short, full, [bit for bit in range(BITS) if short[bit] != full[bit]]))
    return listed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m daedal.studies.statistics",
                                     description="Checks of the statistics benches from their run folders")
    parser.add_argument("check", choices=["chal", "repeat", "settled"])
    parser.add_argument("runs", nargs="+", help="run folders; for settled, the folder of the settled bench's runs "
                                                "followed by the folder of the read bench's runs")
    args = parser.parse_args(argv)
    try:
        if args.check == "chal":
            found = challenge_check([Path(run) for run in args.runs])
            print(f"challenge distance of {found['chips']} chips: {found['bench_pct']:.2f} % by the bench, "
                  f"{found['ideal_pct']:.2f} % by ideal comparators on the bitlines; the bench follows the ideal "
                  f"comparators in {found['follow_ideal_pct']:.1f} % of bits")
        elif args.check == "repeat":
            found = repeat_check([Path(run) for run in args.runs])
            print(f"two reads of {found['chips']} chips differ in {found['differ']} of {found['bits']} bits, "
                  f"{found['differ_pct']:.2f} +- {found['error_pct']:.2f} %")
        else:
            if len(args.runs) != 2:
                raise StatisticsError("settled takes the settled bench's folder and the read bench's folder")
            short_folder, read_folder = (Path(run) for run in args.runs)
            runs = sorted(path for path in short_folder.iterdir() if path.is_dir())
            if not runs:
                raise StatisticsError(f"no runs under {short_folder}")
            listed = settled_check([(run, read_folder / run.name / "run.log") for run in runs])
            differ = 0
            for run, short, full, bits in listed:
                differ += len(bits)
                print(f"{Path(run).name}: short {short}, read bench {full}"
                      + (f", bits {bits} differ" if bits else ""))
            print(f"{differ} of {BITS * len(listed)} bits differ in {len(listed)} runs")
    except (StatisticsError, metrics.MetricError, OSError) as error:
        print(f"statistics: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
