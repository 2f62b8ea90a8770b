"""Test helpers"""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load_script(name):
    """Import scripts/NAME.py, which is not part of a package."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def flat_parameters(current_na=21.6, pedestal_fc=0.1, trip_charge_fc=-0.8, delay_ns=100.0, leakage_pa=0.0):
    """Model parameters with a flat current, so the code has a closed form."""
    from tetcap.characterize import Parameters

    grid = [0.01 * step for step in range(101)]
    return Parameters(
        vplate_v=0.9,
        mn_capacitance_ff=600.0,
        az_level_v={24: 0.5},
        pedestal_fc={24: pedestal_fc},
        trip_charge_fc={24: trip_charge_fc},
        trip_delay_ns=delay_ns,
        trip_shift=[(0.0, 0.0), (45.0, 0.0)],
        current={24: [(v, current_na * 1e-9) for v in grid]},
        leakage=[(v, leakage_pa * 1e-12) for v in grid],
    )
