"""Draws the datasheet's curves from the run folders of `signoff run signoff/hopnap.toml`."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot"]
SIZE = (5.0, 3.0)
DPI = 100
STEP_START = 600e-6
VREF_V = re.compile(r"^vref_v\s*=\s*(\S+)", re.M)
SWEEP = re.compile(r"^sweep code (\S+) vref (\S+)", re.M)
TRIM_FIGURE = r"^{}\s*=\s*(\S+)"
SKEW = re.compile(r"_skew_(-?[\d.]+)_")


def columns(path, count):
    """Reads a wrdata file: the sweep and then count value columns."""
    if not path.is_file():
        raise SystemExit(f"datasheet_plots: {path} is missing; run signoff run first")
    rows = [[float(value) for value in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 2 * count for row in rows):
        raise SystemExit(f"datasheet_plots: {path} is not a wrdata file of {count} vectors")
    return [row[0] for row in rows], [[row[2 * index + 1] for row in rows] for index in range(count)]


def figure(xlabel, ylabel):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, axes, out, name):
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / name)
    plt.close(fig)


def temperature(spec, out):
    fig, axes = figure("Temperature (C)", "VREF (mV)")
    for corner in CORNERS:
        temp, (vref,) = columns(spec / "tc" / corner / "tc_vref.txt", 1)
        axes.plot(temp, [1e3 * v for v in vref], label=corner)
    save(fig, axes, out, "vref_temperature.png")


def supply(spec, out):
    fig, axes = figure("VDD (V)", "VREF (mV)")
    for corner in CORNERS:
        vdd, (vref,) = columns(spec / "line" / f"{corner}_temp_27" / "line_vref.txt", 1)
        axes.plot(vdd, [1e3 * v for v in vref], label=f"{corner}, 27 C")
    save(fig, axes, out, "vref_supply.png")


def psrr(spec, out):
    fig, axes = figure("Frequency (Hz)", "PSRR (dB)")
    for corner in CORNERS:
        for vdd in ("1.3", "1.8"):
            frequency, (db,) = columns(spec / "psrr" / f"{corner}_vdd_{vdd}" / "psrr.txt", 1)
            axes.semilogx(frequency, db, label=f"{corner}, {vdd} V")
    save(fig, axes, out, "psrr.png")


def wake(spec, out):
    fig, axes = figure("Time (us)", "VREF (mV)")
    ready_axes = axes.twinx()
    ready_axes.set_ylabel("READY (V)")
    for corner in CORNERS:
        time, (vref, ready) = columns(spec / "wake" / corner / "wake.txt", 2)
        line, = axes.plot([1e6 * t for t in time], [1e3 * v for v in vref], label=corner)
        ready_axes.plot([1e6 * t for t in time], ready, linestyle=":", color=line.get_color())
    save(fig, axes, out, "wake.png")


def supply_step(spec, out):
    fig, axes = figure("Time (us)", "VREF - VREF before the step (mV)")
    for corner in CORNERS:
        time, (vref, _) = columns(spec / "supply" / corner / "supply.txt", 2)
        before = [v for t, v in zip(time, vref) if STEP_START - 40e-6 <= t < STEP_START]
        if not before:
            raise SystemExit(f"datasheet_plots: the supply run at {corner} ends before its step")
        settled = sum(before) / len(before)
        shown = [(t, v) for t, v in zip(time, vref) if t >= STEP_START - 50e-6]
        axes.plot([1e6 * t for t, _ in shown], [1e3 * (v - settled) for _, v in shown], label=corner)
    save(fig, axes, out, "supply_step.png")


def mismatch(spec, out):
    fig, axes = figure("VREF (mV)", "Samples")
    for corner in CORNERS:
        logs = sorted((spec / "mismatch").glob(f"{corner}_sample_*/run.log"))
        values = []
        for log in logs:
            match = VREF_V.search(log.read_text())
            if not match:
                raise SystemExit(f"datasheet_plots: no vref_v in {log}")
            values.append(1e3 * float(match[1]))
        if not values:
            raise SystemExit(f"datasheet_plots: no mismatch samples at {corner}")
        axes.hist(values, bins=12, alpha=0.5, label=f"{corner}, {len(values)} samples")
    save(fig, axes, out, "mismatch.png")


def trim_sweep(spec, out):
    fig, axes = figure("TRIM code", "VREF (mV)")
    for corner in CORNERS:
        logs = sorted((spec / "trim_sweep").glob(f"{corner}_*sample_1/run.log"))
        if len(logs) != 1:
            raise SystemExit(f"datasheet_plots: no single sweep of sample 1 at {corner}; run signoff run first")
        log = logs[0]
        points = [(float(code), 1e3 * float(vref)) for code, vref in SWEEP.findall(log.read_text())]
        if len(points) != 128:
            raise SystemExit(f"datasheet_plots: {log} holds {len(points)} codes, not 128")
        axes.plot([code for code, _ in points], [vref for _, vref in points], label=f"{corner}, sample 1")
    save(fig, axes, out, "trim_sweep.png")


def trim_errors(spec, out):
    fig, axes = figure("Trimmed error at 0 C (%)", "Trimmed error at 70 C (%)")
    colours = {-13: "tab:blue", 0: "tab:green", 13: "tab:red"}
    points = {}
    for corner in CORNERS:
        for log in sorted((spec / "trim").glob(f"{corner}_skew_*_sample_*/run.log")):
            text = log.read_text()
            skew = SKEW.search(log.parent.name + "_")
            values = [re.search(TRIM_FIGURE.format(name), text, re.M)
                      for name in ("trim_error_0c_pct", "trim_error_70c_pct")]
            if not skew or not all(values):
                raise SystemExit(f"datasheet_plots: {log} lacks its skew or trimmed errors")
            points.setdefault(round(float(skew[1])), []).append((float(values[0][1]), float(values[1][1])))
    if not points:
        raise SystemExit("datasheet_plots: no trim runs; run signoff run first")
    for skew, pairs in sorted(points.items()):
        axes.scatter([x for x, _ in pairs], [y for _, y in pairs], s=6, color=colours[skew],
                     label=f"dsvt {skew:+d} mV, dlvt {-skew:+d} mV, {len(pairs)} dice")
    save(fig, axes, out, "trim_errors.png")


def main(argv):
    spec = Path(argv[0] if argv else "build/signoff/hopnap/spec")
    out = Path(argv[1] if len(argv) > 1 else "doc")
    plots = (temperature, supply, psrr, wake, supply_step, mismatch, trim_sweep, trim_errors)
    for plot in plots:
        plot(spec, out)
    print(f"datasheet_plots: wrote {len(plots)} plots to {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
