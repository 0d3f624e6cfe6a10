import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold"]
TONE = 2.44e9


def read_table(path):
    with open(path) as handle:
        header = handle.readline().split()
        rows = [[float(word) for word in line.split()] for line in handle if line.strip()]
    if not rows or any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: no data or a ragged row")
    return header, rows


def column(header, rows, name, occurrence=0):
    index = [k for k, word in enumerate(header) if word == name][occurrence]
    return [row[index] for row in rows]


def mean_over(times, values, start, stop):
    picked = [v for t, v in zip(times, values) if start <= t <= stop]
    if not picked:
        raise ValueError(f"no sample from {start} to {stop}")
    return sum(picked) / len(picked)


def finish(figure, axis, xlabel, ylabel, output):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def gain_and_noise(spec, output):
    figure, (gain_axis, noise_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        folder = os.path.join(spec, "lna_ac", corner)
        header, rows = read_table(os.path.join(folder, "lna_ac.ac.dat"))
        frequencies = column(header, rows, "frequency")
        rfin = [complex(a, b) for a, b in zip(column(header, rows, "v(rfin)"), column(header, rows, "v(rfin)", 1))]
        rfout = [complex(a, b) for a, b in zip(column(header, rows, "v(rfout)"), column(header, rows, "v(rfout)", 1))]
        gains = [20 * math.log10(abs(o / i)) for o, i in zip(rfout, rfin)]
        gain_axis.plot([f / 1e9 for f in frequencies], gains, label=corner)

        header, rows = read_table(os.path.join(folder, "lna_ac.noise.dat"))
        total = column(header, rows, "onoise_spectrum")
        source = column(header, rows, "onoise_rsrc")
        noise_axis.plot([f / 1e9 for f in column(header, rows, "frequency")],
                        [20 * math.log10(t / s) for t, s in zip(total, source)], label=corner)
    for axis in (gain_axis, noise_axis):
        axis.axvspan(2.40, 2.48, color="0.9")
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, linewidth=0.3)
    gain_axis.set_ylabel("gain, pad to RFOUT (dB)")
    noise_axis.set_ylabel("noise figure (dB)")
    gain_axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def current_sensor(spec, output):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    colours = dict(zip(CORNERS, ["C0", "C1", "C2", "C3"]))
    folder = os.path.join(spec, "isense_dc")
    for corner in CORNERS:
        runs = sorted(name for name in os.listdir(folder) if name.startswith(corner + "_sample_"))
        if not runs:
            raise ValueError(f"no isense_dc run at {corner}")
        for number, run in enumerate(runs):
            header, rows = read_table(os.path.join(folder, run, "isense_dc.dc.dat"))
            axis.plot([1e3 * i for i in column(header, rows, "irs")], column(header, rows, "v(vcs)"),
                      color=colours[corner], linewidth=0.4, label=corner if number == 0 else None)
    axis.axvspan(3.0, 9.0, color="0.9")
    finish(figure, axis, "LNA current (mA)", "Vcs (V)", output)


def envelope_detector(spec, output):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    # segment ends of ved_step: no signal, -35, -30 and -25 dBm
    segments = [(None, 20e-9), (-35, 140e-9), (-30, 260e-9), (-25, 380e-9)]
    window = 20 / TONE
    for corner in CORNERS:
        header, rows = read_table(os.path.join(spec, "ved_step", corner, "ved_step.tran.dat"))
        times = column(header, rows, "time")
        ved = column(header, rows, "v(vedraw)")
        levels = [mean_over(times, ved, stop - window, stop) for _, stop in segments]
        axis.plot([power for power, _ in segments[1:]], [1e3 * (v - levels[0]) for v in levels[1:]], "o-", label=corner)
    finish(figure, axis, "input power (dBm)", "Ved above its no-signal level (mV)", output)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py SIGNOFF_RUN_FOLDER OUTPUT_FOLDER")
    spec = os.path.join(sys.argv[1], "spec")
    output = sys.argv[2]
    gain_and_noise(spec, os.path.join(output, "gain_nf.png"))
    current_sensor(spec, os.path.join(output, "vcs.png"))
    envelope_detector(spec, os.path.join(output, "ved.png"))


if __name__ == "__main__":
    main()
