# Corner crossings

The sign-off corners pair each process corner with one supply and one temperature. The
crossings below take the other ends of the specification's ranges (1.62 to 1.98 V, -40 to
85 C) with the slow and fast corners, and pair slow or fast transistors with the opposite
resistor and capacitor corner. VPLATE is VDD/2 at every crossing. Each block's shortest
bench runs once at each crossing, on the same netlists as in sign-off (the drawn core as
extracted, the other blocks as schematics). CI does not run them.

| Crossing | Transistors | VDD, V | Temperature, C | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold_low_supply | ss | 1.62 | -40 | high |
| slow_cold_high_supply | ss | 1.98 | -40 | high |
| fast_hot_low_supply | ff | 1.62 | 85 | low |
| slow_devices_low_passives | ss | 1.62 | -40 | low |
| fast_devices_high_passives | ff | 1.98 | 85 | high |

## Running

Run `make crossings` from the project's root. It runs two simulations at a time and took
17 to 18 minutes on this machine, most of it in the checkerboard runs.
crossings/crossings.toml includes the sign-off configuration and adds the crossings as
corners of their own, because `signoff sim --at` can set the supply, the temperature and
VPLATE but not the resistor and capacitor corner. crossings/core.toml does the same for the
drawn core's configuration. Each run leaves its deck, log and table in
build/crossings/BENCH/CROSSING/. The command rewrites this file and exits non-zero when a
row is missed or a run gives no figure. `python3 crossings/run.py BENCH ...` reruns the
named benches alone and collects the other benches' tables as they stand.

## Results

The figures below were made by `make crossings` at commit de78ec4 with uncommitted changes. A figure in bold misses its row.

| Bench | Row | Limit | slow_cold_low_supply | slow_cold_high_supply | fast_hot_low_supply | slow_devices_low_passives | fast_devices_high_passives |
|---|---|---|---|---|---|---|---|
| checkerboard | checkerboard | at most 0 bits | 0 | 0 | 0 | 0 | 0 |
| noise | noise | at most 0.3 step | 0.16798 | 0.15205 | 0.1508 | 0.11373 | 0.18897 |
| startup | bias_startup | at most 5 us | 2.77 | 0.69 | 1.71 | 1.65 | 1.93 |
| azloop | autozero_stability | at least 60 deg | 80.656 | 80.327 | 80.584 | 79.264 | 81.706 |
| biasloop | bias_loop_stability | at least 60 deg | 73.47 | 73.749 | 69.645 | 68.581 | 71.311 |
| plateswitch | plate_switch | at most 100 ohm | 48.034 | 11.172 | 21.329 | 48.034 | 9.9151 |
| core | core_transfer | at least 16, at most 35 code | 32.136 | 33.025 | 19.028 | 18.05 | 34.852 |
