#!/usr/bin/env python3
"""pavcsa datasheet plots"""

import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT/"benches"))
import model  # noqa: E402

ELECTRON = 1.602176634e-19


def commit(build):
    """Commit of the runs, as make plots wrote it before them."""
    path = build/"commit"
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; run make plots")
    return path.read_text().strip()


def printed(path):
    """Every 'name = number' line of a run log."""
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; run make plots")
    return model.figures(path.read_text())


def table(path):
    """Rows of a record, split into words, after its header line."""
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; run make records")
    rows = []
    started = False
    for line in path.read_text().splitlines():
        if line.startswith("range "):
            started = True
            continue
        if started and re.match(r"(high|low) ", line):
            rows.append(line.split())
    if not rows:
        sys.exit(f"plots: {path} holds no table")
    return rows


def save(figure, path, footer):
    figure.text(0.01, 0.01, footer, fontsize=6, color="0.4", va="bottom")
    figure.savefig(path, dpi=100, metadata={"Software": "doc/plots.py"})
    plt.close(figure)
    print(f"plots: wrote {path.relative_to(ROOT)}")


def pulses(run, out, label):
    channel = model.read_columns(run/"channel_wave.txt", ["time", "wave"])
    fitted = model.read_columns(run/"model_wave.txt", ["time", "vdiff"])
    figure, axes = plt.subplots(1, 2, figsize=(7, 3))
    for axis, (name, start, charge) in zip(axes, (("high range, 165 fC", 2e-6, 165), ("low range, 40 fC", 7e-6, 40))):
        for wave, time, style, what in ((channel["wave"], channel["time"], "-", "transistors"),
                                        (fitted["vdiff"], fitted["time"], "--", "model")):
            inside = (time >= start - 50e-9) & (time <= start + 1e-6)
            base = wave[(time >= start - 0.5e-6) & (time < start - 10e-9)].mean()
            axis.plot((time[inside] - start)*1e9, wave[inside] - base, style, label=what)
        axis.set_title(name, fontsize=9)
        axis.set_xlabel("time after charge (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("differential output (V)")
    axes[0].legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, out/"plot_pulses.png", f"Made by doc/plots.py: {label}, 5 pF.")


def trim(run, out, label):
    found = printed(run/"run.log")
    figure, axis = plt.subplots(figsize=(4.5, 3))
    codes = np.arange(8)
    for flag, name in ((1, "high range"), (0, "low range")):
        axis.plot(codes, [found[f"tp_r{flag}_c{code}"] for code in codes], "o-", label=name)
    axis.axhline(70, color="0.5", lw=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("peaking time (ns)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, out/"plot_trim.png", f"Made by doc/plots.py: {label}, 5 pF.")


def noise(run, noise_run, records, out, label, record_label):
    own = model.read_columns(run/"shaper2_noise.txt", ["frequency", "onoise_spectrum"])
    ac = model.read_columns(run/"shapers_ac.txt", ["frequency", "bq_h"])
    transistors = printed(noise_run/"run.log")
    figure, axes = plt.subplots(1, 2, figsize=(7, 3))
    for flag, name in ((1, "high"), (0, "low")):
        front = model.read_columns(run/f"noise_r{flag}_10p.txt", ["frequency", "onoise_spectrum"])
        density = model.output_density(front["onoise_spectrum"], ac["bq_h"], own["onoise_spectrum"])
        axes[0].loglog(front["frequency"], density*1e9, label=f"{name} range")
    axes[0].set_xlabel("frequency (Hz)")
    axes[0].set_ylabel("output noise (nV/sqrt(Hz))")
    axes[0].set_title("output noise density, 10 pF", fontsize=9)
    axes[0].legend(fontsize=8)
    axes[0].grid(alpha=0.3, which="both")
    rows = table(records/"enc.txt")
    for name, colour in (("high", "C0"), ("low", "C1")):
        mine = [row for row in rows if row[0] == name]
        axes[1].plot([float(row[1]) for row in mine], [float(row[2]) for row in mine], "o", color=colour,
                     label=f"{name}, model")
        axes[1].plot([float(row[1]) for row in mine], [float(row[3]) for row in mine], "-", color=colour, lw=0.8)
        axes[1].plot([10], [transistors[f"enc_{name}"]], "s", color=colour, mfc="none",
                     label=f"{name}, transistors")
    axes[1].set_xlabel("detector capacitance (pF)")
    axes[1].set_ylabel("ENC (electrons)")
    axes[1].legend(fontsize=7)
    axes[1].grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    save(figure, out/"plot_noise.png",
         f"Made by doc/plots.py. Density: block runs of the {label}.\n"
         f"ENC: {record_label} (dots, with the formula as lines) and the noise testbench (squares).")


def gain(records, out, record_label):
    rows = table(records/"gain.txt")
    figure, axis = plt.subplots(figsize=(4.5, 3))
    for name in ("high", "low"):
        mine = [row for row in rows if row[0] == name]
        axis.loglog([float(row[1]) for row in mine], [float(row[2]) for row in mine], "o-", label=f"{name} range")
    axis.set_xlabel("charge (fC)")
    axis.set_ylabel("peak amplitude (V)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, out/"plot_gain.png", f"Made by doc/plots.py: {record_label}.")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py BUILD_FOLDER OUT_FOLDER")
    build = pathlib.Path(sys.argv[1]).resolve()
    out = pathlib.Path(sys.argv[2]).resolve()
    label = f"model and noise testbenches at tt on {commit(build)}, core extracted"
    record_label = "make records, the model on model/params_tt.svh"
    pulses(build/"model"/"spec"/"model"/"tt", out, label)
    trim(build/"trim"/"spec"/"trim_sweep"/"tt", out, f"trim sweep at tt on {commit(build)}, core extracted")
    noise(build/"model"/"spec"/"model"/"tt", build/"model"/"spec"/"noise"/"tt", ROOT/"doc"/"records", out, label,
          record_label)
    gain(ROOT/"doc"/"records", out, record_label)


if __name__ == "__main__":
    main()
