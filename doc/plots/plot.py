# ==============================================================================
# plot.py              datasheet figures from the tables of doc/plots
# ==============================================================================

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:orange",
           "fast_cold": "tab:cyan", "fast_hot": "tab:red"}


def table(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"plot: {path} holds no rows")
    return {name: [float(row[name]) for row in rows] for name in rows[0]}


# ------------------------------------------------------------------------------
# S11 and k against frequency
# ------------------------------------------------------------------------------

def rf(folder, picture):
    figure, (match, stability) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=100)

    for corner in CORNERS:
        data = table(f"{folder}/s11_{corner}.csv")
        match.plot([hz/1e6 for hz in data["hz"]], data["s11_db"],
                   color=COLOURS[corner], label=corner, linewidth=1)
    match.axvspan(902, 928, color="0.9")
    match.axhline(-9, color="0.4", linestyle="--", linewidth=0.8)
    match.set_xlabel("Frequency (MHz)")
    match.set_ylabel("S11 (dB)")
    match.set_title("Input match, LGND 1 nH")
    match.legend(fontsize=7)
    match.grid(linewidth=0.3)

    for corner in CORNERS:
        data = table(f"{folder}/stability_{corner}.csv")
        stability.loglog(data["hz"], data["k"], color=COLOURS[corner],
                           label=corner, linewidth=1)
    stability.axhline(1, color="0.4", linestyle="--", linewidth=0.8)
    stability.set_ylim(0.5, 1e4)
    stability.set_xlabel("Frequency (Hz)")
    stability.set_ylabel("Rollett k")
    stability.set_title("Stability, LGND 1 nH")
    stability.grid(linewidth=0.3, which="both")

    figure.tight_layout()
    figure.savefig(picture)


# ------------------------------------------------------------------------------
# Envelope and baseband against input power
# ------------------------------------------------------------------------------

def levels(folder, picture):
    with open(f"{folder}/levels.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"plot: {folder}/levels.csv holds no rows")
    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    for corner in CORNERS:
        points = sorted((float(row["pin_dbm"]), row) for row in rows
                        if row["corner"] == corner)
        power = [pin for pin, _ in points]
        for name, style in (("env", "-"), ("bb", "--")):
            axes.semilogy(power, [float(row[f"{name}_transistor_mv"]) for _, row in points],
                          style, color=COLOURS[corner], marker="o", markersize=3,
                          linewidth=1, label=f"{corner}" if name == "env" else None)
            axes.semilogy(power, [float(row[f"{name}_model_mv"]) for _, row in points],
                          linestyle="none", color=COLOURS[corner], marker="x",
                          markersize=5)
    axes.set_xlabel("Input power (dBm)")
    axes.set_ylabel("Step (mV)")
    axes.set_title("Detector output (solid) and baseband (dashed)")
    axes.legend(fontsize=7, title="transistors o, model x", title_fontsize=7)
    axes.grid(linewidth=0.3, which="both")
    figure.tight_layout()
    figure.savefig(picture)


# ------------------------------------------------------------------------------
# Wake-up timing diagram
# ------------------------------------------------------------------------------

# Pattern of the wake bench: PD falls at 1 us, the idle bit starts at 15 us,
# bits of 2 us, carrier in bits 1 and 4 of 0 to 5
PATTERN = [(17e-6, 19e-6), (23e-6, 25e-6)]


def timing(folder, picture):
    data = table(f"{folder}/timing_tt.csv")
    time = [t*1e6 for t in data["time"]]
    half = 0.9
    traces = [("PD", "pd"), ("BIASOK", "biasok"), ("SEARCH", "search"),
              ("THREN", "thren"), ("READY", "ready"), ("CMP", "cmp"),
              ("DOUT", "dout"), ("WAKE", "wake")]
    rows = len(traces) + 2
    figure, axes = plt.subplots(figsize=(9, 4.6), dpi=100)

    carrier = [1.0 if any(start <= t*1e-6 < end for start, end in PATTERN) else 0.0
               for t in time]
    level = rows - 1
    axes.fill_between(time, level, [level + 0.7*c for c in carrier],
                      step="post", color="tab:red", alpha=0.6)
    axes.text(-0.4, level + 0.2, "carrier", ha="right", fontsize=8)

    level = rows - 2
    codes = [sum(16 >> i for i, name in enumerate(["trim4", "trim3", "trim2", "trim1", "trim0"])
                 if data[name][k] > half) for k in range(len(time))]
    axes.plot(time, [level + 0.7*code/31 for code in codes], color="tab:purple",
              linewidth=1, drawstyle="steps-post")
    axes.text(-0.4, level + 0.2, "TRIM[4:0]", ha="right", fontsize=8)
    # The bridges start at 0 and reach the reset code within nanoseconds
    changes = [k for k in range(1, len(codes))
               if codes[k] != codes[k - 1] and time[k] > 0.5]
    for k in changes:
        axes.text(time[k] + 0.05, level + 0.75, str(codes[k]), fontsize=6)

    for row, (label, name) in enumerate(traces):
        level = len(traces) - 1 - row
        axes.plot(time, [level + 0.7*(v > half) for v in data[name]],
                  color="black", linewidth=1, drawstyle="steps-post")
        axes.text(-0.4, level + 0.2, label, ha="right", fontsize=8)

    axes.set_xlim(0, time[-1])
    axes.set_ylim(-0.3, rows)
    axes.set_yticks([])
    axes.set_xlabel("Time (us)")
    axes.set_title("Wake-up and the pattern 1001 at -45 dBm, tt, CLK 4 MHz")
    axes.grid(axis="x", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    drawings = {"rf": rf, "levels": levels, "timing": timing}
    if len(sys.argv) != 4 or sys.argv[1] not in drawings:
        sys.exit("usage: plot.py rf|levels|timing FOLDER PICTURE")
    drawings[sys.argv[1]](sys.argv[2], sys.argv[3])
