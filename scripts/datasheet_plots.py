# Generates the datasheet's plots in doc/ from the folders of a sign-off run
# (build/signoff/ulura/spec by default). Run by `make plots`; the PNG files it
# writes are committed beside the datasheet.
import glob
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

MAIN_CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def fail(message):
    sys.exit(f"datasheet_plots: {message}")


def folder(spec, bench, corner):
    path = os.path.join(spec, bench, corner)
    if not os.path.isdir(path):
        fail(f"no run folder {path}; run signoff first")
    return path


def table(path, columns):
    # wrdata writes each vector as a pair of columns, its scale and its values
    if not os.path.isfile(path):
        fail(f"no data file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                fail(f"{path} line {number}: not a number in '{line.strip()}'")
            if len(values) != 2 * columns or not all(math.isfinite(value) for value in values):
                fail(f"{path} line {number}: expected {2 * columns} finite numbers")
            rows.append([values[0]] + values[1::2])
    if not rows:
        fail(f"{path} holds no rows")
    return [list(column) for column in zip(*rows)]


def figures(path):
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def save(figure, name):
    path = os.path.join("doc", name)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    size = os.path.getsize(path)
    if size > 150_000:
        fail(f"{path} is {size} bytes, over 150 kB")
    print(f"wrote {path} ({size} bytes)")


def gain_plot(spec):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in MAIN_CORNERS:
        frequency, gain = table(os.path.join(folder(spec, "channel", corner), "channel_gain.dat"), 1)
        axis.semilogx(frequency, gain, label=corner, color=COLOURS[corner])
    axis.set_xlim(1e-3, 1e7)
    axis.set_ylim(0, 45)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential gain (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(figure, "datasheet_gain.png")


def noise_plot(spec):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in MAIN_CORNERS:
        frequency, density = table(os.path.join(folder(spec, "noise", corner), "noise_density.dat"), 1)
        axis.loglog(frequency, [1e9 * value for value in density], label=corner, color=COLOURS[corner])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(figure, "datasheet_noise.png")


def trim_plot(spec):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for offset, corner in enumerate(MAIN_CORNERS):
        paths = sorted(glob.glob(os.path.join(spec, "ota", f"{corner}_sample_*", "command.log")))
        if not paths:
            fail(f"no ota samples at {corner}")
        before, after = [], []
        for path in paths:
            values = figures(path)
            if "gain_db" not in values or "untrimmed_gain_db" not in values:
                fail(f"{path} holds no gain figures")
            before.append(values["untrimmed_gain_db"] * (1 if values.get("untrimmed_gain_sign", 1) > 0 else -1))
            after.append(values["gain_db"])
        axis.scatter([offset - 0.15] * len(before), before, marker="x", color=COLOURS[corner],
                     label=f"{corner}, code 8")
        axis.scatter([offset + 0.15] * len(after), after, marker="o", color=COLOURS[corner],
                     facecolors="none", label=f"{corner}, trimmed")
    axis.axhline(70, color="black", linewidth=0.8, linestyle="--")
    axis.set_xticks(range(len(MAIN_CORNERS)), MAIN_CORNERS)
    axis.set_ylabel("OTA open-loop gain (dB, sign of the gain)")
    axis.grid(True, axis="y", alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    save(figure, "datasheet_trim.png")


def swing_plot(spec):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in MAIN_CORNERS:
        points = []
        for path in glob.glob(os.path.join(folder(spec, "swing", corner), "final*.out")):
            with open(path) as handle:
                for line in handle:
                    words = line.split()
                    if len(words) == 6 and words[:2] == ["point", "output"]:
                        target, gain, sign, output = (float(word) for word in words[2:])
                        if sign > 0 and abs(output - target) <= 1e-3:
                            points.append((output, gain))
        if not points:
            fail(f"no swing points at {corner}")
        points.sort()
        axis.plot([point[0] for point in points], [point[1] for point in points], marker=".",
                  label=corner, color=COLOURS[corner])
    axis.axhline(70, color="black", linewidth=0.8, linestyle="--")
    axis.set_xlabel("differential output (V)")
    axis.set_ylabel("OTA open-loop gain (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(figure, "datasheet_swing.png")


def steps_plot(spec):
    figure, (common, differential) = plt.subplots(1, 2, figsize=(7, 3.2))
    for corner in MAIN_CORNERS:
        time, outcm, outdm = table(os.path.join(folder(spec, "steps", corner), "steps.dat"), 2)
        keep = [index for index, value in enumerate(time) if 2.45e-3 <= value <= 2.75e-3]
        common.plot([1e3 * time[index] for index in keep], [1e3 * outcm[index] for index in keep],
                    label=corner, color=COLOURS[corner])
        keep = [index for index, value in enumerate(time) if 2.85e-3 <= value <= 3.2e-3]
        differential.plot([1e3 * time[index] for index in keep], [1e3 * outdm[index] for index in keep],
                          label=corner, color=COLOURS[corner])
    common.set_title("50 mV common-mode step at 2.5 ms", fontsize=9)
    common.set_xlabel("time (ms)")
    common.set_ylabel("output common mode (mV)")
    differential.set_title("0.5 mV differential step at 2.9 ms", fontsize=9)
    differential.set_xlabel("time (ms)")
    differential.set_ylabel("differential output (mV)")
    for axis in (common, differential):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    save(figure, "datasheet_steps.png")


def main():
    spec = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "signoff", "ulura", "spec")
    gain_plot(spec)
    noise_plot(spec)
    trim_plot(spec)
    swing_plot(spec)
    steps_plot(spec)


if __name__ == "__main__":
    main()
