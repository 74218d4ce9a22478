import argparse
import sys
from pathlib import Path

import numpy as np

from terraphase import model, params, tuning

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
PHASES = [8, 10, 12, 16, 20, 24]
TARGET = 55.0


def sweep(curves, common_mode, amplitudes, phases=PHASES):
    """Model SNDR (1st percentile) by number of phases, amplitude and corner."""
    table = {}
    for stages in phases:
        for amplitude in amplitudes:
            for corner, (positive, negative) in curves.items():
                table[stages, amplitude, corner] = model.model_sndr(positive, negative, amplitude, common_mode, stages)
    return table


def choose(table, amplitudes, phases=PHASES, corners=CORNERS, target=TARGET):
    """Per number of phases, the amplitude of peak SNDR at tt and the worst corner there."""
    rows = []
    for stages in phases:
        best = max(amplitudes, key=lambda amplitude: table[stages, amplitude, "tt"])
        worst = min(corners, key=lambda corner: table[stages, best, corner])
        rows.append((stages, best, table[stages, best, "tt"], worst, table[stages, best, worst]))
    passing = [row for row in rows if row[4] >= target]
    return rows, (passing[0] if passing else None)


def plot(table, amplitudes, path, phases=PHASES):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=120)
    for stages in phases:
        axis.plot([a * 1e3 for a in amplitudes], [table[stages, a, "tt"] for a in amplitudes], marker="o", label=f"N = {stages}")
    axis.axhline(TARGET, color="grey", linestyle="--", linewidth=1)
    axis.set_xlabel("sine amplitude on each half (mV)")
    axis.set_ylabel("model SNDR, 1st percentile (dB)")
    axis.set_title("tt, extracted tuning curves, 300 start phases")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "terraphase.study, make study"})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="terraphase.study")
    parser.add_argument("runs", help="folder with one tuning run folder per corner, each holding curves.data")
    parser.add_argument("--design", default="designs/vco_adc.toml")
    parser.add_argument("--plot", help="PNG to write")
    args = parser.parse_args(argv)
    try:
        design = params.load(args.design)
        curves = {corner: model.read_curves(Path(args.runs) / corner / "curves.data") for corner in CORNERS}
    except (model.ModelError, tuning.TuningError, params.ParameterError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    amplitudes = [round(a, 3) for a in np.arange(0.01, design.input.swing + 1e-9, 0.01)]
    table = sweep(curves, design.input.common_mode, amplitudes)
    for stages in PHASES:
        print(f"N {stages}: " + ", ".join(f"{a * 1e3:.0f} mV {table[stages, a, 'tt']:.1f} dB" for a in amplitudes))
    rows, chosen = choose(table, amplitudes)
    for stages, amplitude, typical, worst, lowest in rows:
        print(f"N {stages}: peak at tt {typical:.1f} dB at {amplitude * 1e3:.0f} mV, worst corner {worst} {lowest:.1f} dB")
    print("smallest N reaching the target at every corner: " + (f"{chosen[0]}" if chosen else "none"))
    if args.plot:
        plot(table, amplitudes, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
