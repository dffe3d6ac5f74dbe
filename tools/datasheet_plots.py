#!/usr/bin/env python3
"""Plots of doc/datasheet.md, from a sign-off run and a records run.

Usage: datasheet_plots.py SIGNOFF_RUN RECORDS_RUN OUTDIR

SIGNOFF_RUN is the folder of `signoff run signoff/cistemp.toml` (build/signoff/cistemp), RECORDS_RUN the
folder of `make records` (build/signoff/cistemp_records.sim.records). The settling plot reruns the sign-off
run's own settle deck at ss_cold and gain 48, at whichever of 25 and 45 C settles worse, with its waveform written out.
"""

import math
import os
import re
import shutil
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
PER_KELVIN = BOLTZMANN / CHARGE * math.log(8)
VREF = 0.35
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def figures(path):
    """Every 'name = number' line of a log, as a dict. A missing log fails."""
    values = {}
    with open(path) as log:
        for line in log:
            match = re.match(r"^(\w+)\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return values


def raw_readings(values, prefix):
    """{temperature: untrimmed reading in C} from figures named PREFIX<temperature>_c."""
    points = {}
    for name, value in values.items():
        match = re.match(rf"^{prefix}(m?\d+)_c$", name)
        if match:
            points[int(match.group(1).replace("m", "-"))] = value
    if not points:
        raise SystemExit(f"no figures {prefix}*_c")
    return dict(sorted(points.items()))


def trimmed(points, low, high):
    """Errors after the two-point trim, as tcl/cistemp/post.tcl makes it."""
    slope = (high - low) / (points[high] - points[low])
    return {t: low + slope * (raw - points[low]) - t for t, raw in points.items()}


def reading_mv(celsius, mode):
    gain = 48 if mode else 12
    return 1e3 * (gain * PER_KELVIN * (celsius + KELVIN) - mode * 7 * VREF)


def plot_reading_and_trim(signoff_run, records_run, outdir):
    model, transistors = {}, {}
    for corner in CORNERS:
        values = figures(os.path.join(records_run, "spec", "records", corner, "command.log"))
        model[corner] = (raw_readings(values, "wide_raw_"), raw_readings(values, "zoom_raw_"))
        wide = figures(os.path.join(signoff_run, "spec", "wide", corner, "command.log"))
        zoom = figures(os.path.join(signoff_run, "spec", "zoom", corner, "command.log"))
        transistors[corner] = (raw_readings(wide, "raw_"), raw_readings(zoom, "raw_"))

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    for mode, (axis, title) in enumerate(zip(axes, ("Wide range, gain 12", "Zoomed range, gain 48"))):
        for corner in CORNERS:
            points = model[corner][mode]
            axis.plot(list(points), [reading_mv(c, mode) for c in points.values()], color=COLOURS[corner],
                      label=f"model, {corner}")
            points = transistors[corner][mode]
            axis.plot(list(points), [reading_mv(c, mode) for c in points.values()], "o", color=COLOURS[corner],
                      markersize=4, label=f"transistors, {corner}")
        axis.set_title(title)
        axis.set_xlabel("Temperature (°C)")
        axis.set_ylabel("Reading Vout(B) - Vout(A) (mV)")
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(outdir, "datasheet_reading.png"), dpi=110)
    plt.close(figure)

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    for mode, (axis, title, ends, limit) in enumerate(zip(
            axes, ("Wide range, trim at 0 and 85 °C", "Zoomed range, trim at 25 and 45 °C"),
            ((0, 85), (25, 45)), (0.6, 0.2))):
        for corner in CORNERS:
            errors = trimmed(model[corner][mode], *ends)
            axis.plot(list(errors), list(errors.values()), color=COLOURS[corner], label=f"model, {corner}")
            errors = trimmed(transistors[corner][mode], *ends)
            axis.plot(list(errors), list(errors.values()), "o", color=COLOURS[corner], markersize=4,
                      label=f"transistors, {corner}")
        for sign in (1, -1):
            axis.axhline(sign * limit, color="black", linestyle="--", linewidth=0.8)
        axis.set_title(title)
        axis.set_xlabel("Temperature (°C)")
        axis.set_ylabel("Error after trim (°C)")
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(outdir, "datasheet_trim_error.png"), dpi=110)
    plt.close(figure)


def plot_noise(records_run, outdir):
    counts = (8, 16, 32, 64, 128, 256)
    samples = sorted(folder for folder in os.listdir(os.path.join(records_run, "spec", "records"))
                     if folder not in CORNERS)
    if not samples:
        raise SystemExit("no mismatch samples in the records run")
    figure, axis = plt.subplots(figsize=(5.5, 3.8))
    labelled = set()
    for sample in samples:
        corner = sample.rsplit("_sample_", 1)[0]
        values = figures(os.path.join(records_run, "spec", "records", sample, "command.log"))
        rotations = [count / 8 for count in counts]
        for state, marker, style in (("running", "o", "-"), ("stopped", "s", ":")):
            label = f"DEM {state}, {corner}"
            axis.loglog(rotations, [values[f"{state}_noise_{count}_c"] for count in counts], style + marker,
                        color=COLOURS[corner], markersize=3, alpha=0.6,
                        label=label if label not in labelled else None)
            labelled.add(label)
    axis.axhline(0.12, color="black", linestyle="--", linewidth=0.8, label="limit, one rotation")
    axis.set_xlabel("Rotations averaged (8 conversions each)")
    axis.set_ylabel("Noise, rms (°C)")
    axis.set_title(f"Model at 27 °C, {len(samples)} mismatch samples")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(outdir, "datasheet_noise.png"), dpi=110)
    plt.close(figure)


def plot_settling(signoff_run, outdir, workdir):
    # The worse of the two gain-48 points at ss_cold
    settle = figures(os.path.join(signoff_run, "spec", "settle", "ss_cold", "command.log"))
    point = max(("zoom_25", "zoom_45"), key=lambda label: abs(settle["error_%s_c" % label]))
    celsius = point.split("_")[1]
    source = os.path.join(signoff_run, "spec", "settle", "ss_cold", point)
    if os.path.isdir(workdir):
        shutil.rmtree(workdir)
    os.makedirs(workdir)
    with open(os.path.join(source, "deck.sp")) as deck:
        text = deck.read()
    if "\n.endc" not in text:
        raise SystemExit("the settle deck has no .endc")
    text = text.replace("\n.endc", "\nwrdata settle_out.txt v(out_b) v(adc_b)\n.endc", 1)
    with open(os.path.join(workdir, "deck.sp"), "w") as deck:
        deck.write(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(os.path.join(signoff_run, "spice")))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, env=environment,
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(os.path.join(workdir, "settle_out.txt")):
        raise SystemExit("ngspice failed on the settle deck: " + result.stdout[-2000:] + result.stderr[-2000:])
    time, out = [], []
    with open(os.path.join(workdir, "settle_out.txt")) as data:
        for line in data:
            fields = line.split()
            if len(fields) >= 2:
                time.append(float(fields[0]) * 1e6)
                out.append(float(fields[1]))
    cycle = 0.5
    start, hold = 60 * cycle, 79 * cycle
    window = [(t, v) for t, v in zip(time, out) if start - 1 <= t <= hold]
    # The settle bench's residual at the hold, with the leakage ramp taken out, gives the settled level.
    residual = settle["phase_b_%s_mv" % point]
    settled = min(window, key=lambda point: abs(point[0] - hold))[1] - 1e-3 * residual
    band = 1e3 * 0.05 * 48 * PER_KELVIN
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    axes[0].plot([t - start for t, _ in window], [v for _, v in window], color="tab:blue")
    axes[0].set_title("OUT in phase B, gain 48, %s °C, ss_cold" % celsius)
    axes[0].set_xlabel("Time from phase B's start (µs)")
    axes[0].set_ylabel("OUT (V)")
    tail = [(t, v) for t, v in window if t >= hold - 3]
    axes[1].plot([t - start for t, _ in tail], [1e3 * (v - settled) for _, v in tail], color="tab:blue")
    for sign in (1, -1):
        axes[1].axhline(sign * band, color="black", linestyle="--", linewidth=0.8)
    axes[1].axvline(hold - start, color="grey", linewidth=0.8)
    axes[1].set_title("Last 3 µs, against the settled level")
    axes[1].set_xlabel("Time from phase B's start (µs)")
    axes[1].set_ylabel("OUT - settled (mV), ±0.05 °C dashed")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(outdir, "datasheet_settling.png"), dpi=110)
    plt.close(figure)


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    signoff_run, records_run, outdir = sys.argv[1:]
    plot_reading_and_trim(signoff_run, records_run, outdir)
    plot_noise(records_run, outdir)
    plot_settling(signoff_run, outdir, os.path.join("build", "plots", "settle"))


if __name__ == "__main__":
    main()
