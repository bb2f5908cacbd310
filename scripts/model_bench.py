#!/usr/bin/env python3
"""VCO model: characterisation from the running macro, fit, and check."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pushing  # noqa: E402
import vco_measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "vco.osdi"

# 2 x 1.25 nH halves with k = 0.6
L_TANK = 4e-9
VDD_NOMINAL = 1.8

# Fit levels on codes 0 and 7 at 1.8 V, check levels on every code at the corner's supply
FIT_LEVELS = (0.3, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.5)
CHECK_LEVELS = (0.5, 0.9, 1.3)
FIT_CODES = (0, 7)

# Supply term and held-out point
SUPPLY_RANGE = (1.7, 1.9)
SUPPLY_POINT = (0, 1.0)
HELD_OUT_POINT = (3, 0.9)

# Oscillation settles within 5 ns of the kick, and within 1.5 ns of a Vtune step to 1e-4
START = 6e-9
LEVEL = 3.5e-9
MEASURED = 2e-9
RAMP = 50e-12
WINDOW_CYCLES = 3

# Grids of the varactor's shape parameters, in V
MID_GRID = np.arange(0.5, 1.401, 0.02)
SLOPE_GRID = np.arange(0.1, 0.801, 0.02)
ACCUMULATION_GRID = np.arange(0.2, 0.801, 0.05)
ACCUMULATION_SLOPE_GRID = np.arange(0.05, 0.501, 0.05)
SHAPE = ("v_mid", "v_slope", "v_acc", "v_acc_slope")

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

TRANSISTOR_DECK = "* Model characterisation run\n" + pushing.MACRO_INCLUDES + """.include {root}/benches/running_macro.spice

vdd_macro vdd_macro 0 {supply}
vdd vdd 0 {supply}
vcode0 code0_in 0 {bit0}
vcode1 code1_in 0 {bit1}
vcode2 code2_in 0 {bit2}

* Vtune staircase through 100 Ohm rather than the loop filter's 10 kOhm, so that each level settles in 50 ps
vtune_source tune_source 0 pwl({staircase})
xrun vdd_macro vdd tune_source code0_in code1_in code2_in outp outn amp_ok running_macro tune_resistance=100

* start kick
ikick_p 0 xrun.xdut.tp pulse(0 500u 1n 20p 20p 200p)
ikick_n xrun.xdut.tn 0 pulse(0 500u 1n 20p 20p 200p)

.control
save v(xrun.xdut.tp) v(xrun.xdut.tn)
tran 5p {stop} 0 5p
let vdiff = v(xrun.xdut.tp) - v(xrun.xdut.tn)
wrdata tank.txt vdiff
.endc
.end
"""

MODEL_DECK = """* Model check run
vdd vdd 0 {supply}
vtune vtune 0 0.9
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
nvco vdd 0 vtune code0 code1 code2 freq vco_model_card
.model vco_model_card vco_model {parameters}

.control
{points}
.endc
.end
"""


class ModelError(Exception):
    pass


def staircase(levels):
    """PWL pairs holding each Vtune level for one LEVEL after START."""
    pairs = [(0.0, levels[0])]
    for index, level in enumerate(levels):
        begin = START + index * LEVEL
        if index:
            pairs.append((begin, levels[index - 1]))
            pairs.append((begin + RAMP, level))
    return " ".join(f"{time:.4g} {value:.4f}" for time, value in pairs)


def level_windows(count):
    """Measured window of each level: its last MEASURED seconds."""
    return [(START + (index + 1) * LEVEL - MEASURED, START + (index + 1) * LEVEL) for index in range(count)]


def window_frequency(time, signal, begin, end):
    """Frequency over whole cycles between begin and end."""
    chosen = (time >= begin) & (time <= end)
    return vco_measure.crossing_frequency(time[chosen], signal[chosen], begin, WINDOW_CYCLES)


def run_ngspice(folder, name, deck):
    """Run one deck in its own folder and return its printout."""
    run_folder = folder / name
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / ".spiceinit").write_text(SPICEINIT + f"osdi {OSDI}\n")
    (run_folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_folder, capture_output=True, text=True)
    (run_folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise ModelError(f"{name}: ngspice failed (see {run_folder / 'run.log'})")
    return run_folder, result.stdout


def simulate_transistors(folder, name, code, levels, supply):
    """Frequencies of the macro at one code over a Vtune staircase."""
    stop = START + len(levels) * LEVEL
    deck = TRANSISTOR_DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
        supply=supply, staircase=staircase(levels), stop=f"{stop:.4g}",
        bit0=supply * (code & 1), bit1=supply * ((code >> 1) & 1), bit2=supply * ((code >> 2) & 1),
    )
    run_folder, _ = run_ngspice(folder, name, deck)
    time, (vdiff,) = vco_measure.read_columns(run_folder / "tank.txt", 1)
    points = []
    for level, (begin, end) in zip(levels, level_windows(len(levels))):
        frequency = window_frequency(time, vdiff, begin, end)
        points.append((code, level, supply, frequency))
        print(f"transistors: code {code}, Vtune {level:.2f} V, VDD {supply:.2f} V: {frequency / 1e6:.2f} MHz",
              flush=True)
    return points


def corner_supply(environment):
    """The corner's supply that signoff sets, in V, within the supply range."""
    try:
        supply = float(environment["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise ModelError(f"no corner supply in SIGNOFF_VDD ({error})") from None
    low, high = SUPPLY_RANGE
    if not low - 1e-6 <= supply <= high + 1e-6:
        raise ModelError(f"corner supply {supply} V outside {low} to {high} V")
    return supply


def held_out_supply(supply):
    """The end of the supply range farther from the corner's supply, the low end from the middle."""
    low, high = SUPPLY_RANGE
    return low if round(supply - low, 6) >= round(high - supply, 6) else high


def plan_runs(supply):
    """Transient runs as (use, code, supply, levels) for a corner's supply, one staircase a code and supply."""
    staircases = {}
    for code in FIT_CODES:
        staircases.setdefault((code, VDD_NOMINAL), set()).update(FIT_LEVELS)
    for code in range(8):
        staircases.setdefault((code, supply), set()).update(CHECK_LEVELS)
    runs = [("staircase", code, run_supply, tuple(sorted(levels)))
            for (code, run_supply), levels in sorted(staircases.items())]

    # Keep the two supply runs apart from every staircase, so that they differ only in supply
    supply_code, supply_tune = SUPPLY_POINT
    runs += [("supply", supply_code, run_supply, (supply_tune,)) for run_supply in SUPPLY_RANGE]
    held_code, held_tune = HELD_OUT_POINT
    runs.append(("held_out", held_code, held_out_supply(supply), (held_tune,)))
    return runs


def point_use(run_use, code, tune, supply):
    """Fit, check, supply or held_out, for one point of a run."""
    if run_use != "staircase":
        return run_use
    if supply == VDD_NOMINAL and code in FIT_CODES and tune in FIT_LEVELS:
        return "fit"
    if tune in CHECK_LEVELS:
        return "check"
    raise ModelError(f"code {code}, Vtune {tune} V, VDD {supply} V is neither a fit nor a check point")


def tank_capacitance(frequency):
    return 1.0 / (L_TANK * (2 * np.pi * frequency) ** 2)


def step(tune, centre, slope):
    return 0.5 * (1 + np.tanh((tune - centre) / slope))


def model_frequency(parameters, code, tune, supply):
    """The model's equations, for the fit."""
    varactor = (parameters["c_var"] * step(tune, parameters["v_mid"], parameters["v_slope"])
                + parameters["c_acc"] * (1 - step(tune, parameters["v_acc"], parameters["v_acc_slope"])))
    capacitance = (parameters["c_fixed"] + parameters["c_lsb"] * code + varactor
                   + parameters["c_supply"] * (supply - VDD_NOMINAL))
    return 1.0 / (2 * np.pi * np.sqrt(L_TANK * capacitance))


def supply_term(low, high):
    """Tank capacitance per volt of VDD, from two runs that differ only in supply."""
    (_, _, supply_low, frequency_low), (_, _, supply_high, frequency_high) = low, high
    if supply_high == supply_low:
        raise ModelError("supply runs at one supply")
    return (tank_capacitance(frequency_high) - tank_capacitance(frequency_low)) / (supply_high - supply_low)


def fit_shapes(code, tune, target, shapes):
    """Least-squares capacitances for each row of varactor shapes, with the worst relative error of each."""
    mid, slope, accumulation, accumulation_slope = (shapes[:, [k]] for k in range(4))
    columns = np.stack([
        np.ones((len(shapes), len(code))),
        np.broadcast_to(code, (len(shapes), len(code))),
        step(tune, mid, slope),
        1 - step(tune, accumulation, accumulation_slope),
    ], axis=2)
    normal = np.einsum("spi,spj->sij", columns, columns) + 1e-12 * np.eye(4)
    solution = np.linalg.solve(normal, np.einsum("spi,p->si", columns, target)[:, :, None])[:, :, 0]
    fitted = np.einsum("spi,si->sp", columns, solution)
    error = np.max(np.abs(np.sqrt(target / fitted) - 1), axis=1)
    usable = (solution[:, 0] > 0) & np.all(solution[:, 1:] >= 0, axis=1)
    return solution, np.where(usable, error, np.inf)


def fit(points, c_supply):
    """Tank capacitance at nominal supply, least squares over a grid of varactor shapes, least worst error."""
    data = np.array(points, dtype=float)
    code, tune, supply, frequency = data.T
    target = tank_capacitance(frequency) - c_supply * (supply - VDD_NOMINAL)
    grids = np.meshgrid(MID_GRID, SLOPE_GRID, ACCUMULATION_GRID, ACCUMULATION_SLOPE_GRID, indexing="ij")
    shapes = np.column_stack([grid.ravel() for grid in grids])
    best_solution, best_error, best_shape = None, np.inf, None
    for chunk in np.array_split(shapes, max(1, len(shapes) // 20000)):
        solution, error = fit_shapes(code, tune, target, chunk)
        index = int(np.argmin(error))
        if error[index] < best_error:
            best_solution, best_error, best_shape = solution[index], error[index], chunk[index]
    if not np.isfinite(best_error):
        raise ModelError("no fit with positive capacitances")
    c_fixed, c_lsb, c_var, c_acc = (float(value) for value in best_solution)
    return {"c_fixed": c_fixed, "c_lsb": c_lsb, "c_var": c_var, "c_acc": c_acc,
            **{name: float(value) for name, value in zip(SHAPE, best_shape)}, "c_supply": c_supply}


def simulate_model(folder, parameters, points):
    """Frequencies of the compiled model at the given points, from operating points."""
    cards = [f"l_tank={L_TANK:.6g}", f"vdd_nom={VDD_NOMINAL}"]
    cards += [f"{name}={value:.6g}" for name, value in parameters.items()]
    lines = []
    for index, (code, tune, supply) in enumerate(points):
        lines += [
            f"alter vdd dc = {supply}",
            f"alter vtune dc = {tune}",
            f"alter vcode0 dc = {supply * (code & 1)}",
            f"alter vcode1 dc = {supply * ((code >> 1) & 1)}",
            f"alter vcode2 dc = {supply * ((code >> 2) & 1)}",
            "op",
            f"echo \"model_point {index} $&v(freq)\"",
        ]
    deck = MODEL_DECK.format(supply=VDD_NOMINAL, parameters=" ".join(cards), points="\n".join(lines))
    _, output = run_ngspice(folder, "model", deck)
    found = {int(index): float(value) * 1e9
             for index, value in re.findall(r"^model_point (\d+) (\S+)$", output, re.MULTILINE)}
    if sorted(found) != list(range(len(points))):
        raise ModelError(f"model run printed {len(found)} of {len(points)} points")
    return [found[index] for index in range(len(points))]


def largest_error_pct(model, transistors):
    """Largest frequency error of the model, in percent of the transistors' frequency."""
    if len(model) != len(transistors) or not transistors:
        raise ModelError("model and transistor points differ in number")
    return max(100.0 * abs(m / t - 1) for m, t in zip(model, transistors))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    if not OSDI.is_file():
        print(f"model bench failed: {OSDI} missing (make build compiles it)", file=sys.stderr)
        return 1
    try:
        supply = corner_supply(os.environ)

        # Characterise the transistors
        points = {"fit": [], "check": [], "supply": [], "held_out": []}
        for run_use, code, run_supply, levels in plan_runs(supply):
            name = f"{run_use}_code{code}_vdd{run_supply:.2f}"
            for point in simulate_transistors(folder, name, code, levels, run_supply):
                points[point_use(run_use, *point[:3])].append(point)

        # Fit, then check the compiled model at the points held out of the fit
        parameters = fit(points["fit"], supply_term(*points["supply"]))
        fit_points = points["fit"] + points["supply"]
        check_points, held_points = points["check"], points["held_out"]
        model = simulate_model(folder, parameters, [point[:3] for point in fit_points + check_points + held_points])
        model_fit = model[:len(fit_points)]
        model_check = model[len(fit_points):len(fit_points) + len(check_points)]
        model_held = model[len(fit_points) + len(check_points):]
        fit_error = largest_error_pct(model_fit, [point[3] for point in fit_points])
        check_error = largest_error_pct(model_check, [point[3] for point in check_points])
        held_error = largest_error_pct(model_held, [point[3] for point in held_points])
    except (ModelError, vco_measure.MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    # Keep the fit and every point for the curves and the datasheet
    (folder / "parameters.json").write_text(json.dumps({"l_tank": L_TANK, "vdd_nom": VDD_NOMINAL, **{
        name: float(value) for name, value in parameters.items()}}, indent=1) + "\n")
    with open(folder / "points.csv", "w") as table:
        table.write("use,code,vtune_v,vdd_v,transistors_hz,model_hz\n")
        for use, chosen, modelled in (("fit", fit_points, model_fit), ("check", check_points, model_check),
                                      ("held_out", held_points, model_held)):
            for (code, tune, run_supply, frequency), value in zip(chosen, modelled):
                table.write(f"{use},{code},{tune},{run_supply},{frequency:.1f},{value:.1f}\n")

    for use, chosen, modelled in (("check", check_points, model_check), ("held out", held_points, model_held)):
        for (code, tune, run_supply, frequency), value in zip(chosen, modelled):
            print(f"{use}: code {code}, Vtune {tune:.2f} V, VDD {run_supply:.2f} V: transistors "
                  f"{frequency / 1e6:.2f} MHz, model {value / 1e6:.2f} MHz ({100 * (value / frequency - 1):+.3f}%)")
    print(f"c_fixed_ff = {parameters['c_fixed'] * 1e15:.3f}")
    print(f"c_lsb_ff = {parameters['c_lsb'] * 1e15:.3f}")
    print(f"c_var_ff = {parameters['c_var'] * 1e15:.3f}")
    print(f"v_mid_v = {parameters['v_mid']:.3f}")
    print(f"v_slope_v = {parameters['v_slope']:.3f}")
    print(f"c_acc_ff = {parameters['c_acc'] * 1e15:.3f}")
    print(f"v_acc_v = {parameters['v_acc']:.3f}")
    print(f"v_acc_slope_v = {parameters['v_acc_slope']:.3f}")
    print(f"c_supply_ff_per_v = {parameters['c_supply'] * 1e15:.4f}")
    print(f"fit_error_pct = {fit_error:.4f}")
    print(f"check_error_pct = {check_error:.4f}")
    print(f"held_out_error_pct = {held_error:.4f}")
    print(f"error_pct = {max(check_error, held_error):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
