# generates doc/plots/vco_tuning.png from the tuning.csv of a vco bench run at tt
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/eskquad.sim.vco/spec/vco/tt/tuning.csv"
OUTPUT = ROOT / "doc/plots/vco_tuning.png"


def main(source=RUN):
    lines = Path(source).read_text().splitlines()
    vctrl = np.array([float(word) for word in lines[0].split(",")[1:]])
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    for line in lines[1:]:
        words = line.split(",")
        frequency = np.array([float(word) for word in words[1:]])
        known = np.isfinite(frequency)
        axes.plot(vctrl[known], frequency[known], marker=".", linewidth=0.8, markersize=3)
    axes.axhspan(6.10, 6.40, color="0.9", zorder=0)
    axes.axhline(6.25, color="0.5", linewidth=0.6, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("vco bands at tt, schematic", fontsize=9)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    main(*sys.argv[1:])
