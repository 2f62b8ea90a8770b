"""Model bench: block simulations, the model, and the transistors at 30 fF."""

import os
import sys
import time
from pathlib import Path

from tetcap import characterize as blocks
from tetcap import model
from tetcap.transfer import LogError, calibration_errors, endpoint_inl, read_figures

SWEEP_FF = [10.0 + 0.5 * step for step in range(81)]
NOMINAL_UNITS = 24


def transistor_run(folder):
    """Measure a 30 fF cell on transistors with the code30 deck; returns its figures."""
    deck = blocks.expand(blocks.ROOT / "benches" / "code30.sp")
    body = "\n".join(line for line in deck.splitlines()[1:] if line.strip().lower() != ".end") + "\n"
    body = blocks.kit_cells(body) + body
    text = blocks.run_deck(folder, "transistors", "tetcap model bench, 30 fF on transistors", body)
    return read_figures(text, ["code", "code_frac", "cap_ff"])


def code_error(model_code, transistor_code):
    """Distance between the model's and the transistors' fractional codes."""
    return abs(model_code - transistor_code)


def full_scale(caps, fractions):
    """Capacitance at which the line through the end points reaches the last valid code."""
    slope = (fractions[-1] - fractions[0]) / (caps[-1] - caps[0])
    if slope <= 0:
        raise ValueError("the code does not rise with capacitance")
    return caps[0] + (model.LAST_VALID_CODE + 1 - fractions[0]) / slope


def sweep_figures(readings):
    """INL, calibrated error and full scale of one sweep, over the cells below full scale."""
    valid = [reading for reading in readings if reading.code <= model.LAST_VALID_CODE]
    caps = [reading.cell.capacitance_ff for reading in valid]
    fractions = [reading.code_frac for reading in valid]
    codes = [reading.code for reading in valid]
    figures = {"inl_lsb": endpoint_inl(caps, fractions), "full_scale_ff": full_scale(caps, fractions),
               "top_ff": caps[-1]}
    if 15.0 in caps and 45.0 in caps:
        figures["cal_error_ff"], figures["cal_error_ratio"] = calibration_errors(caps, codes, caps)
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    started = time.time()

    # Characterize the blocks
    parameters, parameter_file = blocks.write_parameters(folder)

    # Measure 30 fF on transistors
    transistors = transistor_run(folder)
    print(f"progress: transistor run done, code_frac {transistors['code_frac']:.3f}", flush=True)

    # Measure the same cell with the model
    vvp = model.compile_model(folder)
    cell = model.Cell(0, 0, transistors["cap_ff"])
    reading = model.measure(vvp, parameter_file, [cell], NOMINAL_UNITS, folder, "cell30")[0]

    # Sweep each unit count
    sweeps = {}
    for units in blocks.UNIT_COUNTS:
        cells = [model.Cell(0, 0, cap) for cap in SWEEP_FF]
        sweeps[units] = sweep_figures(model.measure(vvp, parameter_file, cells, units, folder, f"sweep{units}"))
        print(f"progress: sweep with {units} units done", flush=True)

    # Print the figures
    nominal = sweeps[NOMINAL_UNITS]
    figures = {
        "code_error": code_error(reading.code_frac, transistors["code_frac"]),
        "model_code_frac": reading.code_frac,
        "model_code": reading.code,
        "transistor_code_frac": transistors["code_frac"],
        "transistor_code": transistors["code"],
        "cell_ff": transistors["cap_ff"],
        "inl_lsb": nominal["inl_lsb"],
        "cal_error_ratio": nominal["cal_error_ratio"],
        "cal_error_ff": nominal["cal_error_ff"],
        "mn_capacitance_ff": parameters.mn_capacitance_ff,
        "az_level_v": parameters.az_level_v[NOMINAL_UNITS],
        "pedestal_fc": parameters.pedestal_fc[NOMINAL_UNITS],
        "trip_charge_fc": parameters.trip_charge_fc[NOMINAL_UNITS],
        "trip_delay_ns": parameters.trip_delay_ns,
        "discharge_current_na": blocks.interpolate(parameters.current[NOMINAL_UNITS],
                                                   parameters.az_level_v[NOMINAL_UNITS]) * 1e9,
        "leakage_pa": blocks.interpolate(parameters.leakage, parameters.az_level_v[NOMINAL_UNITS]) * 1e12,
    }
    for units in blocks.UNIT_COUNTS:
        figures[f"inl_lsb_{units}"] = sweeps[units]["inl_lsb"]
        figures[f"full_scale_{units}_ff"] = sweeps[units]["full_scale_ff"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"progress: model bench done in {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.SimulationError, model.ModelError, LogError, ValueError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
