# Datasheet plots
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def fail(message):
    print(f"plots: {message}", file=sys.stderr)
    sys.exit(1)


def one_file(pattern):
    matches = sorted(glob.glob(pattern))
    if len(matches) != 1:
        fail(f"expected one file for {pattern}, found {len(matches)}")
    return matches[0]


def columns(path, count):
    """Read a whitespace table, skipping comments; wrdata writes time and value pairs."""
    rows = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            fields = line.split()
            if len(fields) < count:
                fail(f"short line in {path}: {line.strip()}")
            try:
                rows.append([float(field) for field in fields[:count]])
            except ValueError:
                fail(f"unparsed line in {path}: {line.strip()}")
    if not rows:
        fail(f"{path} holds no data")
    return list(zip(*rows))


def figure_value(path, name):
    with open(path) as handle:
        text = handle.read()
    match = re.search(rf"^{name} = (\S+)", text, re.M)
    if not match:
        fail(f"{path} prints no {name}")
    return float(match.group(1))


def save(figure, folder, name):
    path = os.path.join(folder, name)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"plots: wrote {path}")


if len(sys.argv) != 3:
    fail("usage: plots.py SIGNOFF_FOLDER DOC_FOLDER")
runs, out = sys.argv[1], sys.argv[2]
spec = os.path.join(runs, "spec")

# Plot the trip transfer from the threshold staircases at tt
# Only the staircases' levels near each trip are drawn, so that the jumps
# between the bench's cases do not hide the hysteresis.
print("plots: trip transfer")
data = columns(one_file(os.path.join(spec, "threshold", "tt", "staircase.txt")), 6)
figure, axes = plt.subplots(1, 2, figsize=(7, 3))
for axis, flag, sign, name in ((axes[0], data[3], 1, "hi"), (axes[1], data[5], -1, "lo")):
    level = [sign * 1e3 * value for value in data[1]]
    points = [(x, y) for x, y in zip(level, flag) if 20 < x < 30]
    axis.plot([x for x, _ in points], [y for _, y in points], ".", markersize=2)
    axis.set_xlabel("|differential input| (mV)")
    axis.set_ylabel(f"{name} (V)")
    axis.set_title(f"{name}, tt, extracted detector")
    axis.grid(alpha=0.3)
save(figure, out, "trip_transfer.png")

# Plot one wake sequence at tt
print("plots: wake sequence")
data = columns(one_file(os.path.join(spec, "wake", "tt", "sequence.txt")), 14)
time = [1e6 * value for value in data[0]]
names = ["input (mV)", "hi", "awake", "sample", "valid", "code"]
traces = [[1e3 * value for value in data[1]], data[3], data[7], data[9], data[11], data[13]]
figure, axes = plt.subplots(len(names), 1, sharex=True, figsize=(7, 6.5))
for axis, name, trace in zip(axes, names, traces):
    axis.plot(time, trace, linewidth=0.8)
    axis.set_ylabel(name, rotation=0, ha="right", va="center")
    axis.grid(alpha=0.3)
axes[-1].set_xlabel("time (us)")
axes[0].set_title("Wake, convert and sleep at tt (schematic macro, extracted detector)")
save(figure, out, "wake_sequence.png")

# Plot the model's spectrum at ss, 70 C
print("plots: spectrum")
model_folder = os.path.dirname(one_file(os.path.join(spec, "model", "ss*70*", "spectrum.txt")))
data = columns(os.path.join(model_folder, "spectrum.txt"), 2)
points = 2 * (len(data[0]) - 1)
frequency = [62.5 * value / points for value in data[0][1:]]
enob = figure_value(os.path.join(model_folder, "command.log"), "enob_bits")
figure, axes = plt.subplots(figsize=(6, 3.2))
axes.plot(frequency, data[1][1:], linewidth=0.7)
axes.set_ylim(-140, 5)
axes.set_xlabel("frequency (kHz)")
axes.set_ylabel("dBFS")
axes.set_title(f"Model spectrum, ss 70 C, 1024 points, ENOB {enob:.2f} bit")
axes.grid(alpha=0.3)
save(figure, out, "spectrum.png")

# Plot DNL and INL from the model's ramp at ss, 70 C
print("plots: DNL and INL")
data = columns(os.path.join(model_folder, "dnl.txt"), 3)
figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6, 4))
axes[0].plot(data[0], data[1], linewidth=0.6)
axes[0].set_ylabel("DNL (LSB)")
axes[1].plot(data[0], data[2], linewidth=0.6)
axes[1].set_ylabel("INL (LSB)")
axes[1].set_xlabel("code")
axes[0].set_title("Model DNL and INL, ss 70 C")
for axis in axes:
    axis.grid(alpha=0.3)
save(figure, out, "dnl_inl.png")

# Plot the current breakdown at tt
print("plots: current breakdown")
sleep_log = one_file(os.path.join(spec, "sleep", "tt", "run.log"))
active_log = one_file(os.path.join(spec, "active", "tt", "run.log"))
sleep_parts = {"analog": figure_value(sleep_log, "analog_na"),
               "logic": figure_value(sleep_log, "logic_na")}
active_parts = {"analog": 1e3 * figure_value(active_log, "analog_ua"),
                "reference": 1e3 * figure_value(active_log, "reference_ua"),
                "logic": 1e3 * figure_value(active_log, "logic_ua")}
figure, axes = plt.subplots(1, 2, figsize=(7, 3))
for axis, title, parts in ((axes[0], "sleep (nA)", sleep_parts), (axes[1], "active (nA)", active_parts)):
    bottom = 0
    for name, value in parts.items():
        axis.bar([0], [value], bottom=bottom, label=f"{name} {value:.0f}")
        bottom += value
    axis.set_title(title)
    axis.set_xticks([])
    axis.legend(fontsize=8)
figure.suptitle("Current at tt, 1.8 V, 27 C (routed controller on transistors)")
save(figure, out, "currents.png")
