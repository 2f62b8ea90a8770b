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
| MEAS | in | measurement mode; low powers the bias down and runs the memory normally |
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

Raise MEAS, wait at least 150 clock cycles (7.5 us) for the bias to wake, then raise START.
A START that comes earlier is ignored. Every measurement takes 76 cycles, 3.80 us at 20 MHz,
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

STATUS_TABLE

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
signoff/pending, which also lists every part of the specification not built yet.

RUNTIME_TABLE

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
