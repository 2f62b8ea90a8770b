"""Block simulations that set the model's parameters."""

import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UNIT_COUNTS = (12, 24, 32)
CELL_STEP_F = 30e-15
STEPS_FF = (0, 5, 10, 20, 30, 45)
STEP_UNITS = 24
OPEN_TO_STEP_S = 25e-9

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    """A block simulation that failed or left a garbled result."""


@dataclass
class Parameters:
    """Model parameters of one corner, in the model's units."""

    vplate_v: float
    mn_capacitance_ff: float
    az_level_v: dict = field(default_factory=dict)
    pedestal_fc: dict = field(default_factory=dict)
    trip_charge_fc: dict = field(default_factory=dict)
    trip_delay_ns: float = 0.0
    trip_shift: list = field(default_factory=list)
    current: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)

    def text(self):
        """Parameter file as the model reads it."""
        lines = [f"vplate_v {self.vplate_v:.6g}", f"mn_capacitance_ff {self.mn_capacitance_ff:.6g}"]
        for units in sorted(self.az_level_v):
            lines += [f"az_level_v {units} {self.az_level_v[units]:.7g}",
                      f"pedestal_fc {units} {self.pedestal_fc[units]:.6g}",
                      f"trip_charge_fc {units} {self.trip_charge_fc[units]:.6g}",
                      f"trip_delay_ns {units} {self.trip_delay_ns:.6g}"]
        lines.append(f"trip_shift {len(self.trip_shift)}")
        lines += [f"{charge:.6g} {shift:.6g}" for charge, shift in self.trip_shift]
        for units in sorted(self.current):
            lines.append(f"current {units} {len(self.current[units])}")
            lines += [f"{v:.4f} {i * 1e9:.7g}" for v, i in self.current[units]]
        lines.append(f"leakage {len(self.leakage)}")
        lines += [f"{v:.4f} {i * 1e12:.6g}" for v, i in self.leakage]
        return "\n".join(lines) + "\n"


def interpolate(table, x):
    """Linear interpolation in a table of (x, y) pairs sorted by x, held at the ends."""
    if len(table) < 2:
        raise ValueError("a table needs two points")
    if x <= table[0][0]:
        return table[0][1]
    for (x0, y0), (x1, y1) in zip(table, table[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return table[-1][1]


def read_table(path):
    """Read an ngspice wrdata file of sweep, unit current and leakage into two tables."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} is missing")
    units, leakage = [], []
    for number, line in enumerate(path.read_text().splitlines()[1:], start=2):
        fields = line.split()
        if len(fields) != 3 or not all(re.fullmatch(_NUMBER, value) for value in fields):
            raise SimulationError(f"{path}:{number}: expected sweep, current and leakage, got {line!r}")
        v, current, leak = (float(value) for value in fields)
        units.append((v, current))
        leakage.append((v, leak))
    if len(units) < 2:
        raise SimulationError(f"{path} has fewer than two points")
    return units, leakage


def read_detector_results(text):
    """Return ({units: values}, {step_ff: values}) from the detector deck's result lines."""
    by_units, by_step = {}, {}
    for line in text.splitlines():
        if not line.startswith("result "):
            continue
        fields = line.split()[1:]
        if len(fields) % 2 or fields[0] not in ("units", "step"):
            raise SimulationError(f"garbled result line: {line!r}")
        pairs = dict(zip(fields[::2], fields[1::2]))
        for name, value in pairs.items():
            if not re.fullmatch(_NUMBER, value):
                raise SimulationError(f"{name} is not a number in {line!r}")
        values = {name: float(value) for name, value in pairs.items()}
        if fields[0] == "units":
            by_units[int(values.pop("units"))] = values
        else:
            by_step[int(values.pop("step"))] = values
    missing = [units for units in UNIT_COUNTS if units not in by_units]
    if missing:
        raise SimulationError(f"no detector result for {missing} units")
    missing = [step for step in STEPS_FF if step not in by_step and step != CELL_STEP_F * 1e15]
    if missing:
        raise SimulationError(f"no detector result for steps of {missing} fF")
    return by_units, by_step


def fit_line(xs, ys):
    """Least-squares line through points; returns (intercept, slope)."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise ValueError("a line needs two points or more")
    n = len(xs)
    mean_x = sum(xs) / n
    mean_y = sum(ys) / n
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise ValueError("all points share one x")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


def derive(vplate, currents, leakage, detector, steps):
    """Turn block results into model parameters.

    currents: {units: [(v, A)]}, leakage: [(v, A)], detector: {units: result values} of 30 fF
    steps, steps: {step_ff: result values} at 24 units. The trip is taken in charge: the net
    charge on MN at the trip, against the auto-zero state, is the step less what the current
    removed since auto-zero opened. A straight line through it against the current gives the
    threshold charge (intercept) and the delay (minus the slope). The runs with other steps
    give the threshold's shift against the charge of the step.
    """
    az_level, pedestal, at_trip, totals = {}, {}, {}, {}
    capacitances = []
    for units in UNIT_COUNTS:
        result = detector[units]
        level = result["vaz"]
        total = interpolate(currents[units], level) + interpolate(leakage, level)
        if total <= 0 or result["ramp"] <= 0 or result["rise"] <= 0:
            raise SimulationError(f"{units} units: current, ramp or step is not positive")
        az_level[units] = level
        totals[units] = total
        pedestal[units] = result["pedestal"] * total / result["ramp"]
        removed = total * result["trip_after_open"]
        at_trip[units] = CELL_STEP_F * vplate + pedestal[units] - removed
        capacitances.append(CELL_STEP_F * vplate / result["rise"] - CELL_STEP_F)

    # Fit the trip charge against the current
    counts = list(UNIT_COUNTS)
    intercept, slope = fit_line([totals[units] for units in counts], [at_trip[units] for units in counts])
    delay = -slope
    threshold = {units: at_trip[units] + totals[units] * delay for units in counts}

    # Shift the threshold with the step
    reference = STEP_UNITS
    total = totals[reference]
    shift = []
    for step in STEPS_FF:
        charge = step * 1e-15 * vplate
        if step == CELL_STEP_F * 1e15:
            trip = at_trip[reference]
        else:
            trip = charge + pedestal[reference] - total * steps[step]["trip_after_open"]
        shift.append((charge * 1e15, (trip - at_trip[reference]) * 1e15))

    return Parameters(
        vplate_v=vplate,
        mn_capacitance_ff=sum(capacitances) / len(capacitances) * 1e15,
        az_level_v=az_level,
        pedestal_fc={units: value * 1e15 for units, value in pedestal.items()},
        trip_charge_fc={units: value * 1e15 for units, value in threshold.items()},
        trip_delay_ns=delay * 1e9,
        trip_shift=shift,
        current=currents,
        leakage=leakage,
    )


def expand(path, root=ROOT, seen=()):
    """Deck text with every .include inlined and $ROOT replaced, as one flat deck."""
    path = Path(path)
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    if not path.exists():
        raise SimulationError(f"{path} is missing")
    lines = []
    for line in path.read_text().replace("$ROOT", str(root)).splitlines():
        match = re.fullmatch(r"\s*\.include\s+(\S+)\s*", line, re.IGNORECASE)
        if match:
            target = Path(match[1])
            if not target.is_absolute():
                target = path.parent / target
            lines += expand(target, root, seen + (path,)).splitlines()
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def kit_cells(text, library=None):
    """Subcircuits of the kit's standard cells that the deck instantiates."""
    names = sorted(set(re.findall(r"^x\S*\s.*?\b(sky130_fd_sc_hd__\w+)\s*$", text, re.MULTILINE | re.IGNORECASE)))
    if not names:
        return ""
    if library is None:
        library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    source = Path(library).read_text()
    blocks = []
    for name in names:
        match = re.search(rf"^\.subckt {name}\s.*?^\.ends", source, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise SimulationError(f"{name} is not in {library}")
        blocks.append(match[0])
    return "\n".join(blocks) + "\n"


def run_deck(folder, name, title, body):
    """Write a deck around body with the corner's header and netlist, run it and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and cells")
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}.end\n")
    log = folder / f"{name}.log"
    print(f"progress: running {deck.name}", flush=True)
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]
    if status != 0 or errors:
        raise SimulationError(f"{deck} failed (exit {status}): {errors[:3]}")
    return text


def characterize(folder):
    """Run the block simulations of one corner and return its model parameters."""
    folder = Path(folder)
    if not os.environ.get("SIGNOFF_VPLATE"):
        raise SimulationError("SIGNOFF_VPLATE is not set")
    vplate = float(os.environ["SIGNOFF_VPLATE"])
    array = expand(ROOT / "ip" / "array.spice")

    run_deck(folder, "current", "tetcap model, unit current and leakage",
             array + expand(ROOT / "benches" / "model" / "current.inc"))
    currents, leakage = {}, None
    for units in UNIT_COUNTS:
        currents[units], leak = read_table(folder / f"current_{units}.txt")
        leakage = leakage or leak

    text = run_deck(folder, "detector", "tetcap model, detector and pedestal",
                    array + expand(ROOT / "benches" / "model" / "detector.inc"))
    by_units, by_step = read_detector_results(text)
    return derive(vplate, currents, leakage, by_units, by_step)


def write_parameters(folder):
    """Characterize the corner into folder/parameters.txt; returns the parameters and the file."""
    started = time.time()
    parameters = characterize(folder)
    path = Path(folder) / "parameters.txt"
    path.write_text(parameters.text())
    print(f"progress: block simulations done in {time.time() - started:.0f} s", flush=True)
    return parameters, path
