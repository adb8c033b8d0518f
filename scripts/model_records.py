import argparse
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
import time

import numpy as np

import wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

TONE_HZ = 1000.0
AMPLITUDES_VPP = [round(0.1 * step, 1) for step in range(1, 13)]
CLIPPED = re.compile(r"measure: the output fundamental reaches .*aimed at")

SEED = 4045
RATE_HZ = 20000.0
LENGTH_S = 60.0
SETTLE_S = 2.0
BAND_HZ = (1.0, 5000.0)
ECG_BAND_HZ = (0.5, 150.0)
SEGMENT_S = 10.0
CHECK_HZ = 5000.0
CHECK_AMPLITUDE_V = 1e-4


def fail(message):
    sys.exit(f"model_records: {message}")


def shown(path):
    relative = os.path.relpath(path, ROOT)
    return path if relative.startswith("..") else relative


def finite(name, value):
    if not math.isfinite(value):
        fail(f"{name} is not finite ({value})")
    return value


def read_density(path):
    if not os.path.isfile(path):
        fail(f"no noise density file {path}")
    try:
        frequency, density = wrdata.read(path, 1)
    except ValueError as error:
        fail(str(error))
    if len(frequency) < 2:
        fail(f"{path} holds {len(frequency)} rows, at least 2 needed")
    for point, (hertz, value) in enumerate(zip(frequency, density), 1):
        if hertz <= 0.0 or value <= 0.0:
            fail(f"{path} point {point}: frequency and density must be positive")
        if point > 1 and hertz <= frequency[point - 2]:
            fail(f"{path} point {point}: frequency not increasing")
    return np.array(frequency), np.array(density)


def density_at(frequency, density, points):
    points = np.asarray(points, dtype=float)
    inside = (points >= frequency[0]) & (points <= frequency[-1])
    result = np.zeros_like(points)
    result[inside] = np.exp(np.interp(np.log(points[inside]), np.log(frequency), np.log(density)))
    return result


def density_rms(frequency, density, low, high):
    low = max(low, frequency[0])
    high = min(high, frequency[-1])
    if high <= low:
        return 0.0
    grid = np.geomspace(low, high, 200001)
    power = density_at(frequency, density, grid) ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2.0))


# unit white noise has a one-sided density of sqrt(2 / rate), hence the scale
def synthesize(frequency, density, count, rate, seed):
    white = np.random.default_rng(seed).standard_normal(count)
    spectrum = np.fft.rfft(white)
    spectrum *= density_at(frequency, density, np.fft.rfftfreq(count, 1.0 / rate)) * math.sqrt(rate / 2.0)
    return np.fft.irfft(spectrum, count)


def band_mask(count, rate, low, high):
    points = np.fft.rfftfreq(count, 1.0 / rate)
    return (points >= low) & (points <= high) & (points > 0.0) & (points < rate / 2.0)


def band_rms(record, rate, low, high):
    spectrum = np.fft.rfft(record)
    power = np.abs(spectrum[band_mask(len(record), rate, low, high)]) ** 2
    return math.sqrt(2.0 * float(np.sum(power))) / len(record)


def band_limit(record, rate, low, high):
    spectrum = np.fft.rfft(record) * band_mask(len(record), rate, low, high)
    return np.fft.irfft(spectrum, len(record))


def tone_amplitude(record, cycles):
    phase = 2.0 * math.pi * cycles * np.arange(len(record)) / len(record)
    return 2.0 * abs(np.sum(record * np.exp(-1j * phase))) / len(record)


def simulator():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found on PATH")
    result = subprocess.run(["iverilog", "-V"], capture_output=True, text=True)
    text = (result.stdout + result.stderr).strip()
    version = text.splitlines()[0] if text else ""
    match = re.search(r"version (\d+)", version)
    if not match or int(match.group(1)) < 13:
        fail(f"Icarus Verilog 13 or later is needed, found '{version}' at {shutil.which('iverilog')}")
    return version


def compile_top(top, folder):
    image = os.path.join(folder, f"{top}.vvp")
    sources = [os.path.join(ROOT, "model", name) for name in ("ulura_channel.sv", f"{top}.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", image, *sources],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        fail(f"iverilog failed on {top}:\n{result.stdout}")
    return image


def simulate(image, params, *plusargs):
    result = subprocess.run(["vvp", "-n", image, f"+params={params}", *plusargs],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) (\S+)$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return result.returncode, result.stdout, values


def printed(values, names, output):
    for name in names:
        if name not in values:
            fail(f"the model printed no {name}:\n{output}")
        finite(name, values[name])
    return values


def thd_sweep(image, params):
    rows = []
    figures = None
    for amplitude in AMPLITUDES_VPP:
        status, output, values = simulate(image, params, f"+frequency={TONE_HZ:g}", f"+amplitude_vpp={amplitude:g}")
        if status == 0:
            values = printed(values, ("gain_db", "formula_gain_db", "thd_db"), output)
            figures = figures or values
            rows.append((amplitude, f"{values['thd_db']:.1f}"))
            continue
        clipped = CLIPPED.search(output)
        if not clipped:
            fail(f"measure failed at {amplitude:g} Vpp (exit {status}):\n{output}")
        rows.append((amplitude, f"not reached ({clipped.group(0)})"))
    return rows, figures


def record(image, params, samples, folder, name):
    source = os.path.join(folder, f"{name}_in.txt")
    sink = os.path.join(folder, f"{name}_out.txt")
    np.savetxt(source, samples, fmt="%.9e")
    status, output, values = simulate(image, params, f"+input={source}", f"+output={sink}",
                                      f"+period={1.0 / RATE_HZ:.12g}")
    if status != 0:
        fail(f"record failed on {shown(source)} (exit {status}):\n{output}")
    values = printed(values, ("gain_formula", "f_hp_hz", "f_lp_hz", "samples"), output)
    with open(sink) as handle:
        try:
            result = np.array(handle.read().split(), dtype=float)
        except ValueError:
            fail(f"{shown(sink)} holds a value that is not a number")
    if len(result) != len(samples) or values["samples"] != len(samples):
        fail(f"{shown(sink)} holds {len(result)} values for {len(samples)} samples")
    if not np.all(np.isfinite(result)):
        fail(f"{shown(sink)} holds a value that is not finite")
    return result, values


def noise_records(image, params, frequency, density, folder):
    count = int(round(LENGTH_S * RATE_HZ))
    settle = int(round(SETTLE_S * RATE_HZ))
    segment = int(round(SEGMENT_S * RATE_HZ))

    noise = synthesize(frequency, density, count, RATE_HZ, SEED)
    output, values = record(image, params, np.concatenate([noise[-settle:], noise]), folder, "noise")
    gain = values["gain_formula"]
    referred = output[settle:] / gain

    # short tone at the record's own rate, for the model's response at the band edge
    check = CHECK_AMPLITUDE_V * np.sin(2.0 * math.pi * CHECK_HZ / RATE_HZ * np.arange(4000))
    tone, _ = record(image, params, check, folder, "check")
    held = tone[2000:]
    edge_db = 20.0 * math.log10(tone_amplitude(held, len(held) * CHECK_HZ / RATE_HZ) / CHECK_AMPLITUDE_V / gain)

    # ecg band, worst segment
    ecg = band_limit(referred, RATE_HZ, *ECG_BAND_HZ)
    spans = [float(np.ptp(ecg[start:start + segment])) for start in range(0, count - segment + 1, segment)]
    worst = int(np.argmax(spans))

    # band figures
    last_density = float(density[-1])
    flat_top = math.sqrt(density_rms(frequency, density, *BAND_HZ) ** 2
                         + last_density ** 2 * max(0.0, BAND_HZ[1] - frequency[-1]))
    figures = {
        "whole": float(np.sqrt(np.mean(referred ** 2))),
        "band": band_rms(referred, RATE_HZ, *BAND_HZ),
        "ecg": spans[worst],
        "density": density_rms(frequency, density, *BAND_HZ),
        "input": band_rms(noise, RATE_HZ, *BAND_HZ),
        "flat_top": flat_top,
        "edge_db": edge_db,
    }
    for name, value in figures.items():
        finite(name, value)
    return figures, values, worst, len(spans)


def table(rows):
    widths = [max(len(str(row[column])) for row in rows) for column in range(len(rows[0]) - 1)]
    return ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) + "  " + str(row[-1])
            for row in rows]


def report(arguments, params, density_path, version, thd_rows, thd_figures, noise, model, worst, segments,
           top_hz, times):
    micro = 1e6
    if thd_figures:
        thd_text = (f"Each row is one run of measure.sv at {TONE_HZ:g} Hz, aimed at the differential output "
                    f"fundamental given, with harmonics 2 to 9. The measured small-signal gain at this tone is "
                    f"{thd_figures['gain_db']:.3f} dB.")
    else:
        thd_text = f"Each row is one run of measure.sv at {TONE_HZ:g} Hz. No amplitude was reached."
    lines = [
        "python3 " + " ".join(shlex.quote(word) for word in sys.argv),
        *table([
            ("model parameters", shown(params)),
            ("noise density", shown(density_path)),
            ("simulator", f"{version}, model/ulura_channel.sv with model/measure.sv and model/record.sv"),
        ]),
        "",
        f"Corner {arguments.corner}. The model gives gain_formula {model['gain_formula']:.6g} "
        f"({20.0 * math.log10(model['gain_formula']):.3f} dB), a high-pass corner of {model['f_hp_hz']:.4g} Hz "
        f"and a low-pass corner of {model['f_lp_hz']:.5g} Hz.",
        "",
        "THD against output amplitude",
        "",
        thd_text,
        "",
        *table([("output (Vpp)", "THD (dB)")] + [(f"{amplitude:.1f}", text) for amplitude, text in thd_rows]),
        "",
        "Input-referred noise record",
        "",
        "These figures are estimates. The devices in ngspice are silent in transient, so the record is "
        "synthesised from the .noise spectrum of the transistor channel and the model only filters it. "
        "The model has no noise of its own.",
        "",
        f"White Gaussian noise from NumPy's default_rng({SEED}) is shaped in the frequency domain to the "
        f"density, interpolated log-log and set to zero outside the file's range of {frequency_text(top_hz[0])} "
        f"to {frequency_text(top_hz[1])}. The record is {LENGTH_S:g} s long at {RATE_HZ / 1000:g} kHz. "
        f"The model first runs the last {SETTLE_S:g} s of the record, which are dropped as settling time, so "
        f"the {LENGTH_S:g} s that are kept start settled and wrap around without a step, as the input does. "
        "The model output is divided by gain_formula to refer it to the input.",
        "",
        *table([
            ("figure", "value"),
            (f"rms of the whole record after {SETTLE_S:g} s of settling",
             f"{noise['whole'] * micro:.3f} uVrms"),
            ("rms from 1 Hz to 5 kHz, from the spectrum of the output record",
             f"{noise['band'] * micro:.3f} uVrms"),
            (f"largest peak-to-peak from 0.5 Hz to 150 Hz over {segments} segments of {SEGMENT_S:g} s",
             f"{noise['ecg'] * micro:.3f} uVpp (segment {worst + 1})"),
            ("rms from 1 Hz to 5 kHz, integrated from the density file",
             f"{noise['density'] * micro:.3f} uVrms"),
            ("rms from 1 Hz to 5 kHz of the synthesised input record",
             f"{noise['input'] * micro:.3f} uVrms"),
            (f"model gain at {CHECK_HZ / 1000:g} kHz sampled at {RATE_HZ / 1000:g} kHz, against gain_formula",
             f"{noise['edge_db']:.2f} dB"),
        ]),
        "",
        "The ECG band is cut from the record's spectrum by a brick-wall filter. The band rms of the output "
        "falls below that of the input record by the model's response near 5 kHz, which the last row gives "
        "for backward Euler at the record's sample period.",
    ]
    if top_hz[1] < BAND_HZ[1]:
        lines += [
            "",
            f"The density file stops at {frequency_text(top_hz[1])}, so nothing above it is synthesised or "
            f"integrated. With its last value held to 5 kHz, the integral from 1 Hz to 5 kHz would be "
            f"{noise['flat_top'] * micro:.3f} uVrms.",
        ]
    lines += [
        "",
        f"Run time: {times['thd']:.0f} s for the THD sweep and {times['noise']:.0f} s for the noise record, "
        "on one core.",
    ]
    return "\n".join(lines) + "\n"


def frequency_text(value):
    return f"{value / 1000:.3g} kHz" if value >= 1000.0 else f"{value:.3g} Hz"


def self_test():
    failures = []

    def check(name, passed):
        print(f"{'PASS' if passed else 'FAIL'} {name}")
        if not passed:
            failures.append(name)

    # flat density from 10 Hz to 1 kHz
    frequency = np.array([10.0, 100.0, 1000.0])
    density = np.full(3, 1e-6)
    expected = 1e-6 * math.sqrt(990.0)
    noise = synthesize(frequency, density, 200000, RATE_HZ, SEED)
    check("flat density, record rms within 3 %", abs(np.sqrt(np.mean(noise ** 2)) / expected - 1.0) < 0.03)
    check("flat density, band rms within 3 %", abs(band_rms(noise, RATE_HZ, 1.0, 5000.0) / expected - 1.0) < 0.03)
    check("flat density, nothing outside the file's range", band_rms(noise, RATE_HZ, 1010.0, 9000.0) < 1e-3 * expected)
    check("flat density, integral within 0.1 %",
          abs(density_rms(frequency, density, 1.0, 5000.0) / expected - 1.0) < 1e-3)

    # 1/f power from 1 Hz to 1 kHz integrates to a logarithm
    frequency = np.array([1.0, 10.0, 100.0, 1000.0])
    density = 1e-6 / np.sqrt(frequency)
    check("flicker density, integral within 0.1 %",
          abs(density_rms(frequency, density, 1.0, 5000.0) / (1e-6 * math.sqrt(math.log(1000.0))) - 1.0) < 1e-3)

    # the ecg band keeps 50 Hz and removes 500 Hz
    time_s = np.arange(200000) / RATE_HZ
    tones = np.sin(2.0 * math.pi * 50.0 * time_s) + np.sin(2.0 * math.pi * 500.0 * time_s)
    check("band limit keeps 50 Hz only", abs(np.ptp(band_limit(tones, RATE_HZ, *ECG_BAND_HZ)) - 2.0) < 0.01)

    # garbled density files are refused
    with tempfile.TemporaryDirectory() as folder:
        for text, message in (("1 1e-6\n10 1e-6x\n", "line 2: not a number"),
                              ("10 1e-6\n1 1e-6\n", "point 2: frequency not increasing"),
                              ("1 1e-6\n", "at least 2 needed")):
            path = os.path.join(folder, "density.dat")
            with open(path, "w") as handle:
                handle.write(text)
            try:
                read_density(path)
                refused = ""
            except SystemExit as error:
                refused = str(error)
            check(f"density file refused with '{message}'", message in refused)

    if failures:
        fail(f"self-test: {len(failures)} checks failed")
    print("self-test passed")


def main():
    parser = argparse.ArgumentParser(description="THD and noise records of the ulura channel on its model")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--spec", default=os.path.join(ROOT, "build", "signoff", "ulura", "spec"))
    parser.add_argument("--params", help="model parameters, SPEC/model/CORNER/model.params by default")
    parser.add_argument("--density", help="noise density, SPEC/noise/CORNER/noise_density.dat by default")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "review", "model_records.txt"))
    parser.add_argument("--self-test", action="store_true", help="check the noise synthesis and exit")
    arguments = parser.parse_args()
    if arguments.self_test:
        self_test()
        return

    # inputs and tools
    spec = os.path.abspath(arguments.spec)
    params = os.path.abspath(arguments.params or os.path.join(spec, "model", arguments.corner, "model.params"))
    density_path = os.path.abspath(arguments.density
                                   or os.path.join(spec, "noise", arguments.corner, "noise_density.dat"))
    if not os.path.isfile(params):
        fail(f"no model parameter file {params}")
    frequency, density = read_density(density_path)
    version = simulator()

    # images
    folder = os.path.join(ROOT, "build", "model_records", arguments.corner)
    os.makedirs(folder, exist_ok=True)
    measure_image = compile_top("measure", folder)
    record_image = compile_top("record", folder)

    # records
    started = time.monotonic()
    thd_rows, thd_figures = thd_sweep(measure_image, params)
    times = {"thd": time.monotonic() - started}
    started = time.monotonic()
    noise, model, worst, segments = noise_records(record_image, params, frequency, density, folder)
    times["noise"] = time.monotonic() - started

    # report
    text = report(arguments, params, density_path, version, thd_rows, thd_figures, noise, model, worst, segments,
                  (float(frequency[0]), float(frequency[-1])), times)
    out = os.path.abspath(arguments.out)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out, "w") as handle:
        handle.write(text)
    print(text, end="")


if __name__ == "__main__":
    main()
