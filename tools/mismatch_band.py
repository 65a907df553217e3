#!/usr/bin/env python3
"""Long fixed-seed mismatch run of one corner, its sigma over mean with a 95% band, and the model beside it."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path
from statistics import NormalDist

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/hopnap.toml"
CONFIDENCE = 0.95

ROW = re.compile(r"^row vref_sigma_over_mean, (?:met|missed)[^:]*: (\S+) \([^)]*\) at (\w+), "
                 r"sigma/mean of (\d+) samples$", re.M)
MODEL = re.compile(r"^mismatch_sigma_over_mean_pct = (\S+)$", re.M)
SEED = re.compile(r"^\.option\s+seed\s*=\s*(\d+)\s*$", re.M | re.I)


class BandError(Exception):
    pass


def chi_square_quantile(probability, freedom):
    """Wilson and Hilferty's cube-root form, within 0.1% from 29 degrees of freedom up."""
    z = NormalDist().inv_cdf(probability)
    h = 2 / (9 * freedom)
    return freedom * (1 - h + z * math.sqrt(h)) ** 3


def sigma_band(ratio, samples, confidence=CONFIDENCE):
    """Band of a sample sigma of n samples, from the chi-square law of (n - 1) s^2 / sigma^2.

    The mean's own sampling error is left out, since it is about 0.1% of the mean here.
    """
    if samples < 30:
        raise BandError(f"{samples} samples are too few for the band")
    tail = (1 - confidence) / 2
    freedom = samples - 1
    return (ratio * math.sqrt(freedom / chi_square_quantile(1 - tail, freedom)),
            ratio * math.sqrt(freedom / chi_square_quantile(tail, freedom)))


def read_row(text, corner):
    """(sigma over mean, samples) of the mismatch row in the output of signoff sim."""
    rows = ROW.findall(text)
    if len(rows) != 1:
        raise BandError(f"{len(rows)} mismatch rows in the output of signoff sim")
    value, where, samples = rows[0]
    if where != corner:
        raise BandError(f"the mismatch row is at {where}, not at {corner}")
    try:
        return float(value), int(samples)
    except ValueError:
        raise BandError(f"cannot read the mismatch row's value {value!r}") from None


def read_model(text):
    """The model's mismatch_sigma_over_mean_pct, as a fraction."""
    values = MODEL.findall(text)
    if len(values) != 1:
        raise BandError(f"{len(values)} mismatch predictions in the model's output")
    try:
        return float(values[0]) / 100
    except ValueError:
        raise BandError(f"cannot read the model's prediction {values[0]!r}") from None


def read_seeds(runs, corner, samples):
    """The seeds of the sample decks, which must be exactly 1 to samples."""
    decks = sorted(runs.glob(f"{corner}_sample_*/run.sp"))
    seeds = []
    for deck in decks:
        found = SEED.findall(deck.read_text())
        if len(found) != 1:
            raise BandError(f"{deck} sets no single seed")
        seeds.append(int(found[0]))
    if sorted(seeds) != list(range(1, samples + 1)):
        raise BandError(f"the {len(decks)} sample decks do not hold seeds 1 to {samples}")
    return seeds


def simulate(bench, corner, out, extra, jobs):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(jobs),
               "--out", str(out)] + extra
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BandError(f"cannot run signoff: {error}") from None
    text = run.stdout + run.stderr
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(text)
    if run.returncode != 0:
        raise BandError(f"signoff sim {bench} at {corner} exited with {run.returncode}:\n{text}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    base = ROOT / "build" / f"mismatch{args.samples}"

    try:
        runs = base / args.corner
        text = simulate("mismatch", args.corner, runs, ["--samples", str(args.samples)], args.jobs)
        ratio, samples = read_row(text, args.corner)
        if samples != args.samples:
            raise BandError(f"the row holds {samples} samples, not {args.samples}")
        seeds = read_seeds(runs / "spec" / "mismatch", args.corner, samples)
        low, high = sigma_band(ratio, samples)

        model_runs = base / f"{args.corner}_model"
        simulate("model", args.corner, model_runs, [], args.jobs)
        command_log = model_runs / "spec" / "model" / args.corner / "command.log"
        predicted = read_model(command_log.read_text())
    except (BandError, OSError) as error:
        print(f"mismatch band: {error}", file=sys.stderr)
        return 1

    inside = low <= predicted <= high
    print(f"VREF sigma over mean at {args.corner}, {samples} samples (seeds {min(seeds)} to {max(seeds)})")
    print(f"  mismatch bench  {100 * ratio:.3f} %")
    print(f"  95% band        {100 * low:.3f} to {100 * high:.3f} %")
    print(f"  model           {100 * predicted:.3f} %, {'inside' if inside else 'outside'} the band")
    return 0 if inside else 1


if __name__ == "__main__":
    sys.exit(main())
