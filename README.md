# tetcap

tetcap is an in-array capacitance meter for the 16x16 1T1C embedded memory of a SKY130
microcontroller. It reads the storage capacitance of any one cell as a 6-bit code, so that
failure analysis gets an analog bitmap beside the pass/fail map. A cell of 30 fF reads about
25, and one code step is about 1.2 fF.

The meter moves the cell's charge onto a measurement node (MN) by stepping the plate from 0
to VPLATE (VDD/2), and removes it again with a clocked unit current. The number of clocks
that the current needs to bring MN back to its starting voltage is the code. MN ends where it
started, so its own capacitance, the bit line and the detector's offset drop out.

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
| MEAS | in | measurement mode; low powers the detector's bias down and runs the memory normally |
| START | in | starts one measurement, rising edge |
| ROW[3:0], COL[3:0] | in | cell address, stable from START until BUSY rises |
| WL_REQ | in | word-line request in normal operation |
| EN[31:0] | in | enabled current units, 24 for the nominal transfer |
| PRE, SAE, WE, DIN | in | column 0 precharge, sense enable, write enable, write data |
| DOUT | out | read data of column 0, latched until the next sense |
| CODE[5:0] | out | measurement result, valid while DONE is high |
| BUSY, DONE | out | status |
| TSN, PLATE | analog | test site (row 0, column 5) storage node and plate, for defect tests |

## Measurement

Raise MEAS, wait at least 40 clock cycles (2 us) for the detector's bias to wake, then raise
START. A START that comes earlier is ignored. The reference loop and the unit bias stay on
while MEAS is low, so the unit current needs no wake, and the bias draws 1.4 to 2.0 uA in
normal mode. Every measurement takes 76 cycles, 3.80 us at 20 MHz,
from START to DONE. CODE holds the result while DONE is high.

| Phase | Cycles | What happens |
|---|---|---|
| START synchronizer | up to 3 | the address is captured |
| DISCHARGE | 2 | all word lines on, all bit lines and the plate grounded |
| PRECHARGE | 5 | the selected cell and MN settle to the trip voltage of the auto-zeroed reference; the discharge current is steered into MN |
| RELEASE | 1 | auto-zero opens on the falling clock edge |
| COUNT | 64 | the plate steps to VPLATE, the current discharges MN until the detector trips |
| DONE | 1 | word lines off, plate back to VPLATE |

The code is the first clock after the trip, less a fixed latency of 3 cycles, or 63 when no
trip comes. Codes 61 and 62 are never produced. An open cell reads 0 and a cell shorted to
the plate reads 63. While MEAS is high the sense amplifier's enables are held off, so PRE,
SAE and WE can stay at any level.

The transfer is

    code = Cs * VPLATE / (N * Iu * T)

with N enabled units of Iu = 0.9 nA and T = 50 ns. The bias makes Iu follow VPLATE/R, so
the gain depends on the poly resistor spread only. Two reference cells (15 and 45 fF)
calibrate gain and offset.

## Results

The figures below come from the schematic (no block is drawn yet), in the CI run of
`signoff run signoff/tetcap.toml` on this machine. The whole circuit runs with the
gate-level logic on transistors in the measure bench, and with the RTL in d_cosim behind kit
buffer cells in every other bench. The drawn core, the model and the logic flow are not built
yet, so their rows are open (see signoff/pending).

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| Code of a 30 fF cell (measure) | 21 to 29 at tt, 16 to 35 | 25 | 33 | 19 | 26 | 26 |
| True capacitance of the 30 fF cell, fF (wake bench) | | 30.0 | 35.2 | 25.4 | 30.0 | 30.0 |
| INL, 10 to 50 fF, endpoint fit, step | at most 1 | 0.040 | 0.029 | 0.081 | 0.090 | 0.026 |
| Calibrated error, share of the limit | at most 1 | 0.30 | 0.34 | 0.51 | 0.50 | 0.38 |
| Calibrated error, fF (stretch) | at most 1 | 0.60 | 0.68 | 1.11 | 1.00 | 0.77 |
| Code sigma from mismatch at 30 fF, 30 samples, step | at most 1 | 0.41 | | | | |
| Code of an open cell | at most 1 | 0 | 0 | 0 | 0 | 0 |
| Code of a 10 kOhm short | 63 | 63 | 63 | 63 | 63 | 63 |
| Checkerboard errors, bits | 0 | 0 | 0 | 0 | 0 | 0 |
| Measurement time, us | at most 4 | 3.77 | 3.77 | 3.77 | 3.77 | 3.77 |
| Supply current while measuring, uA | at most 50 at tt | 14.5 | 11.3 | 18.7 | 10.8 | 15.2 |
| Auto-zero phase margin, degrees | at least 60 | 78.8 | 78.9 | 78.9 | 80.0 | 77.6 |
| Bias settling after a 10 us supply ramp, us | at most 5 | 2.73 | **6.25** | 1.67 | 3.35 | 3.63 |
| Calibrated error of a 45 fF cell in a row with a short, share of the limit | at most 1 | 0.00 | 0.42 | 0.00 | 0.00 | 0.00 |
| Plate switch resistance, ohm | at most 100 | 14.8 | 48.0 | 9.9 | 19.1 | 10.3 |
| Code change when started at the minimum wake time | at most 1 | 0 | 0 | 0 | 0 | 0 |

The bias settles in 6.25 us at ss and misses its row, which is open. The supply current is
judged at tt only. The measure bench also prints the step of MN when the discharge current
is steered in (tt -15 mV, ss -34 mV, ff -0.1 mV, sf -9 mV, fs -23 mV), which the auto-zero
loop absorbs during PRECHARGE, and the highest MN voltage after the plate step (0.60 V at
ss).

## Use

You need the tools of this machine's image: ngspice 45, Yosys with read_slang, Icarus
Verilog 13, Python 3.11 with pytest, and `signoff`, the project's sign-off tool, installed
at /opt/signoff. The PDK must be at `$PDK_ROOT/sky130A`.

```
make measure     # one 30 fF measurement at tt, prints the code
make test        # the Python tests, then signoff run signoff/tetcap.toml
```

`make sim BENCH=wake CORNER=ss` runs one bench at one corner. `.ci/run` installs pytest,
builds everything from source, runs `make test` and prints signoff/pending.

## Sign-off

`signoff run signoff/tetcap.toml` holds every figure to the specification at five corners
(tt, ss, ff, sf, fs) and a 30-sample mismatch run at tt. Its last line is the verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list,
signoff/pending, which also lists every part of the specification not built yet. The CI
run above ends SIGNOFF OPEN.

The CI run took 30 minutes of wall time on this machine's 8 cores (`.ci/run`, 1826 s from
`make clean` to the verdict). Each bench run is one ngspice thread. Its time below is the wall
time of one run in that CI run, with all 8 cores busy.

| Bench | Runs | Time of one run |
|---|---|---|
| measure (gate-level logic) | 5 corners | 9.6 to 14.2 min (10.5 min at tt) |
| code30 | 30 mismatch samples at tt | 1.9 to 2.5 min |
| linearity | 5 corners | 7.9 to 8.7 min |
| defects | 5 corners | 4.8 to 5.0 min |
| wake | 5 corners | 3.4 to 3.6 min |
| checkerboard | 5 corners | 5.1 to 6.2 min |
| startup | 5 corners | 6 to 8 s |
| azloop | 5 corners | 3 to 5 s |
| plateswitch | 5 corners | under 1 s |

One measure run at tt takes 10.5 minutes in CI (9.1 minutes of CPU time when run alone by `signoff sim` at tt), against a budget of 5 minutes, although the bench
starts with the logic awake in measurement mode (the wake bench covers the 150-cycle wake).
One microsecond of the whole circuit with the gate-level logic costs about 4.5 minutes of CPU
time, and KLU or Gear integration gave no gain. This is listed in signoff/pending.

## Files

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block: cell, array, wldrv, bias, core, switches, detector, sense, and the top tetcap |
| rtl/ | sequencer, counter, clock gate and the logic top, SystemVerilog |
| scripts/ | logic synthesis and the netlist converter |
| benches/ | ngspice testbenches, one a measurement, and their include files |
| tetcap/ | Python measurement scripts (INL and calibrated error) |
| tests/ | pytest tests, the logic testbench, test cases and planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
