#!/usr/bin/env python3
"""Plots trimmed VREF against temperature from the trim bench's logs of a signoff run.

    plot_vref_temp.py RUNS OUT.png SOURCE [REFERENCE]

RUNS: the trim bench's folder of the run (.../spec/trim). REFERENCE, if given and not empty:
the folder (--out) of a `signoff sim ... trim --corner tt --samples 0` run of the first-order
core, revision A (d01877b), whose nominal part is drawn dashed in grey for comparison.
"""

import re
import sys
from pathlib import Path

POINT = re.compile(r"^code (\d+), ([\d.]+) V, (-?\d+) C, meter off: VREF ([\d.]+) V$")
CORNERS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red",
           "skew_fs_cold": "tab:purple", "skew_sf_hot": "tab:orange"}


def sweep(log):
    """(temperature, VREF) of the temperature sweep: the points at the corner's supply, meter off."""
    points = [POINT.match(line) for line in log.read_text().splitlines()]
    points = [(int(p[3]), float(p[4]), float(p[2])) for p in points if p]
    if not points:
        raise SystemExit(f"{log}: no temperature sweep in the log")
    supply = points[-1][2]
    return sorted({(t, v) for t, v, s in points if s == supply})


REFERENCE_LABEL = "revision A (d01877b), tt nominal"


def reference_log(run):
    """The nominal tt part's log of a reference run's folder (its --out)."""
    logs = sorted((Path(run) / "spec" / "trim").glob("tt*/command.log"))
    logs = [log for log in logs if "_sample_" not in log.parent.name]
    if len(logs) != 1:
        raise SystemExit(f"{run}: {len(logs)} nominal tt trim logs, not one")
    return logs[0]


def main(runs, out, source, reference=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.6))
    if reference:
        temps, vrefs = zip(*sweep(reference_log(reference)))
        axis.plot(temps, [1e3 * v for v in vrefs], color="grey", linestyle="--", linewidth=1.5,
                  label=REFERENCE_LABEL, zorder=3)
    for corner, colour in CORNERS.items():
        samples = sorted(Path(runs).glob(f"{corner}_temp_27_sample_*/command.log"))
        for log in samples:
            temps, vrefs = zip(*sweep(log))
            axis.plot(temps, [1e3 * v for v in vrefs], color=colour, alpha=0.15, linewidth=0.8)
        temps, vrefs = zip(*sweep(Path(runs) / f"{corner}_temp_27" / "command.log"))
        axis.plot(temps, [1e3 * v for v in vrefs], color=colour, linewidth=2, label=f"{corner} nominal")
    axis.axhspan(600 * 0.996, 600 * 1.004, color="grey", alpha=0.1, label="600 mV +-0.4 %")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("trimmed VREF (mV)")
    axis.set_title(f"Trimmed VREF (thin lines: 20 mismatch samples a corner)\n{source}", fontsize=8)
    axis.grid(True, alpha=0.3)
    # below the axes, clear of the curves
    axis.legend(fontsize=7, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.14))
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        raise SystemExit("usage: plot_vref_temp.py RUNS OUT.png SOURCE (schematic or extracted core) "
                         "[REFERENCE (revision A's tt trim run)]")
    main(*sys.argv[1:5])
