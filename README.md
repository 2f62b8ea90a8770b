# tetcap

tetcap is an in-array capacitance meter for the 16x16 1T1C embedded memory of a SKY130
microcontroller. It reads the storage capacitance of any one cell as a 6-bit code, so that
failure analysis gets an analog bitmap beside the pass/fail map. A cell of 30 fF reads about
26, and one code step is about 1.2 fF.

The meter moves the cell's charge onto a measurement node (MN) by stepping the plate from 0
to VPLATE (VDD/2), and removes it again with a clocked unit current. The number of clocks
that the current needs to bring MN back to its starting voltage is the code. MN ends where it
started, so its own capacitance, the bit line and the detector's offset drop out.

The datasheet, doc/datasheet.md, is the user guide with the transfer, calibration, every
specified figure at every corner and its plots. This page covers the design's files, the
tools, the model, the sign-off and its run time.

```
            VPLATE                                   VDD   VPLATE
              |                                       |      |
        +-----------+   plate    +-----------------+  |   +------+  vbp vbpc
        | switches  |------------|  array 16x16    |  |   | bias |-----------+
        | plate,    |   bl[15:0] |  row 0, col 0   |  |   +------+ vbn vbnc  |
        | column,   |------------|  transistors,   |  |       |             |
        | ground,   |            |  rest as loads  |  |       v             v
        | Cn 300 fF |            +-----------------+  |   +--------+   +----------+
        +-----------+                 ^ wl[15:0]      |   |  core  |   | detector |
              | MN                    |               |   | ref +  |drn| AZ, inv  |--> trip
              +-------------------------------------------| 32 units|--|          |
              |                  +---------+              +--------+   +----------+
        bl0   +-- sense amp -----| wldrv x16|                 ^ en[31:0]      |
                                 +---------+                                 v
                                      ^            +-------------------------------+
                                      +------------| sequencer and counter (logic) |--> CODE, BUSY, DONE
                                                   +-------------------------------+
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VPLATE | supply | VDD/2, the plate in normal operation and the measurement step |
| CLK, RST_N | in | 20 MHz clock, asynchronous reset, active low |
| PD | in | power-down, asynchronous: the bias, the detector's current and the sense reference off, the logic's clock stopped at its first gate and the sequencer held in reset |
| MEAS | in | measurement mode; low turns the bias off and runs the memory normally |
| START | in | starts one measurement, rising edge |
| AUTO | in | auto-range, taken at START: a count with no trip in 64 cycles goes on for 64 more |
| ROW[3:0], COL[3:0] | in | cell address, stable from START until BUSY rises |
| WL_REQ | in | word-line request in normal operation |
| EN[31:0] | in | enabled current units, 24 for the nominal transfer |
| PRE, SAE, WE, DIN | in | column 0 precharge, sense enable, write enable, write data |
| DOUT | out | read data of column 0, latched until the next sense |
| CODE[5:0] | out | measurement result, valid while DONE is high |
| RANGE, SHORT | out | with AUTO high, the reading is 64·RANGE + CODE, and SHORT is set when no trip came in 128 cycles |
| BUSY, DONE | out | status |
| TSN, PLATE | analog | test site (row 0, column 5) storage node and plate, for defect tests |

## Measurement

Raise MEAS, wait at least 120 clock cycles (6 us) for the bias to wake, then raise START.
A START that comes earlier is ignored, and so is one while PD is high or within 120 cycles
after PD falls. The whole bias is off while MEAS is low or PD is high, because the 2 uA idle
budget cannot carry its 3.8 uA, so every measurement mode starts with a wake from off. A
measurement ends one cycle after its trip is judged, so it takes 17 + code
cycles from START to DONE (0.85 us plus 50 ns a code at 20 MHz) up to code 59, and 76 cycles
(3.80 us) for code 60 or when no trip comes. A 30 fF cell takes 43 cycles (2.15 us) at tt.
CODE holds the result while DONE is high, and the next START can come at the first clock
after DONE.

| Phase | Cycles | What happens |
|---|---|---|
| START synchronizer | up to 3 | the address is captured |
| DISCHARGE | 2 | all word lines on, all bit lines and the plate grounded |
| PRECHARGE | 5 | the selected cell and MN settle to the trip voltage of the auto-zeroed reference; the discharge current is steered into MN |
| RELEASE | 1 | auto-zero opens on the falling clock edge |
| COUNT | code + 5, at most 64 | the plate steps to VPLATE, the current discharges MN until the detector trips, and the count ends in the cycle that judges the trip |
| DONE | 1 | word lines off, plate back to VPLATE |

The code is the first clock after the trip, less a fixed latency of 3 cycles, or 63 when no
trip comes. Codes 61 and 62 are never produced. An open cell reads 0 and a cell shorted to
the plate reads 63. While MEAS is high the sense amplifier's enables are held off, so PRE,
SAE and WE can stay at any level.

A reading depends on the time since the last DONE, because the steering pair's edge at
DONE disturbs the unit bias for a few microseconds. At tt a cell started at the first clock
after DONE reads up to 0.46 step lower than one started 2 us or more after it. Every bench
but the wake bench starts its cells at the first clock after DONE, and its first cell from
rest (design notes, Benches).

The transfer is

    code = Cs * VPLATE / (N * Iu * T)

with N enabled units of Iu = 0.9 nA and T = 50 ns. The bias makes Iu follow VPLATE/R, so
the gain depends on the poly resistor spread only. Two reference cells (15 and 45 fF)
calibrate gain and offset.

## Results

The figures below come from the CI run of commit 3d26bb3 on this machine, made as a 2-core
machine would run it (`taskset -c 0,1 bash .ci/run` in a fresh clone with a copy of the
shared folder beside it and an empty HOME), with `signoff run` on every configuration of
signoff/. That run predates the modes, auto-range and the drawn bias and word-line driver.
With them the measure bench of the CI run of b80af54 fails at ss, where it gives no code,
and at sf, where the 30 fF cell reads 60. Every bench of the whole circuit simulates the
six drawn blocks (core, switches, detector, sense amplifier, bias and the 16 word-line
drivers) from their extracted netlists (Magic, capacitance only) and the array and cells
from their schematics, the array with estimated wire loads. The block benches contain the
drawn blocks named in the Netlist column. The measure bench runs the gate-level logic on
transistors, and every other bench of the whole circuit runs the RTL in d_cosim behind kit
buffer and inverter cells. The model rows come from the real-number model with parameters
from block simulations at the same corner, the logic rows from the RTL around the model at
tt, and the flow rows from the routed logic. The margin is the distance to the limit at the
worst corner, in the row's unit. signoff's own table labels the rows of signoff/tetcap.toml
"on the schematic", because some blocks of each bench stay schematics.

| Row | Limit | Netlist | tt | ss | ff | sf | fs | Margin |
|---|---|---|---|---|---|---|---|---|
| Code of a 30 fF cell (measure) | 21 to 29 at tt, 16 to 35 | all four drawn blocks | 26 | 34 | 21 | 27 | 27 | 3 at tt, 1 at ss |
| INL, 10 to 50 fF, endpoint fit, step | at most 1 | all four drawn blocks | 0.077 | 0.128 | 0.096 | 0.097 | 0.177 | 0.823 at fs |
| Calibrated error, share of the limit | at most 1 | all four drawn blocks | 0.38 | 0.30 | 0.24 | 0.30 | 0.38 | 0.62 at tt |
| Calibrated error, fF (stretch) | at most 1 | all four drawn blocks | 0.77 | 0.61 | 0.48 | 0.60 | 0.77 | 0.23 at tt |
| Code sigma from mismatch at 30 fF, 30 samples, step | at most 1 | all four drawn blocks | 0.429 | | | | | 0.571 at tt |
| Code of an open cell | at most 1 | all four drawn blocks | 0 | 0 | 0 | 0 | 0 | 1 |
| Code of a 10 kOhm short | 63 | all four drawn blocks | 63 | 63 | 63 | 63 | 63 | 0 (63 is the top code) |
| Checkerboard errors, bits | 0 | all four drawn blocks | 0 | 0 | 0 | 0 | 0 | 0 (read margin 192 mV at ss) |
| Measurement time of a 30 fF cell, us | at most 4 | all four drawn blocks | 2.12 | 2.52 | 1.87 | 2.17 | 2.17 | 1.49 at ss |
| START to DONE of a 10 kOhm short, us | at most 4 (own row) | all four drawn blocks | 3.80 | 3.80 | 3.80 | 3.80 | 3.80 | 0.20 |
| Supply current while measuring, uA | at most 50 at tt | all four drawn blocks | 16.0 | | | | | 34.0 at tt |
| Auto-zero phase margin, degrees | at least 60 | core, detector | 80.8 | 81.0 | 80.9 | 81.7 | 80.0 | 20.0 at fs |
| Bias loop phase margin, degrees | at least 60 | core, detector | 70.5 | 73.5 | 66.3 | 71.7 | 70.7 | 6.3 at ff |
| Bias settling after a 10 us supply ramp, us | at most 5 | core | 0.37 | 2.77 | 1.33 | 2.13 | 0.31 | 2.23 at ss |
| Code noise at 30 fF, estimate from .noise, step | at most 0.3 (own row) | core, detector | 0.156 | 0.172 | 0.135 | 0.184 | 0.135 | 0.116 at sf |
| Calibrated error of a 45 fF cell in a row with a short, share of the limit | at most 1 (own row) | all four drawn blocks | 0.52 | 0.00 | 0.00 | 0.52 | 0.50 | 0.48 at tt and sf |
| Plate switch resistance, ohm | at most 100 (own row) | switches (capacitance only) | 16.0 | 55.2 | 11.7 | 21.8 | 11.0 | 44.8 at ss |
| Code change when started at the minimum wake time | at most 1 (own row) | all four drawn blocks | 0 | 1 | 1 | 0 | 1 | 0 at ss, ff and fs |
| Model against transistors at 30 fF, step | at most 1 | model and all four drawn blocks | 0.384 | 0.417 | 0.392 | 0.433 | 0.362 | 0.567 at sf |
| Model INL, 10 to 50 fF in 0.5 fF steps, step | at most 1 (own row) | model | 0.225 | 0.200 | 0.218 | 0.360 | 0.126 | 0.640 at sf |
| Model calibrated error, share of the limit | at most 1 (own row) | model | 0.44 | 0.47 | 0.43 | 0.43 | 0.46 | 0.53 at ss |
| Failed checks of the logic bench (7,388 checks) | 0 | RTL and model | 0 | | | | | 0 |
| Unknown outputs after reset, Icarus | 0 | RTL | 0 | | | | | 0 |
| Routing violations | 0 | routed logic | 0 | | | | | 0 |
| Setup slack, slow and fast corners, ns | at least 0 | routed logic | 13.25 slow, 14.50 fast | | | | | 13.25 |
| Hold slack, slow and fast corners, ns | at least 0 | routed logic | 0.387 slow, 0.131 fast | | | | | 0.131 |
| Code of a 30 fF cell from the core's current (core.toml) | 16 to 35 | core alone | 25.0 | 32.1 | 19.5 | 25.2 | 25.9 | 2.9 at ss |
| Plate step's charge into a held MN, step (switches.toml) | at most 0.25 (own row) | switches alone | 0.015 | 0.017 | 0.014 | 0.016 | 0.016 | 0.233 at ss |
| Charge left on MN when AZ opens, step (detector.toml) | at most 0.25 (own row) | detector and core | 0.130 | 0.159 | 0.087 | 0.125 | 0.139 | 0.091 at ss |
| Smallest bit-line difference read right, either sign, mV (sense.toml) | at most 25 (own row) | sense alone | 4.3 | 6.4 | 6.5 | 4.1 | 5.3 | 18.5 at ff |

The supply current is the average from START to DONE. The logic is simulated from the kit's
cell netlists, which carry no junction areas or wire loads, so its share of this figure is
understated. The figure rose from 14.8 to 16.0 uA at tt because the count now ends at the
trip, so the precharge and the steering weigh more in a shorter measurement. Several
figures moved from the run of 0592fd3 because the benches now start from the
measurement-mode idle state and measure their cells back to back (design notes, Benches):
the first cell after rest reads up to 0.35 step higher, which moved the model's agreement
from about 0.1 to about 0.4 step, the INL at ss from 0.060 to 0.128 step, and the wake
bench's code change to 1 at ss, ff and fs. The mismatch sigma moved from 0.356 to 0.429
step, and its cause was not studied.

The supply current is judged at tt only, and the other corners are printed. The code noise
is an estimate from small-signal .noise analyses at the operating points of the measurement,
because ngspice's devices are silent in transient, so every code above is noiseless. Its
largest terms are the units' current noise over the count and the noise that auto-zero
leaves on MN. Before the bench was written, a one-resistor deck showed that the kit's
res_high_po makes thermal noise in .noise (41.17 nV/rtHz for 102.2 kOhm at tt and 27 C,
equal to 4kTR).

The benches print more figures than the rows judge. The true capacitance of the 30 fF cell,
from a kit capacitor in the same run, is 30.0 fF at tt, sf and fs, 35.1 fF at ss and 25.4 fF
at ff (wake bench). The unit current is 0.90 nA at tt (0.74 to 1.08 nA over corners, startup
bench). The highest MN voltage after the plate step is 0.63 V (fs), and the checkerboard's
read margin is 192 mV at its worst (ss), 241 to 279 mV at the other corners. The drawn
blocks measure 55.0 x 49.7 um (core), 84.4 x 28.1 um (switches), 18.3 x 25.8 um
(detector) and 73.4 x 46.8 um (sense amplifier), each with DRC clean in KLayout and Magic
and LVS matched.

`make crossings` runs each block's shortest bench at five crossings of the specification's
ranges, and the linearity bench at two of them, outside CI. Every row holds there
(doc/crossings.md). At ff, 85 C and 1.62 V the linearity bench gives an INL of 0.33 step and
a calibrated error of 0.48 fF. Those results come from commit 0592fd3. The crossings were not
run again after the count was made to end at the trip and the benches to start awake.

## Use

You need the tools of this machine's image: ngspice 45, Yosys with read_slang, Icarus
Verilog 13, OpenROAD with its flow scripts at `$FLOW_HOME`, Magic 8.3, Netgen, KLayout,
Python 3.11 with pytest and matplotlib, and `signoff`, the project's sign-off tool,
installed at /opt/signoff. The PDK must be at `$PDK_ROOT/sky130A`. `signoff` is needed to
sign the design off, and only its last line SIGNOFF PASS means signed off.

```
python3 -m pip install pytest matplotlib   # set up the Python packages
make test                                  # build, the Python tests, then signoff run on every configuration
```

`make measure` runs one 30 fF measurement at tt and prints the code.

| Target | What it does |
|---|---|
| `make logic` | synthesizes the logic and writes its SPICE view and the benches' wake time |
| `make layout` | draws the core, switches, detector, sense amplifier, bias and word-line driver in Magic into build/layout |
| `make layout-switches` | draws one block (core, switches, detector, sense, bias or wldrv) |
| `make sim BENCH=wake CORNER=ss` | runs one bench at one corner |
| `make crossings` | runs the block benches and the linearity bench at the corner crossings and rewrites doc/crossings.md |
| `make doc/core_layout.png` | renders a block's layout picture (core, switches, detector, sense, bias, wldrv) with KLayout's Python module (`$PYTHON_EXE`) |
| `make flow` | routes the logic with the kit's OpenROAD flow into build/flow and prints its figures |
| `make parameters` | runs the model bench at every corner and rewrites model/parameters/CORNER.txt |
| `make bitmap CASE=typical CORNER=tt` | builds the bitmap of a capacitance map on the model into build/bitmap |
| `make datasheet RUN=build/signoff/tetcap` | remakes the datasheet's plots from a sign-off run |

`.ci/run` installs pytest and matplotlib, checks the tools, builds everything from source,
runs `make test` and prints signoff/pending.

## Model

model/tetcap_model.sv is a real-number model of the analog path around the unchanged RTL.
The plate step puts Cs·VPLATE on MN, the enabled units remove their current I(V_MN) and the
leakage of MN each 0.5 ns step, auto-zero holds MN at its level and leaves a pedestal when it
opens, and the detector trips a fixed delay after the charge on MN crosses its threshold.
The detector is described in charge against the auto-zero state, because the reference's
Miller charge makes MN's capacitance near the trip differ from its capacitance at the step.
Its threshold moves with the charge of the step, which sets how far the reference drain
fell: an open cell, which never drives it down, trips about 3 fC earlier than a 30 fF cell.

| Parameter | Meaning | tt |
|---|---|---|
| vplate_v | plate step, V | 0.9 |
| mn_capacitance_ff | MN with the bit line, switches, detector and core, from the step, fF | 670 |
| current N | summed current of N units against MN, nA, table from 0 to 1 V | 21.6 at 24 units |
| leakage | current out of MN with the current dumped, pA, table from 0 to 1 V | 20 at the trip |
| az_level_v N | MN in auto-zero with N units steered in, V | 0.485 |
| pedestal_fc N | charge left on MN as auto-zero opens, fC | 0.133 |
| trip_charge_fc N | charge on MN, against the auto-zero state, at which the detector fires, fC | -1.40 |
| trip_delay_ns | detector delay after the threshold, ns | 183 |
| trip_shift | threshold shift against the charge of the step (0, 5, 10, 20, 30 and 45 fF cells), fC | 2.97 open, 0 at 30 fF |

The model bench (`model`, a command bench at every corner) makes these parameters from
block simulations of the same corner through signoff's header and netlist
(benches/model/current.inc and detector.inc, with the extracted core). It then measures a
30 fF cell on transistors with the code30 deck, runs the model on the same true
capacitance, and prints model.code_error. It also sweeps the model from 10 to 50 fF in
0.5 fF steps at 12, 24 and 32 units and prints the INL, the calibrated error and the full
scale of each. The trip charge and delay come from a straight line through the trip at 12,
24 and 32 units after a 30 fF step, and the shift from runs at 24 units with other steps.
The shift is measured at 24 units and applied at every count.

## Logic bench, reset test and flow

The logic bench (`logic`, no corners) runs benches/logic_tb.sv around the model, with
parameters from block simulations at tt inside the bench. It checks every cycle of each
measurement (phases, clean control edges, AZ half a cycle before the plate step), the
length of COUNT and the cycle of DONE against the code read, codes from directed trip
times, open, shorted, over-range and 10 to 50 fF cells against the
transfer within 1 code, a START while BUSY, in DONE and before the wake, MEAS falling and RST_N
asserted in the middle of a measurement, PRE, SAE and WE held high through a measurement,
the normal-mode word lines and a write and read of column 0. It raises PD in the wake, in
each phase, in both halves of a count with AUTO high, in DONE and in normal mode, and checks
the abort and the reset. It also starts during the wake, reads cells in both ranges with
AUTO high, a trip at the 64th cycle and a short (SHORT, 140 cycles), changes AUTO between
measurements, asserts RST_N in the second half of a count, and checks VEN from PRE's rise to
SAE's fall. benches/reset_tb.sv starts the
clock and every input unknown and counts unknown outputs after reset. pytest runs both
testbenches on the gate-level netlist too.

flow/run.sh takes the RTL through the kit's stock OpenROAD flow for sky130hd at 20 MHz, with
CORNERS = slow fast (ss, -40 C, 1.60 V and ff, -40 C, 1.95 V), and tetcap/flow_report.py
times the routed layout with its extracted parasitics at each corner alone, with a 5%
derate. The kit has no fast view above 1.95 V, and the slow view at 1.60 V lies below the
specification's 1.62 V. The flow bench (`flow`, no corners) does both in its own folder.

## Bitmap

`make bitmap CASE=typical [CORNER=tt]` measures all 256 cells of a map on the model with the
committed parameters of the corner (model/parameters/CORNER.txt, written by `make
parameters`) and writes build/bitmap/CASE/. CASE is a map file or the NAME of
tests/cases/bitmap_NAME.csv, 16 lines of 16 entries, each a capacitance in fF or the word
open or short. The model first measures reference cells of 15 and 45 fF, and every reading is
calibrated as 15 fF + (reading - code15)/gain. codes.csv holds the readings, and
bitmap.png shows the calibrated capacitance beside the pass/fail map.

| Label | Condition |
|---|---|
| short | SHORT set, no trip in 128 cycles (AUTO high) |
| no trip | code 63 with AUTO low, a short or a cell above the range |
| open | reading 0, or a calibrated value below 5 fF (`--open-ff`) |
| low | a calibrated value below 20 fF (`--min-ff`) |
| pass | every other cell |

The bitmap is measured with AUTO high unless you give `--auto off`, so a reading is
64·RANGE + CODE, cells up to about 144 fF at tt read on the same calibration, and only
SHORT marks a short. With AUTO low, code 63 cannot tell a short from a cell above the range
(full scale about 72 fF at tt with 24 units), and the cell is labelled no trip. A full
array takes about 20 s.

## Sign-off

`signoff` is the project's sign-off tool, and only the last line SIGNOFF PASS of a run means
signed off. `make signoff` runs `signoff run` on every configuration of signoff/.

| Configuration | What it judges |
|---|---|
| signoff/tetcap.toml | every figure of the whole circuit at five corners (tt, ss, ff, sf, fs) and a 30-sample mismatch run at tt, with the model, logic and flow benches, and three planted faults: the bias loop's Miller capacitor past its zero resistor (row bias_loop_stability), an inverting word-line driver (row model_agreement) and `found` not cleared on a new measurement (row logic_bench) |
| signoff/core.toml | the drawn core: DRC, LVS, the core bench on its extracted netlist, a layout fault |
| signoff/switches.toml | the drawn switches: DRC, LVS, plate_coupling, a plate nMOS drawn without its deep n-well |
| signoff/detector.toml | the drawn detector with the drawn core: DRC, LVS, az_pedestal, an AZ dummy drawn at full length |
| signoff/sense.toml | the drawn sense amplifier: DRC, LVS, sense_resolution (at most 25 mV, either sign), a reference input drawn at L 0.15 |
| signoff/bias.toml | the drawn bias: DRC, LVS, bias_phase_margin (at least 60 degrees, an AC deck of the extracted bias with the loads of the whole circuit), the mirror's end dummies drawn with their gates on pg |
| signoff/wldrv.toml | the drawn word-line driver: DRC, LVS, wl_edge (at most 2 ns, row 0's word line driven from a kit buffer), an output pMOS drawn with one of its two fingers |

Every bench of signoff/tetcap.toml simulates the six drawn blocks from their extracted
netlists (Magic, capacitance only). signoff/pending lists what is still open, and CI prints
it. In the CI run of 3d26bb3 every configuration ended SIGNOFF PASS, and signoff/tetcap.toml
counted all three planted faults. With the inverted word-line driver the counter finds no
trip, the transistor run reads code 63 and code_frac 61, and model_agreement fails with a
code_error of 27 to 40 steps at the five corners.

## Run time

The latest CI run, of commit b80af54 with the modes and the drawn bias and word-line
driver, ran the same way and did not pass. It took 4906 s against 4,500 s, and its bench
runs summed to 150.9 CPU-minutes against 120, with the measure bench at 9.66 to 12.46
minutes a run. bias, core, detector, sense, switches and wldrv ended SIGNOFF PASS.
tetcap ended SIGNOFF FAIL: the measure bench gave no value at ss, and the standby current
read 11.9 nA at tt against 10. signoff/pending lists both. The tables on this page and in
the datasheet still come from the CI run of 3d26bb3, before these changes, and the table
below is that run's.


The CI run of 3d26bb3 was made as a 2-core machine would run it, `taskset -c 0,1 bash
.ci/run` in a fresh clone with a copy of the shared folder beside it and an empty HOME,
with nothing else running on the machine. It took 3592 s of wall time from `make clean`
to the last verdict (3593 s for the whole script), against 3,600 s planned and 4,500 s
allowed. All four block configurations and signoff/tetcap.toml ended SIGNOFF PASS, with
every planted fault counted, and every row gave the same figure as in the CI run of
8f3f76d. Each bench run is one ngspice thread (the flow also runs on one thread), and its
time below is the wall time of that run in that CI run (its log's last write less the
log's creation), with both cores busy.

| Bench | Solver | Step cap | Runs | Time of one run, min | CPU-minutes |
|---|---|---|---|---|---|
| measure | KLU | 2 ns | 5 | 2.84 to 4.72 | 19.1 |
| checkerboard | KLU | 5 ns | 5 | 2.57 to 3.18 | 14.6 |
| model, fault wldrv_inverted | KLU (detector deck), default (current deck) | 1 ns (detector deck) | 5 | 2.26 to 3.10 | 13.0 |
| model | KLU (detector deck), default (current deck) | 1 ns (detector deck) | 5 | 2.16 to 2.72 | 12.2 |
| linearity | KLU | 5 ns | 5 | 1.90 to 2.64 | 10.8 |
| code30 | KLU | 5 ns | 30 | 0.26 to 0.41 | 9.1 |
| defects | KLU | 10 ns | 5 | 1.06 to 1.43 | 6.2 |
| wake | KLU | 5 ns | 5 | 0.89 to 1.02 | 4.8 |
| noise | default (.noise) | 1 ns (its ramp) | 5 | 0.69 to 0.97 | 4.1 |
| flow | none | | 1 | 2.10 | 2.1 |
| logic, fault found_not_cleared | none (Icarus) | | 1 | 1.82 | 1.8 |
| detector (detector.toml) | KLU | 0.02 ns | 5 | 0.27 to 0.38 | 1.6 |
| logic | none (Icarus) | | 1 | 1.53 | 1.5 |
| sense (sense.toml) | KLU | 50 ps | 5 | 0.24 to 0.27 | 1.3 |
| switches (switches.toml) | KLU | | 5 | 0.20 to 0.28 | 1.2 |
| biasloop | default (.ac) | | 5 | 0.13 to 0.30 | 1.1 |
| biasloop, fault bias_miller_zero_missing | default (.ac) | | 5 | 0.15 to 0.32 | 1.1 |
| startup | default (KLU fails at ss) | | 5 | 0.14 to 0.17 | 0.8 |
| azloop | default (.ac) | | 5 | 0.08 to 0.14 | 0.5 |
| core (core.toml) | KLU | 0.2 ns | 5 | 0.07 to 0.09 | 0.4 |
| plateswitch | default (op) | | 5 | 0.01 to 0.02 | 0.1 |
| Sum | | | | | 107.3 |

The budget is 100 CPU-minutes for all bench runs of one CI run, no run over 6 minutes and
3,600 s for the 2-core CI run. The longest run is 4.72 minutes (measure at fs), and the
wall time of 3592 s is 8 s under its limit. The sum of 107.3 CPU-minutes is not met and
stays in signoff/pending. Between the CI runs of 8f3f76d (117.5 CPU-minutes, 3941 s) and
3d26bb3 only the model's detector deck changed, so most of the difference is the
machine's load, and the wall time's margin is smaller than that spread. The run of
0592fd3 took 234.2 CPU-minutes and 7169 s. The faults took 779 s of the wall time,
because signoff reran the word-line driver fault's five model runs one after another.

The largest costs left are the gate-level measure deck, whose operating point still needs
dynamic gmin stepping, the checkerboard's transient (15,471 time points for its 64
accesses at tt, 139 s of analysis on a quiet machine), and the expansion of the kit's
FET subcircuits, which took 11 to 16 s of each RTL deck run at tt on a quiet machine
before its analysis started. The attempts and the comparisons behind every step cap are in doc/design_notes.md
(Benches).

## Files

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block: cell, array, wldrv, bias, core, switches, detector, sense, and the top tetcap |
| rtl/ | sequencer, counter, clock gate and the logic top, SystemVerilog |
| model/ | the real-number model and its committed parameters of each corner (generated by `make parameters`) |
| flow/ | the OpenROAD flow's configuration, constraints and run script |
| scripts/ | logic synthesis, the netlist converter and the datasheet's plot script |
| benches/ | ngspice testbenches, one a measurement, their include files (the tester that starts each cell after DONE, the run to DONE), the RTL's wrapper for d_cosim (logic_cosim.sv, which starts the logic awake or from reset), the model's block decks, and the model, logic and reset testbenches |
| tetcap/ | Python measurement scripts: transfer figures, the model and logic benches, block characterization, flow report, bitmap builder |
| tests/ | pytest tests, test cases and planted faults |
| layout/ | the Magic scripts of the drawn core, switches, detector, sense amplifier, bias and word-line driver, their shared drawing procedures (draw.tcl) and the picture script |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration and script of the corner crossings, outside CI |
| doc/ | datasheet, design review, design notes, corner crossings, the layout pictures and the datasheet's plots |
