#!/usr/bin/env python3
"""Datasheet plots and figures from `make datasheet-runs` and the trim logs of a signoff run."""

import math
import re
import statistics
import sys
from pathlib import Path

CORNERS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red",
           "skew_fs_cold": "tab:purple", "skew_sf_hot": "tab:orange"}
RAMPS = ("1u", "10u", "1m")
RAMP_SECONDS = {"1u": 1e-6, "10u": 10e-6, "1m": 1e-3}
TEMPS = (-20, 85)
CODES = 32
TARGET = 0.600
SAMPLES = 20

UNTRIMMED = re.compile(r"^code 0, 1\.8 V, 27 C, meter on: VREF ([-+\d.eE]+) V$")
CHECK = re.compile(r"^code (\d+), ([\d.]+) V, 27 C, meter off: VREF ([-+\d.eE]+) V$")
CHOSEN = re.compile(r"^code = (\d+)$")
RUN_FOLDER = re.compile(r"^(\w+?)_temp_(-?[\d.]+)_tramp_(\w+)$")
COMMIT = re.compile(r"on commit (\w+), (a clean tree|with uncommitted changes)")


class DataError(ValueError):
    pass


# ---- Reading ---------------------------------------------------------------------

def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as e:
        raise DataError(f"cannot read {path}: {e.strerror}") from None
    if not lines:
        raise DataError(f"{path}: empty")
    head = lines[0]
    missing = [n for n in names if n not in head]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)} in header {' '.join(head)}")
    columns = {n: [] for n in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(head):
            raise DataError(f"{path}, line {number}: {len(fields)} fields, header has {len(head)}")
        for n in names:
            text = fields[head.index(n)]
            try:
                value = float(text)
            except ValueError:
                raise DataError(f"{path}, line {number}: {n} {text!r} is not a number") from None
            if not math.isfinite(value):
                raise DataError(f"{path}, line {number}: {n} is {value}")
            columns[n].append(value)
    if len(columns[names[0]]) < 2:
        raise DataError(f"{path}: fewer than two points")
    scale = columns[names[0]]
    if any(b <= a for a, b in zip(scale, scale[1:])):
        raise DataError(f"{path}: {names[0]} does not rise from line to line")
    return columns


# ---- Measurements ----------------------------------------------------------------

def at_frequency(freqs, values, f):
    """A curve's value at f, interpolated linearly in log frequency."""
    if not freqs[0] <= f <= freqs[-1]:
        raise DataError(f"{f:g} Hz lies outside the sweep {freqs[0]:g}-{freqs[-1]:g} Hz")
    for (f0, v0), (f1, v1) in zip(zip(freqs, values), zip(freqs[1:], values[1:])):
        if f0 <= f <= f1:
            a = math.log(f / f0) / math.log(f1 / f0)
            return v0 + a * (v1 - v0)
    raise DataError(f"{f:g} Hz not found in the sweep")


def worst_in_band(freqs, values, low, high):
    """Least value of a curve between low and high (both ends inside the sweep), and its frequency."""
    if freqs[0] > low * (1 + 1e-6) or freqs[-1] < high * (1 - 1e-6):
        raise DataError(f"the sweep {freqs[0]:g}-{freqs[-1]:g} Hz does not cover {low:g}-{high:g} Hz")
    band = [(v, f) for f, v in zip(freqs, values) if low * (1 - 1e-6) <= f <= high * (1 + 1e-6)]
    return min(band)


def rms_noise(freqs, density, low, high):
    """Noise from low to high, the square root of the integrated density squared.

    Between points the density squared is taken as a power of frequency, which is exact
    for white and 1/f noise on any spacing.
    """
    if freqs[0] > low * (1 + 1e-6) or freqs[-1] < high * (1 - 1e-6):
        raise DataError(f"the sweep {freqs[0]:g}-{freqs[-1]:g} Hz does not cover {low:g}-{high:g} Hz")
    if any(d < 0 for d in density):
        raise DataError("a noise density is negative")
    total = 0.0
    for (f0, d0), (f1, d1) in zip(zip(freqs, density), zip(freqs[1:], density[1:])):
        a, b = max(f0, low), min(f1, high)
        if b <= a:
            continue
        p0, p1 = d0 * d0, d1 * d1
        if p0 == 0 or p1 == 0:
            total += 0.5 * (p0 + p1) * (b - a)
            continue
        k = math.log(p1 / p0) / math.log(f1 / f0)
        c = p0 / f0 ** k
        if abs(k + 1) < 1e-9:
            total += c * math.log(b / a)
        else:
            total += c * (b ** (k + 1) - a ** (k + 1)) / (k + 1)
    return math.sqrt(total)


def trim_steps(codes, vrefs):
    """(code, VREF, step from the code below) for codes 0..31, the step of code 0 None."""
    codes = [int(round(c)) for c in codes]
    if codes != list(range(CODES)):
        raise DataError(f"the trim table holds codes {codes}, not 0..{CODES - 1} in order")
    if any(v < 0.5 for v in vrefs):
        raise DataError("a trim table VREF lies below 0.5 V: not the working state")
    rows = [(0, vrefs[0], None)]
    rows += [(k, vrefs[k], vrefs[k] - vrefs[k - 1]) for k in range(1, CODES)]
    return rows


def nearest_code(rows, target=TARGET):
    return min(rows, key=lambda row: abs(row[1] - target))[0]


def spread(values):
    """Mean, one sigma (n - 1), least and greatest of the untrimmed VREFs of one corner."""
    if len(values) < 2:
        raise DataError(f"{len(values)} samples: a spread needs two or more")
    return statistics.mean(values), statistics.stdev(values), min(values), max(values)


def read_trim_log(path):
    """VREF at code 0 before trim, the chosen code and the trimmed VREFs at 27 C of one part."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        raise DataError(f"cannot read {path}: {e.strerror}") from None
    untrimmed = [float(m[1]) for m in map(UNTRIMMED.match, lines) if m]
    chosen = [int(m[1]) for m in map(CHOSEN.match, lines) if m]
    if not untrimmed:
        raise DataError(f"{path}: no VREF at code 0 with the meter on")
    if len(chosen) != 1:
        raise DataError(f"{path}: {len(chosen)} 'code =' lines, not one")
    trimmed = [float(m[3]) for m in map(CHECK.match, lines) if m and int(m[1]) == chosen[0]]
    if not trimmed:
        raise DataError(f"{path}: no trimmed VREF at 27 C for code {chosen[0]}")
    return untrimmed[0], chosen[0], trimmed


def trim_logs(runs, corner, samples=SAMPLES):
    """The mismatch samples' logs of one corner; exactly `samples` of them."""
    logs = sorted(Path(runs).glob(f"{corner}_temp_27_sample_*/command.log"))
    if len(logs) != samples:
        raise DataError(f"{runs}: {len(logs)} sample logs at {corner}, not {samples}")
    return [read_trim_log(log) for log in logs]


# ---- Runs of make datasheet-runs -------------------------------------------------

def run_folder(runs, bench, corner):
    return Path(runs) / bench / corner / "spec" / bench / corner


def startup_curves(runs, corner):
    """{(temp, ramp): columns} of the six start-up runs of one corner."""
    base = Path(runs) / "startup_curve" / corner / "spec" / "startup_curve"
    curves = {}
    for folder in sorted(base.glob(f"{corner}_temp_*_tramp_*")):
        match = RUN_FOLDER.match(folder.name)
        if not match or match[1] != corner:
            continue
        key = (round(float(match[2])), match[3])
        curves[key] = read_columns(folder / "startup_curve.txt", ["time", "su_vdd", "su_vref"])
    wanted = {(t, r) for t in TEMPS for r in RAMPS}
    if set(curves) != wanted:
        missing = ", ".join(f"{t} C {r}" for t, r in sorted(wanted - set(curves)))
        raise DataError(f"{base}: no start-up run at {missing}")
    return curves


def commit_of(runs):
    path = Path(runs) / "runs.md"
    try:
        match = COMMIT.search(path.read_text())
    except OSError as e:
        raise DataError(f"cannot read {path}: {e.strerror}") from None
    if not match:
        raise DataError(f"{path}: no commit line")
    if match[2] != "a clean tree":
        raise DataError(f"{path}: the runs were made with uncommitted changes")
    return match[1]


# ---- Plots -----------------------------------------------------------------------

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _title(what, source, commit):
    return f"{what}, {source} ({commit})\ncorners: {', '.join(CORNERS)}"


def plot_psrr(curves, out, source, commit):
    plt = _pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for corner, colour in CORNERS.items():
        c = curves[corner]
        axis.semilogx(c["frequency"], c["psrr_db"], color=colour, label=corner)
    axis.plot([1, 1e3], [40, 40], color="grey", linestyle=":", label="limit, DC-1 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title(_title("PSRR of VREF", source, commit), fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def plot_noise(curves, out, source, commit):
    plt = _pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for corner, colour in CORNERS.items():
        c = curves[corner]
        axis.loglog(c["frequency"], c["vn_uv"], color=colour, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density (uV/rtHz)")
    axis.set_title(_title("Output noise of VREF (.noise)", source, commit), fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def plot_startup(curves, out, source, commit):
    plt = _pyplot()
    figure, axes = plt.subplots(1, 3, figsize=(8.0, 3.6), sharey=True)
    for axis, ramp in zip(axes, RAMPS):
        scale = 1e3 if ramp == "1m" else 1e6
        for corner, colour in CORNERS.items():
            for temp, style in zip(TEMPS, ("-", "--")):
                c = curves[corner][(temp, ramp)]
                axis.plot([scale * t for t in c["time"]], c["su_vref"], color=colour,
                          linestyle=style, linewidth=0.9,
                          label=f"{corner}, {temp} C" if ramp == RAMPS[0] else None)
        axis.axvline(scale * RAMP_SECONDS[ramp], color="grey", linestyle=":", linewidth=0.8)
        if ramp != "1m":
            axis.set_xlim(0, 150)
        axis.set_xlabel("time (ms)" if ramp == "1m" else "time (us)")
        axis.set_title(f"{ramp}s supply ramp", fontsize=8)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("VREF (V), code 16")
    figure.legend(fontsize=6, ncol=5, loc="lower center")
    figure.suptitle(_title("VREF after a supply ramp from zero", source, commit), fontsize=8)
    figure.tight_layout(rect=(0, 0.12, 1, 1))
    figure.savefig(out, dpi=80)
    plt.close(figure)


def plot_supply_step(curves, out, source, commit):
    plt = _pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": (1, 2)})
    for corner, colour in CORNERS.items():
        c = curves[corner]
        time = [1e6 * t for t in c["time"]]
        before = c["ss_vref"][0]
        top.plot(time, c["ss_vdd"], color=colour, linewidth=0.9)
        bottom.plot(time, [100 * (v - before) / before for v in c["ss_vref"]], color=colour,
                    linewidth=0.9, label=corner)
    for limit in (-2, 2):
        bottom.axhline(limit, color="grey", linestyle=":", linewidth=0.8)
    top.set_ylabel("VDD (V)")
    bottom.set_ylabel("VREF change (%), code 16")
    bottom.set_xlabel("time (us)")
    top.set_title(_title("VREF through 100 mV supply steps\n(1 us edges)", source, commit),
                  fontsize=8)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    bottom.legend(fontsize=7, ncol=5)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


# ---- Figures for the datasheet ---------------------------------------------------

def figures(runs, trim_runs, psrr, noise):
    """The datasheet's figures as Markdown lines."""
    lines = ["| corner | PSRR DC-1 kHz, dB | at 10 kHz | at 100 kHz | worst 1 Hz-1 MHz | at, kHz | "
             "noise at 1 kHz, uV/rtHz | rms 10 Hz-100 kHz, uV | rms 1 Hz-1 MHz, uV |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        f, p = psrr[corner]["frequency"], psrr[corner]["psrr_db"]
        nf, n = noise[corner]["frequency"], noise[corner]["vn_uv"]
        worst, worst_hz = worst_in_band(f, p, 1, 1e6)
        lines.append(f"| {corner} | {worst_in_band(f, p, 1, 1e3)[0]:.1f} | {at_frequency(f, p, 1e4):.1f} "
                     f"| {at_frequency(f, p, 1e5):.1f} | {worst:.1f} | {worst_hz / 1e3:.0f} "
                     f"| {at_frequency(nf, n, 1e3):.2f} | {rms_noise(nf, n, 10, 1e5):.1f} "
                     f"| {rms_noise(nf, n, 1, 1e6):.1f} |")

    table = read_columns(run_folder(runs, "trim_table", "tt") / "trim_table.txt", ["code", "vref"])
    rows = trim_steps(table["code"], table["vref"])
    lines += ["", f"Trim table at tt, nearest code to {TARGET} V: {nearest_code(rows)}", "",
              "| code | VREF, V | step, mV |", "|---|---|---|"]
    for code, vref, step in rows:
        lines.append(f"| {code} | {vref:.5f} | {'' if step is None else f'{1e3 * step:.3f}'} |")

    lines += ["", "| corner | untrimmed VREF at code 0, mean, V | one sigma, mV | one sigma, % "
              "| least, V | greatest, V | codes chosen | trimmed VREF at 27 C, V |",
              "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        parts = trim_logs(trim_runs, corner)
        mean, sigma, low, high = spread([p[0] for p in parts])
        codes = [p[1] for p in parts]
        trimmed = [v for p in parts for v in p[2]]
        lines.append(f"| {corner} | {mean:.4f} | {1e3 * sigma:.2f} | {100 * sigma / mean:.2f} "
                     f"| {low:.4f} | {high:.4f} | {min(codes)}-{max(codes)} "
                     f"| {min(trimmed):.4f}-{max(trimmed):.4f} |")
    return lines


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: plot_datasheet.py RUNS DOC SOURCE TRIM_RUNS")
    runs, doc, source, trim_runs = Path(argv[0]), Path(argv[1]), argv[2], Path(argv[3])
    try:
        commit = commit_of(runs)
        psrr = {c: read_columns(run_folder(runs, "psrr_curve", c) / "psrr_curve.txt",
                                ["frequency", "psrr_db"]) for c in CORNERS}
        noise = {c: read_columns(run_folder(runs, "noise_curve", c) / "noise_curve.txt",
                                 ["frequency", "vn_uv"]) for c in CORNERS}
        startup = {c: startup_curves(runs, c) for c in CORNERS}
        step = {c: read_columns(run_folder(runs, "supply_step", c) / "supply_step_curve.txt",
                                ["time", "ss_vdd", "ss_vref"]) for c in CORNERS}
        lines = figures(runs, trim_runs, psrr, noise)
    except DataError as e:
        raise SystemExit(f"plot_datasheet: {e}")
    plot_psrr(psrr, doc / "psrr.png", source, commit)
    plot_noise(noise, doc / "noise.png", source, commit)
    plot_startup(startup, doc / "startup.png", source, commit)
    plot_supply_step(step, doc / "supply_step.png", source, commit)
    summary = runs / "figures.md"
    summary.write_text("\n".join([f"# Datasheet figures, runs on {commit}", "",
                                  "Generated by scripts/plot_datasheet.py.", ""] + lines) + "\n")
    print("\n".join(lines))
    print(f"wrote {doc / 'psrr.png'}, {doc / 'noise.png'}, {doc / 'startup.png'}, "
          f"{doc / 'supply_step.png'} and {summary}")


if __name__ == "__main__":
    main(sys.argv[1:])
