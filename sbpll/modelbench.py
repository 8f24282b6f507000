# =============================================================================
# modelbench.py  Model bench: fit at the corner, then the loop rows
# =============================================================================

import argparse
import importlib
import sys
from pathlib import Path

from . import fit, model, spice
from .edges import MeasurementError
from .model import DIVIDE_RANGE, ModelError, Parameters

PARAMETERS_FILE = "model_parameters.json"
SCENARIO_FIGURES = ("cold_lock_us", "relock_us")


# -----------------------------------------------------------------------------
# Closed loop over bands and divide ratios
# -----------------------------------------------------------------------------

def operating_points(parameters):
    """Every band and N whose band reaches N f_ref, with its lock point and gains."""
    points = []
    for band in range(model.BANDS):
        for divide in range(DIVIDE_RANGE[0], DIVIDE_RANGE[1] + 1):
            try:
                vctrl = model.lock_point(parameters, band, divide)
            except ModelError:
                continue
            a, b = model.loop_gains(parameters, band, divide, vctrl)
            points.append({"band": band, "divide": divide, "vctrl": vctrl, "a": a, "b": b})
    return points


def sweep(parameters):
    """Worst bandwidth ratios and peaking over the operating points, and the N that no band reaches."""
    points = operating_points(parameters)
    if not points:
        raise ModelError(f"no band reaches any of N = {DIVIDE_RANGE[0]} to {DIVIDE_RANGE[1]} at {parameters.corner}")
    pole = model.vbp_pole(parameters)
    for point in points:
        point["ratio"], point["peaking"] = model.sampled_response(point["a"], point["b"], pole)
    covered = {point["divide"] for point in points}
    missing = [divide for divide in range(DIVIDE_RANGE[0], DIVIDE_RANGE[1] + 1) if divide not in covered]
    return {
        "ref_over_bw_min": min(points, key=lambda point: point["ratio"]),
        "ref_over_bw_max": max(points, key=lambda point: point["ratio"]),
        "peaking_db": max(points, key=lambda point: point["peaking"]),
        "points": points,
        "missing": missing,
    }


def describe(point):
    return (f"band {point['band']}, N = {point['divide']}, VCTRL {point['vctrl']:.3f} V, "
            f"a = {point['a']:.4f}, b = {point['b']:.5f}")


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def scenarios(json_path, folder):
    """Cold start and relock from the controller's bench, once it is part of the project."""
    try:
        logicbench = importlib.import_module("sbpll.logicbench")
    except ModuleNotFoundError as error:
        if error.name != "sbpll.logicbench":
            raise
        print("model bench: sbpll.logicbench is not in the project yet, so cold_lock_us and relock_us "
              "are not printed", file=sys.stderr)
        return {}
    results = logicbench.run_scenarios(json_path, folder)
    missing = [name for name in SCENARIO_FIGURES if name not in results]
    if missing:
        raise MeasurementError(f"the logic bench gave no {', '.join(missing)}")
    return {name: float(results[name]) for name in SCENARIO_FIGURES}


def run(setting):
    parameters = fit.measure(setting)
    json_path = setting.folder / PARAMETERS_FILE
    json_path.write_text(parameters.to_json())
    worst = sweep(parameters)
    extra = scenarios(json_path, setting.folder)

    print(f"# model fitted at {setting.corner} on the schematic, {len(worst['points'])} operating points")
    for name in ("ref_over_bw_min", "ref_over_bw_max", "peaking_db"):
        print(f"# {name} at {describe(worst[name])}")
    if worst["missing"]:
        print(f"model bench: no band reaches N = {', '.join(map(str, worst['missing']))}", file=sys.stderr)
    print(f"ref_over_bw_min = {worst['ref_over_bw_min']['ratio']:.3f}")
    print(f"ref_over_bw_max = {worst['ref_over_bw_max']['ratio']:.3f}")
    print(f"peaking_db = {worst['peaking_db']['peaking']:.3f}")
    print(f"uncovered_n = {len(worst['missing'])}")
    print(f"a_min = {min(point['a'] for point in worst['points']):.4f}")
    print(f"a_max = {max(point['a'] for point in worst['points']):.4f}")
    print(f"b_min = {min(point['b'] for point in worst['points']):.5f}")
    print(f"b_max = {max(point['b'] for point in worst['points']):.5f}")
    print(f"x = {parameters.x:.5f}")
    print(f"y = {parameters.y:.4f}")
    print(f"c1_pf = {parameters.c1_f * 1e12:.3f}")
    print(f"tau_vbp_ps = {parameters.tau_vbp_s * 1e12:.1f}")
    print(f"leakage_na = {parameters.leakage_a * 1e9:.3f}")
    print(f"pfd_reset_ns = {parameters.pfd_reset_s * 1e9:.3f}")
    print(f"divider_delay_ns = {parameters.divider_delay_s * 1e9:.3f}")
    print(f"vctrl_preset_v = {parameters.vctrl_preset_v:.4f}")
    for name, value in extra.items():
        print(f"{name} = {value:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


def write_nominal(source, target):
    """Copy a tt fit from a model bench run into the nominal parameters, naming its generator."""
    try:
        parameters = Parameters.from_json(Path(source).read_text())
    except OSError as error:
        raise ModelError(f"cannot read {source}: {error}") from None
    if parameters.corner != "tt":
        raise ModelError(f"the nominal parameters must come from tt, not {parameters.corner}")
    data = Parameters(**{**parameters.__dict__, "source": (
        f"generated by python3 -m sbpll.modelbench --nominal {PARAMETERS_FILE} from the model bench "
        f"(signoff sim signoff/sbpll.toml model --corner tt), fitted on the schematic: {parameters.source}")})
    Path(target).write_text(data.to_json() + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Fit the loop model at signoff's corner and print the model rows")
    parser.add_argument("--nominal", nargs=2, metavar=("FIT", "TARGET"),
                        help="write a tt fit of the bench into the nominal parameters file, and run nothing")
    options = parser.parse_args(arguments)
    try:
        if options.nominal:
            write_nominal(*options.nominal)
            return 0
        run(spice.Setting())
    except (MeasurementError, ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
