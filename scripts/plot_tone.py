"""Plot the tone bench's output and the samples that the converter holds."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot

from duntone import records


def main(source, target, run):
    data = records.read_wrdata(source)
    time = data["time"] * 1e6
    figure, axis = plot.subplots(figsize=(7, 3.2), dpi=100)
    axis.plot(time, data["v(xdut.v2)"], linewidth=0.6, color="0.6", label="V2")
    axis.plot(time, data["v(out)"], linewidth=0.8, label="OUT")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.set_title(f"duntone tone, int1 extracted, 2000 clocks ({run})", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_tone.py TONE_TXT PNG RUN_NAME")
    main(sys.argv[1], sys.argv[2], sys.argv[3])
