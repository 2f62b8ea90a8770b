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

## Bias

**Diode at VPLATE did not fit.** A reference current of VPLATE/R from a diode-connected
nMOS with its source at VPLATE needs the pMOS feed's gate above VDD at ss, because the pMOS
needs about 1.26 V of source-gate voltage at W 2, L 2 and 1 uA. An OTA (nMOS pair and pMOS
load, W 4, L 4) now forces VPLATE across R.

**Reference loop oscillated.** The source node swung between 1.2 and 1.8 V, because the
1.5 pF on the pass gates put the crossover above the pole at the source node. A 0.3 pF
Miller capacitor from the pass gates to the source node fixed it.

**Start-up stalled at zero current.** Every pMOS cascode had its gate on vbpc, which sits
near VDD while Ib is zero. The feed of the nMOS master has no cascode now.

**Power-down leakage.** In power-down the bias drew 53 nA at ff, through minimum-length
clamps. Clamps of L 0.5 bring it to 0.4 nA.

**Unit current below the diode.** The unit current came out 3 to 6% below the diode
current, because the diode devices ran at a drain voltage of vbn and the units near 0.18 V,
and drain-induced barrier lowering matters even at L 4. The vbn diode is now a stack of
cascoded replicas.

**Follower on vbn.** A source follower meant to speed up vbn rang against the cascode
poles, and with its gate precharged the wake overshot to 1 V and then relaxed in bursts.
It was taken out. vbn still settles in 6.25 us at ss after a supply ramp, against 5 us.

## Switches

**Plate switch at ss.** A transmission gate with 200 um of pMOS measured 940 ohm at ss,
1.62 V and -40 C, and 96 x 25 um of pMOS alone measured 3.7 kOhm. At VDD/2 both devices
have only 0.81 V of drive, and the pMOS threshold at -40 C is above that. The nMOS body
now sits on the plate in an isolated p-well, so it has no body effect when on, and
8 x 25 um give 48 ohm at ss.

## Sense amplifier

**Every 0 read as an error.** The guard for a failed measure tested for a level below 0,
and a correct 0 reads about -6 uV. The guard now starts each level at -9 and tests for
-1.

**Leakage read as 1.3 nA at every corner.** This was the displacement current of a slow
bit-line ramp (2.6 fF at 0.5 V/us). A DC sweep gives the real figure, about 1 pA at ff
and 85 C.

## Logic

**Two ports on one net.** pd and ven are the same function, so synthesis merged them into
one net, and the SPICE view had two ports on one node. A buffer now drives each port, and
the converter refuses ports that share a net.

**Bus names broken.** Splitting the port buses in synthesis renamed the bits to row[0]
and so on. The converter now expands buses itself, LSB first.

**Icarus crash.** Icarus 13 crashed when a queue's size was read inside an automatic task.
The testbench keeps its queues at module level.

## Benches

**Test-site cell dropped from the netlist.** signoff copies a listed cell with the
subcircuits that it uses, so cell_site, defined beside cell, was missing from every run.
cell is now built on cell_site.

**Trip read before it happened.** The first measure script waited for the trip output to
fall after the plate step and found nothing. The trip output is already low in auto-zero
and stays low through the step, so its first rise after the step is the trip.

**d_cosim run twice.** The first defects bench ran an open test site, changed the defect
resistor with alter and ran again. The co-simulation had no ports in the second run, so the
logic did nothing. The defect now switches from open to short inside one run, through a
switch in the testbench.

**Logic state set on Q.** The measure bench first set the flip-flops by .ic on their Q
nets. The kit flip-flop drives Q through an inverter from its slave latch, so the latch
kept its own state and the logic woke from reset. The state is now set on the slave
latch's two nodes, from the gate-level netlist, by scripts/flop_state.py.

**Time axis overwritten.** The measure bench named its result vector time, which replaced
the transient's own time axis, so every later integral and window came out as zero. The
vector is now called duration.

**True capacitance read high.** Integrating the charge of the reference MIM from t = 0
included the start of the run and read 30.13 fF for a 30.0 fF cell at tt. The step now
comes at 10 ns and the charge is taken from 5 to 20 ns. In the measure bench, whose logic
starts from set flip-flop states, the same capacitor still reads about 1% off (30.39 fF
at tt), so the README quotes the wake bench.

**Run time.** A 0.1 ns print step capped the time step and made one code30 run take over
13 minutes. With a 2 ns step it takes under 2 minutes. The gate-level logic misses gated
clock edges with a 10 ns step, so the step stays at 2 ns. With the gate-level logic one
microsecond of the whole circuit takes about 4.5 minutes of CPU time on this machine, KLU
and Gear integration gave no gain, and the measure bench therefore starts with the logic
already awake.
