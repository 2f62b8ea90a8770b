"""Block benches at the corner crossings."""

import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

# Each block's shortest bench, by deck, the configuration that runs it and its crossings
# The linearity bench runs at the two crossings that stretch the calibrated error most.
ALL = None
BENCHES = [
    ("crossings/crossings.toml", "benches/checkerboard.sp", ALL),
    ("crossings/crossings.toml", "benches/noise.sp", ALL),
    ("crossings/crossings.toml", "benches/startup.sp", ALL),
    ("crossings/crossings.toml", "benches/azloop.sp", ALL),
    ("crossings/crossings.toml", "benches/biasloop.sp", ALL),
    ("crossings/crossings.toml", "benches/plateswitch.sp", ALL),
    ("crossings/crossings.toml", "benches/linearity.sp", ["fast_hot_low_supply", "slow_cold_high_supply"]),
    ("crossings/core.toml", "benches/core.sp", ALL),
]
CORNERS = "crossings/corners.toml"
OUT = "build/crossings"
REPORT = "doc/crossings.md"
PARALLEL = 2

INTRODUCTION = """\
# Corner crossings

The sign-off corners pair each process corner with one supply and one temperature. The
crossings below take the other ends of the specification's ranges (1.62 to 1.98 V, -40 to
85 C) with the slow and fast corners, and pair slow or fast transistors with the opposite
resistor and capacitor corner. VPLATE is VDD/2 at every crossing. Each block's shortest
bench runs once at each crossing, and the linearity bench at the two crossings named in its
row, on the same netlists as in sign-off (the core, switches, detector and sense amplifier
as extracted, the other blocks as schematics). CI does not run them.

| Crossing | Transistors | VDD, V | Temperature, C | Resistors and capacitors |
|---|---|---|---|---|
{corners}

## Running

Run `make crossings` from the project's root. It runs two simulations at a time and took
45 minutes on this machine beside a CI run, most of it in the checkerboard and linearity
runs.
crossings/crossings.toml includes the sign-off configuration and adds the crossings as
corners of their own, because `signoff sim --at` can set the supply, the temperature and
VPLATE but not the resistor and capacitor corner. crossings/core.toml does the same for the
drawn core's configuration. Each run leaves its deck, log and table in
build/crossings/BENCH/CROSSING/. The command rewrites this file and exits non-zero when a
row is missed or a run gives no figure. `python3 crossings/run.py BENCH ...` reruns the
named benches alone and collects the other benches' tables as they stand.

## Results
"""


def load(path, seen=()):
    """Benches and rows of a configuration, with everything that it includes."""
    if path in seen:
        raise ValueError(f"{path} includes itself")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    merged = {"bench": [], "spec": [], "corner": []}
    for name in includes:
        part = load(name, seen + (path,))
        for key in merged:
            merged[key] += part[key]
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def git(*args):
    result = subprocess.run(["git", *args], capture_output=True, text=True, check=True)
    return result.stdout.strip()


def read_table(path):
    """Rows of a signoff table.md, keyed by their Row column."""
    rows = {}
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.startswith("|")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows[cells[0]] = dict(zip(header, cells))
    return rows


def simulate(config, bench, corner):
    folder = os.path.join(OUT, bench, corner)
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", folder, "-j", "1"]
    print(f"crossings: {bench} at {corner}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(OUT, bench, f"{corner}.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    with open(os.path.join(OUT, bench, f"{corner}.exit"), "w") as code:
        code.write(f"{result.returncode}\n")
    print(f"crossings: {bench} at {corner} done, exit {result.returncode}", flush=True)
    return result.returncode


def results(bench, rows, corners, chosen):
    """One line per row, the figure or the status at each crossing."""
    lines = []
    misses = []
    for row in rows:
        label = row.get("about", row["name"])
        cells = []
        limit = ""
        for corner in corners:
            if corner not in chosen:
                cells.append("not run")
                continue
            table = os.path.join(OUT, bench, corner, "spec", "table.md")
            try:
                with open(os.path.join(OUT, bench, f"{corner}.exit")) as code:
                    exit_code = int(code.read())
                entry = read_table(table)[label]
            except (OSError, ValueError, KeyError, IndexError):
                cells.append("no run")
                misses.append(f"{bench}, row {row['name']}, at {corner}: no result, see "
                              f"{OUT}/{bench}/{corner}.log")
                continue
            if exit_code != 0:
                misses.append(f"{bench} at {corner}: signoff sim exited {exit_code}, see "
                              f"{OUT}/{bench}/{corner}.log")
            limit = f"{entry['Limit']} {entry['Unit']}"
            status = entry["Status"]
            if status.startswith("met"):
                cells.append(entry["Worst"])
            elif entry["Worst"]:
                cells.append(f"**{entry['Worst']}**")
                misses.append(f"{bench}, row {row['name']}, at {corner}: {status}")
            else:
                cells.append("no value")
                misses.append(f"{bench}, row {row['name']}, at {corner}: {status}")
        lines.append(f"| {bench} | {row['name']} | {limit} | "
                     + " | ".join(cells) + " |")
    return lines, misses


def main(argv):
    chosen = argv[1:]
    with open(CORNERS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    names = [corner["name"] for corner in corners]
    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain")

    # find each bench in its configuration
    jobs = []
    missing = []
    for config, deck, crossings in BENCHES:
        try:
            merged = load(config)
        except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
            missing.append(f"{deck}: {config} can't be read ({error})")
            continue
        found = [bench for bench in merged["bench"] if bench.get("deck") == deck]
        if not found or not os.path.exists(deck):
            missing.append(f"{deck}: not in {config} or not written")
            continue
        name = found[0]["name"]
        rows = [row for row in merged["spec"] if row["figure"].startswith(name + ".")]
        jobs.append((config, name, rows, names if crossings is ALL else crossings))
    for entry in missing:
        print(f"crossings: skipped {entry}", flush=True)
    unknown = set(chosen) - {name for _, name, _, _ in jobs}
    if unknown:
        print(f"crossings: no bench named {', '.join(sorted(unknown))}", file=sys.stderr)
        return 2

    # run every bench at every crossing, two at a time
    # Named benches rerun alone, and the tables of the others are collected as they stand.
    runs = [(config, name, corner) for config, name, _, crossings in jobs for corner in crossings
            if not chosen or name in chosen]
    for _, name, _ in runs:
        os.makedirs(os.path.join(OUT, name), exist_ok=True)
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        list(pool.map(lambda run: simulate(*run), runs))

    # collect the tables
    lines = []
    misses = []
    for _, name, rows, crossings in jobs:
        part, missed = results(name, rows, names, crossings)
        lines += part
        misses += missed

    corner_lines = [
        f"| {c['name']} | {c['process']} | {c['vdd']} | {c['temp']} | {c.get('res', 'typical')} |"
        for c in corners
    ]
    state = f"commit {commit}" + (" with uncommitted changes" if changed else "")
    command = "make crossings" if "MAKELEVEL" in os.environ else " ".join(["python3", *argv])
    text = INTRODUCTION.format(corners="\n".join(corner_lines))
    text += (f"\nThe figures below were made by `{command}` at {state}. A figure in bold "
             "misses its row.\n\n")
    text += "| Bench | Row | Limit | " + " | ".join(names) + " |\n"
    text += "|---|---|---|" + "---|" * len(names) + "\n"
    text += "\n".join(lines) + "\n"
    if misses or missing:
        text += "\n## Misses\n\n"
        text += "".join(f"- {entry}\n" for entry in missing + misses)
    with open(REPORT, "w") as handle:
        handle.write(text)
    print(f"crossings: wrote {REPORT}, {len(misses)} misses, {len(missing)} benches missing")
    return 1 if misses or missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
