#!/usr/bin/env python3
"""Full tuning curves of every code from the fitted model, at each corner."""

import argparse
import csv
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
import vco_measure  # noqa: E402

TUNES = np.round(np.arange(0.3, 1.5001, 0.01), 3)
FITTED = ("c_fixed", "c_lsb", "c_var", "v_mid", "v_slope", "c_acc", "v_acc", "v_acc_slope", "c_supply")


def read_parameters(folder):
    """Fitted parameters that the model bench left in its run folder."""
    path = Path(folder) / "parameters.json"
    if not path.is_file():
        raise model_bench.ModelError(f"{path}: missing")
    try:
        stored = json.loads(path.read_text())
        parameters = {name: float(stored[name]) for name in FITTED}
    except (ValueError, KeyError, TypeError) as error:
        raise model_bench.ModelError(f"{path}: unreadable ({error})") from None
    return parameters


def read_points(folder):
    """Transistor and model frequencies of the bench's fit and check points."""
    path = Path(folder) / "points.csv"
    if not path.is_file():
        raise model_bench.ModelError(f"{path}: missing")
    with open(path) as table:
        try:
            return [(row["use"], int(row["code"]), float(row["vtune_v"]), float(row["vdd_v"]),
                     float(row["transistors_hz"]), float(row["model_hz"])) for row in csv.DictReader(table)]
        except (KeyError, ValueError, TypeError) as error:
            raise model_bench.ModelError(f"{path}: unreadable ({error})") from None


def band_edges(curves, first=0):
    """Lowest and highest frequency of each code over the swept Vtune from index `first` on."""
    return {code: (float(np.min(frequencies[first:])), float(np.max(frequencies[first:])))
            for code, frequencies in curves.items()}


def falling_from(curves):
    """Index of the lowest Vtune from which every code's frequency falls all the way to the end."""
    rising = [np.nonzero(np.diff(frequencies) >= 0)[0] for frequencies in curves.values()]
    return max((int(steps[-1]) + 1 if steps.size else 0) for steps in rising)


def curve_figures(curves, usable_from=0.55):
    """Coverage, overlap, tuning slope and the falling range of a set of curves, in MHz, MHz/V and V."""
    if len(curves) != 8 or any(len(frequencies) != len(TUNES) for frequencies in curves.values()):
        raise model_bench.ModelError("curves need every code over the whole Vtune sweep")
    bands = band_edges(curves)
    slopes = {code: np.diff(frequencies) / np.diff(TUNES) for code, frequencies in curves.items()}
    first = falling_from(curves)
    if first >= len(TUNES) - 1:
        raise model_bench.ModelError("no Vtune range over which every code falls")
    falling = band_edges(curves, first)
    return {
        "margin_mhz": vco_measure.coverage_margin(bands, 2.36e9, 2.52e9) / 1e6,
        "overlap_mhz": vco_measure.least_overlap(bands) / 1e6,
        "kvco_least_mhz_per_v": min(float(np.min(-slope)) for slope in slopes.values()) / 1e6,
        "kvco_most_mhz_per_v": max(float(np.max(-slope)) for slope in slopes.values()) / 1e6,
        "falling_from_v": float(TUNES[first]),
        "falling_margin_mhz": vco_measure.coverage_margin(falling, 2.36e9, 2.52e9) / 1e6,
        "usable_margin_mhz": vco_measure.coverage_margin(
            band_edges(curves, int(np.searchsorted(TUNES, usable_from - 1e-6))), 2.36e9, 2.52e9) / 1e6,
    }


def sweep(folder, parameters):
    """Model frequency of every code over the whole Vtune range at nominal supply."""
    points = [(code, tune, model_bench.VDD_NOMINAL) for code in range(8) for tune in TUNES]
    frequencies = np.array(model_bench.simulate_model(folder, parameters, points))
    return {code: frequencies[code * len(TUNES):(code + 1) * len(TUNES)] for code in range(8)}


def plot(results, target):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes_grid = plt.subplots(2, 2, figsize=(7.2, 5.6), dpi=100, sharex=True, sharey=True)
    for axes, (corner, (curves, points)) in zip(axes_grid.flat, results.items()):
        axes.axhspan(2360, 2520, color="0.92")
        for code, frequencies in curves.items():
            axes.plot(TUNES, frequencies / 1e6, color=f"C{code}", linewidth=1, label=f"code {code}")
        # Plot check points at the corner's own supply against curves at 1.8 V
        for use, marker in (("fit", "o"), ("check", "x")):
            chosen = [point for point in points
                      if point[0] == use and (use == "check" or point[3] == model_bench.VDD_NOMINAL)]
            axes.scatter([point[2] for point in chosen], [point[4] / 1e6 for point in chosen], s=12,
                         marker=marker, color="k", linewidths=0.8, label=f"transistors, {use}")
        axes.set_title(corner, fontsize=9)
        axes.grid(alpha=0.3)
    for axes in axes_grid[1]:
        axes.set_xlabel("Vtune (V)")
    for axes in axes_grid[:, 0]:
        axes.set_ylabel("frequency (MHz)")
    handles, labels = axes_grid[0, 0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="center right", fontsize=7)
    figure.suptitle("Model tuning curves (lines) and extracted-core transistor points", fontsize=10)
    figure.tight_layout(rect=(0, 0, 0.82, 1))
    figure.savefig(target)
    print(f"wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="model bench run folders, one a corner, named by the corner")
    parser.add_argument("--out", default="build/model-curves")
    parser.add_argument("--plot", default=None)
    parser.add_argument("--usable-from", type=float, default=0.55, help="lowest Vtune of the usable range, in V")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    results = {}
    failed = False
    with open(out / "curves.csv", "w") as table:
        table.write("corner,code,vtune_v,model_hz\n")
        for run in args.runs:
            corner = Path(run).name
            try:
                parameters = read_parameters(run)
                points = read_points(run)
                curves = sweep(out / corner, parameters)
                figures = curve_figures(curves, args.usable_from)
            except (model_bench.ModelError, vco_measure.MeasureError) as error:
                print(f"{corner}: failed: {error}", file=sys.stderr)
                failed = True
                continue
            results[corner] = (curves, points)
            for code, frequencies in curves.items():
                for tune, frequency in zip(TUNES, frequencies):
                    table.write(f"{corner},{code},{tune},{frequency:.1f}\n")
            print(f"{corner}: " + ", ".join(f"{name} = {value:.4g}" for name, value in figures.items()),
                  flush=True)
    if args.plot and len(results) == 4:
        plot(results, args.plot)
    elif args.plot:
        print(f"no plot: {len(results)} of 4 corners", file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
