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
| slow_cold_low_supply | ss | 1.62 | -40 | high |
| slow_cold_high_supply | ss | 1.98 | -40 | high |
| fast_hot_low_supply | ff | 1.62 | 85 | low |
| slow_devices_low_passives | ss | 1.62 | -40 | low |
| fast_devices_high_passives | ff | 1.98 | 85 | high |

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

The figures below were made by `make crossings` at commit 0592fd3. A figure in bold misses its row.

| Bench | Row | Limit | slow_cold_low_supply | slow_cold_high_supply | fast_hot_low_supply | slow_devices_low_passives | fast_devices_high_passives |
|---|---|---|---|---|---|---|---|
| checkerboard | checkerboard | at most 0 bits | 0 | 0 | 0 | 0 | 0 |
| noise | noise | at most 0.3 step | 0.17165 | 0.15541 | 0.15531 | 0.11657 | 0.19359 |
| startup | bias_startup | at most 5 us | 2.77 | 0.69 | 1.71 | 1.65 | 1.93 |
| azloop | autozero_stability | at least 60 deg | 80.954 | 80.68 | 80.971 | 79.644 | 82.054 |
| biasloop | bias_loop_stability | at least 60 deg | 73.47 | 73.724 | 69.645 | 68.581 | 71.311 |
| plateswitch | plate_switch | at most 100 ohm | 55.196 | 11.816 | 26.987 | 55.196 | 11.72 |
| linearity | inl | at most 1 step | not run | 0.1315 | 0.3311 | not run | not run |
| linearity | calibrated_error | at most 1 of limit | not run | 0.1995 | 0.2386 | not run | not run |
| linearity | calibrated_error_1ff | at most 1 fF | not run | 0.4031 | 0.4773 | not run | not run |
| core | core_transfer | at least 16, at most 35 code | 32.136 | 33.025 | 19.028 | 18.05 | 34.851 |
