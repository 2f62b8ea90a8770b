# Design notes

Each entry is a failure met while designing tetcap, with its cause and the fix. Figures are
from schematic simulations at the corner named.

## Detector and core

**Reference drain charge on MN.** With an uncascoded reference device (W 40, L 1) a 30 fF
cell read 40 instead of 25 at tt, and the MN slope fell as the drain rose. The drain swings
about 0.7 V between the plate step and the trip, and its gate-drain capacitance (about
10 fF) returns that charge to MN. A cascode (W 20, L 0.5) now holds the reference drain
still.

**Cascode bias shared with the units.** With the reference cascode on vbnc, the plate step
pulled vbn down by 14 mV in a scratch bench where vbnc followed vbn, and the unit current
fell by a quarter for microseconds. The reference cascode's gate-source capacitance (about
60 fF) sees the reference drain fall 0.16 V at each step. vbnc is also too low for a 1 uA
cascode, which left the reference drain at 20 to 80 mV. The detector now makes its own
cascode bias, vcr, from a quarter of Ib in a long diode (W 0.42, L 8), with 0.5 pF of
bypass. The reference drain sits at 0.18 to 0.22 V over corners.

## Switches

**Plate switch at ss.** A transmission gate with 200 um of pMOS measured 940 ohm at ss,
1.62 V and -40 C, and 96 x 25 um of pMOS alone measured 3.7 kOhm. At VDD/2 both devices
have only 0.81 V of drive, and the pMOS threshold at -40 C is above that. The nMOS body
now sits on the plate in an isolated p-well, so it has no body effect when on, and
8 x 25 um give 48 ohm at ss.

## Benches

**Test-site cell dropped from the netlist.** signoff copies a listed cell with the
subcircuits that it uses, so cell_site, defined beside cell, was missing from every run.
cell is now built on cell_site.

**Trip read before it happened.** The first measure script waited for the trip output to
fall after the plate step and found nothing. The trip output is already low in auto-zero
and stays low through the step, so its first rise after the step is the trip.

**Run time.** A 0.1 ns print step capped the time step and made one code30 run take over
13 minutes. With a 2 ns step it takes under 2 minutes. The gate-level logic misses gated
clock edges with a 10 ns step, so the step stays at 2 ns.
