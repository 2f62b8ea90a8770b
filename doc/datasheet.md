# tetcap datasheet

tetcap is an in-array capacitance meter for the 16x16 1T1C embedded memory of a SKY130
microcontroller. It reads the storage capacitance of one cell at a time as a 6-bit code,
so that you can build an analog bitmap of the array beside its pass/fail map. The cell's
charge is moved onto a measurement node (MN) by stepping the plate from ground to VPLATE,
and a clocked current made of N enabled units removes it again. The number of clocks that
the current needs to bring MN back to its starting voltage is the code. MN ends where it
started, so its own capacitance, the bit line and the detector's offset drop out of the
reading. With 24 units a 30 fF cell reads about 26 at the typical corner.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VPLATE | supply | VDD/2, the plate voltage in normal operation and the size of the measurement step |
| CLK, RST_N | in | 20 MHz clock, asynchronous reset, active low |
| PD | in | power-down, asynchronous, active high |
| MEAS | in | measurement mode, low for normal memory operation |
| START | in | starts one measurement on its rising edge |
| AUTO | in | auto-range, low by default, taken at START |
| ROW[3:0], COL[3:0] | in | cell address, stable from START until BUSY rises |
| WL_REQ | in | word-line request in normal operation |
| EN[31:0] | in | enabled current units, static during a measurement |
| PRE, SAE, WE, DIN | in | precharge, sense enable, write enable and write data of column 0 |
| DOUT | out | read data of column 0, latched until the next sense |
| CODE[5:0] | out | measurement result, valid while DONE is high |
| RANGE, SHORT | out | auto-range result, valid while DONE is high (AUTO high only) |
| BUSY, DONE | out | status |
| TSN, PLATE | analog | storage node and plate of the test site (row 0, column 5) |

## Measurement

Raise MEAS and wait at least 120 clock cycles (6 us) for the bias to wake from off before
you raise START. A START that comes earlier is ignored, and so is one while PD is high or
within 120 cycles after PD falls. A measurement ends one cycle after
the trip is judged, so it takes 17 + code cycles from START to DONE, 0.85 us plus 50 ns a
code at 20 MHz, for codes up to 59. A count with no trip, from a short or a cell above the
range, takes 76 cycles (3.80 us), and so does code 60. BUSY is high from DISCHARGE to the
end of DONE. DONE rises with the result and stays high, with CODE held, until the next
START is accepted or MEAS falls. You can raise the next START at the first clock after
DONE. Measurement mode destroys the data of the array, so you must rewrite it afterwards.
While MEAS is high the sense amplifier's enables are held off, and PRE, SAE and WE can stay
at any level.

| Cell | Code at tt, 24 units | Cycles | Time, us |
|---|---|---|---|
| open | 0 | 17 | 0.85 |
| 30 fF | 26 | 43 | 2.15 |
| 50 fF | 43 | 60 | 3.00 |
| short or above the range | 63 | 76 | 3.80 |

```
cycle    0       3      5             10    11                       16+code 17+code
phase    | sync  | DIS  | PRECHARGE   | REL | COUNT, code + 5 cycles  | DONE |
START  _/^^^\_____________________________________________________________________
BUSY   __________/^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^\___
word       off   | all  | selected row only                           | off
plate      VPLATE| ground                   | VPLATE
AZ         closed                       \ opens on the falling edge
current    dump         | into MN
DONE   ______________________________________________________________________/^^^
```

| Phase | Cycles | What happens |
|---|---|---|
| START synchronizer | up to 3 | the address is captured |
| DISCHARGE | 2 | all word lines on, all bit lines and the plate grounded |
| PRECHARGE | 5 | the selected cell and MN settle to the trip voltage of the auto-zeroed reference, and the discharge current is steered into MN |
| RELEASE | 1 | auto-zero opens on the falling clock edge |
| COUNT | code + 5, at most 64 | the plate steps to VPLATE, and the current discharges MN until the detector trips. The count ends in the cycle in which the trip is judged |
| DONE | 1 | word lines off, plate back to VPLATE |

The code is the first clock after the trip less a fixed latency of 3 cycles. When no trip
comes within the 64 cycles of COUNT the code is 63. Codes 61 and 62 are never produced.

A reading depends on the time since the last DONE. The steering pair's edge at DONE
disturbs the unit bias for a few microseconds, so at tt a cell started at the first clock
after DONE reads up to 0.46 step lower than one started 2 us or more after it, or after
MEAS rises. The benches measure every cell but the first at the first clock after DONE.
The INL also depends on the order in which the cells are read, because each reading depends
on the one before it. The INL figures are for the 10 fF cell read first from rest and the
others in ascending order at the first clock after DONE. Measure the reference cells in the
same rhythm as the cells that you calibrate with them.

## Transfer

The code follows

    code = Cs * VPLATE / (N * Iu * T)

with N enabled units of Iu = 0.9 nA each and T = 50 ns. The bias makes Iu follow VPLATE/R,
so the gain moves only with the spread of the poly resistor. With 24 units one step is
about 1.2 fF. You can trade range against resolution with EN[31:0]. The full scale below
is the capacitance at which the endpoint line of the model's sweep reaches code 61, above
the highest code that a trip can give.

| Units enabled | Step at tt, fF | Full scale, fF: tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| 12 | 0.59 | 35.4 | 32.1 | 39.1 | 35.3 | 34.6 |
| 24 | 1.18 | 71.4 | 65.0 | 78.1 | 70.4 | 69.8 |
| 32 | 1.58 | 95.4 | 87.0 | 104.2 | 94.0 | 93.3 |

The step is the model's endpoint slope at tt. The full scale is given in true capacitance
at each corner (full_scale_12_ff, full_scale_24_ff and full_scale_32_ff of the model
bench, from the runs named under Results). Note that a cell drawn as 30 fF is 35.1 fF at
ss and 25.4 fF at ff, because the MIM capacitance moves with the corner.

With AUTO low, a code of 63 means either a cell shorted to the plate or a cell above the
range. The two look the same, so a bitmap made with AUTO low marks code 63 as "no trip".
An open cell reads 0 or 1.

## Auto-range

With AUTO high at START, a count that has no trip in its 64 cycles goes on for 64 more
with the same current and no new precharge, so the bias sees no change. The reading is
then 64·RANGE + CODE, counted through both halves with the same latency, and it follows
the transfer above into the second range. SHORT is set only when no trip comes in 128
cycles, and the reading is then 127. With AUTO low nothing changes, and RANGE and SHORT
stay low.

| AUTO | Readings | Longest measurement | Full scale with 24 units |
|---|---|---|---|
| low | 0 to 60, 63 with no trip | 76 cycles (3.80 us) | about 72 fF at tt |
| high | 0 to 124, 127 with SHORT set | 140 cycles (7.00 us) | about 144 fF at tt, 110 fF at ss (MN's headroom) |

The specification's 4 us measurement time holds with AUTO low only. The range with AUTO
high is limited by MN's headroom, about 110 fF at ss (a swing of 0.15 V on MN's 626 fF at
VPLATE 0.81 V). That figure is an estimate from the extracted MN capacitance, and no bench
measures a cell above 80 fF. Calibrate with the 15 and 45 fF cells as below, with the same
AUTO setting.

## Modes

| PD | MEAS | Mode | Logic's clock | Bias and detector | Sense reference |
|---|---|---|---|---|---|
| high | any | standby | stopped at its first gate | off | off |
| low | low | normal | the MEAS synchronizer only | off | on from PRE's rise to SAE's fall |
| low | high | measurement | running | on after a wake of 120 cycles | off |

PD acts without the clock. It holds the sequencer in reset, so a PD that rises during a
measurement aborts it as a falling MEAS does, and it clears CODE, RANGE and SHORT. START is
ignored while PD is high and for 120 cycles (6 us) after PD falls or MEAS rises, while the
bias wakes from off. In normal mode the reference divider of the sense amplifier draws
current only during a read, and VREF is back within 1 mV of VPLATE/2 before the word line
opens.

## Calibration

The gain and offset move with process, supply and temperature. Two reference cells of
known capacitance (15 and 45 fF) calibrate them. Measure both with the
same EN[31:0] as the cells under test, then convert each code as follows:

    gain    = (code45 - code15) / (C45 - C15)
    reading = C15 + (code - code15) / gain

The specification's error limit after this calibration is the larger of 2 fF and 5% of
the reading, from 15 to 50 fF.

## Results

Every figure below says what was simulated. "Transistors, extracted core, switches,
detector, sense, bias and wldrv" means that ngspice ran the bench on transistors with those
six drawn blocks from their netlists extracted by Magic (capacitance only) and the array
and cells from their schematics, the array with estimated wire loads. Every bench of the
whole circuit runs this way, and a block bench names the drawn blocks that it contains
(plateswitch holds the switches, startup the core and the bias, and azloop, biasloop and
noise the core, detector and bias). "Model" means the real-number
SystemVerilog model, with parameters taken from block simulations at the same corner. The margin is the distance to the limit in the
row's unit, positive when the row is met. `make datasheet RUN=build/signoff/tetcap` prints
this table and redraws the plots from a run folder.

<!-- datasheet table: printed by scripts/datasheet.py from the CI run of 3d26bb3 -->

| Row | Corner | Value | Unit | Limit | Margin | Source |
|---|---|---|---|---|---|---|
| main_typical | tt | 26 | code | 21 to 29 | 3 | transistors, extracted core, switches, detector and sense |
| main_corners | tt | 26 | code | 16 to 35 | 9 | transistors, extracted core, switches, detector and sense |
| main_corners | ss | 34 | code | 16 to 35 | 1 | transistors, extracted core, switches, detector and sense |
| main_corners | ff | 21 | code | 16 to 35 | 5 | transistors, extracted core, switches, detector and sense |
| main_corners | sf | 27 | code | 16 to 35 | 8 | transistors, extracted core, switches, detector and sense |
| main_corners | fs | 27 | code | 16 to 35 | 8 | transistors, extracted core, switches, detector and sense |
| inl | tt | 0.0772 | step | at most 1 | 0.9228 | transistors, extracted core, switches, detector and sense |
| inl | ss | 0.1279 | step | at most 1 | 0.8721 | transistors, extracted core, switches, detector and sense |
| inl | ff | 0.0964 | step | at most 1 | 0.9036 | transistors, extracted core, switches, detector and sense |
| inl | sf | 0.0966 | step | at most 1 | 0.9034 | transistors, extracted core, switches, detector and sense |
| inl | fs | 0.1774 | step | at most 1 | 0.8226 | transistors, extracted core, switches, detector and sense |
| calibrated_error | tt | 0.3846 | of limit | at most 1 | 0.6154 | transistors, extracted core, switches, detector and sense |
| calibrated_error | ss | 0.3046 | of limit | at most 1 | 0.6954 | transistors, extracted core, switches, detector and sense |
| calibrated_error | ff | 0.2386 | of limit | at most 1 | 0.7614 | transistors, extracted core, switches, detector and sense |
| calibrated_error | sf | 0.3 | of limit | at most 1 | 0.7 | transistors, extracted core, switches, detector and sense |
| calibrated_error | fs | 0.3846 | of limit | at most 1 | 0.6154 | transistors, extracted core, switches, detector and sense |
| calibrated_error_1ff | tt | 0.7692 | fF | at most 1 (stretch) | 0.2308 | transistors, extracted core, switches, detector and sense |
| calibrated_error_1ff | ss | 0.6091 | fF | at most 1 (stretch) | 0.3909 | transistors, extracted core, switches, detector and sense |
| calibrated_error_1ff | ff | 0.4773 | fF | at most 1 (stretch) | 0.5227 | transistors, extracted core, switches, detector and sense |
| calibrated_error_1ff | sf | 0.6 | fF | at most 1 (stretch) | 0.4 | transistors, extracted core, switches, detector and sense |
| calibrated_error_1ff | fs | 0.7692 | fF | at most 1 (stretch) | 0.2308 | transistors, extracted core, switches, detector and sense |
| code_sigma | tt, sigma of 30 samples | 0.4291 | step | at most 1 | 0.5709 | transistors, extracted core, switches, detector and sense |
| open_cell | tt | 0 | code | at most 1 | 1 | transistors, extracted core, switches, detector and sense |
| open_cell | ss | 0 | code | at most 1 | 1 | transistors, extracted core, switches, detector and sense |
| open_cell | ff | 0 | code | at most 1 | 1 | transistors, extracted core, switches, detector and sense |
| open_cell | sf | 0 | code | at most 1 | 1 | transistors, extracted core, switches, detector and sense |
| open_cell | fs | 0 | code | at most 1 | 1 | transistors, extracted core, switches, detector and sense |
| short_cell | tt | 63 | code | at least 63 | 0 | transistors, extracted core, switches, detector and sense |
| short_cell | ss | 63 | code | at least 63 | 0 | transistors, extracted core, switches, detector and sense |
| short_cell | ff | 63 | code | at least 63 | 0 | transistors, extracted core, switches, detector and sense |
| short_cell | sf | 63 | code | at least 63 | 0 | transistors, extracted core, switches, detector and sense |
| short_cell | fs | 63 | code | at least 63 | 0 | transistors, extracted core, switches, detector and sense |
| checkerboard | tt | 0 | bits | at most 0 | 0 | transistors, extracted core, switches, detector and sense |
| checkerboard | ss | 0 | bits | at most 0 | 0 | transistors, extracted core, switches, detector and sense |
| checkerboard | ff | 0 | bits | at most 0 | 0 | transistors, extracted core, switches, detector and sense |
| checkerboard | sf | 0 | bits | at most 0 | 0 | transistors, extracted core, switches, detector and sense |
| checkerboard | fs | 0 | bits | at most 0 | 0 | transistors, extracted core, switches, detector and sense |
| measure_time | tt | 2.115 | us | at most 4 | 1.885 | transistors, extracted core, switches, detector and sense |
| measure_time | ss | 2.515 | us | at most 4 | 1.485 | transistors, extracted core, switches, detector and sense |
| measure_time | ff | 1.865 | us | at most 4 | 2.135 | transistors, extracted core, switches, detector and sense |
| measure_time | sf | 2.165 | us | at most 4 | 1.835 | transistors, extracted core, switches, detector and sense |
| measure_time | fs | 2.165 | us | at most 4 | 1.835 | transistors, extracted core, switches, detector and sense |
| supply_current | tt | 16 | uA | at most 50 | 34 | transistors, extracted core, switches, detector and sense |
| autozero_stability | tt | 80.84 | deg | at least 60 | 20.84 | transistors, extracted core, switches and detector |
| autozero_stability | ss | 80.95 | deg | at least 60 | 20.95 | transistors, extracted core, switches and detector |
| autozero_stability | ff | 80.87 | deg | at least 60 | 20.87 | transistors, extracted core, switches and detector |
| autozero_stability | sf | 81.67 | deg | at least 60 | 21.67 | transistors, extracted core, switches and detector |
| autozero_stability | fs | 79.96 | deg | at least 60 | 19.96 | transistors, extracted core, switches and detector |
| bias_loop_stability | tt | 70.47 | deg | at least 60 | 10.47 | transistors, extracted core and detector |
| bias_loop_stability | ss | 73.47 | deg | at least 60 | 13.47 | transistors, extracted core and detector |
| bias_loop_stability | ff | 66.34 | deg | at least 60 | 6.341 | transistors, extracted core and detector |
| bias_loop_stability | sf | 71.67 | deg | at least 60 | 11.67 | transistors, extracted core and detector |
| bias_loop_stability | fs | 70.74 | deg | at least 60 | 10.74 | transistors, extracted core and detector |
| bias_startup | tt | 0.37 | us | at most 5 | 4.63 | transistors, extracted core |
| bias_startup | ss | 2.77 | us | at most 5 | 2.23 | transistors, extracted core |
| bias_startup | ff | 1.33 | us | at most 5 | 3.67 | transistors, extracted core |
| bias_startup | sf | 2.13 | us | at most 5 | 2.87 | transistors, extracted core |
| bias_startup | fs | 0.31 | us | at most 5 | 4.69 | transistors, extracted core |
| model_agreement | tt | 0.3836 | step | at most 1 | 0.6164 | model |
| model_agreement | ss | 0.417 | step | at most 1 | 0.583 | model |
| model_agreement | ff | 0.3917 | step | at most 1 | 0.6083 | model |
| model_agreement | sf | 0.4332 | step | at most 1 | 0.5668 | model |
| model_agreement | fs | 0.362 | step | at most 1 | 0.638 | model |
| logic_bench | tt | 0 | checks | at most 0 | 0 | RTL with the model |
| logic_reset | tt | 0 | outputs | at most 0 | 0 | RTL with the model |
| logic_routing | tt | 0 | violations | at most 0 | 0 | routed logic |
| logic_setup_slow | tt | 13.25 | ns | at least 0 | 13.25 | routed logic |
| logic_hold_slow | tt | 0.3866 | ns | at least 0 | 0.3866 | routed logic |
| logic_setup_fast | tt | 14.5 | ns | at least 0 | 14.5 | routed logic |
| logic_hold_fast | tt | 0.1305 | ns | at least 0 | 0.1305 | routed logic |
| model_inl | tt | 0.225 | step | at most 1 | 0.775 | model |
| model_inl | ss | 0.1996 | step | at most 1 | 0.8004 | model |
| model_inl | ff | 0.2175 | step | at most 1 | 0.7825 | model |
| model_inl | sf | 0.36 | step | at most 1 | 0.64 | model |
| model_inl | fs | 0.126 | step | at most 1 | 0.874 | model |
| model_calibrated_error | tt | 0.4444 | of limit | at most 1 | 0.5556 | model |
| model_calibrated_error | ss | 0.4722 | of limit | at most 1 | 0.5278 | model |
| model_calibrated_error | ff | 0.4348 | of limit | at most 1 | 0.5652 | model |
| model_calibrated_error | sf | 0.4348 | of limit | at most 1 | 0.5652 | model |
| model_calibrated_error | fs | 0.4615 | of limit | at most 1 | 0.5385 | model |
| shorted_row | tt | 0.5195 | of limit | at most 1 | 0.4805 | transistors, extracted core, switches, detector and sense |
| shorted_row | ss | 0 | of limit | at most 1 | 1 | transistors, extracted core, switches, detector and sense |
| shorted_row | ff | 0 | of limit | at most 1 | 1 | transistors, extracted core, switches, detector and sense |
| shorted_row | sf | 0.5195 | of limit | at most 1 | 0.4805 | transistors, extracted core, switches, detector and sense |
| shorted_row | fs | 0.5 | of limit | at most 1 | 0.5 | transistors, extracted core, switches, detector and sense |
| worst_time | tt | 3.799 | us | at most 4 | 0.2011 | transistors, extracted core, switches, detector and sense |
| worst_time | ss | 3.799 | us | at most 4 | 0.2011 | transistors, extracted core, switches, detector and sense |
| worst_time | ff | 3.799 | us | at most 4 | 0.2011 | transistors, extracted core, switches, detector and sense |
| worst_time | sf | 3.799 | us | at most 4 | 0.2011 | transistors, extracted core, switches, detector and sense |
| worst_time | fs | 3.799 | us | at most 4 | 0.2011 | transistors, extracted core, switches, detector and sense |
| plate_switch | tt | 16.02 | ohm | at most 100 | 83.98 | transistors, extracted switches |
| plate_switch | ss | 55.2 | ohm | at most 100 | 44.8 | transistors, extracted switches |
| plate_switch | ff | 11.72 | ohm | at most 100 | 88.28 | transistors, extracted switches |
| plate_switch | sf | 21.85 | ohm | at most 100 | 78.15 | transistors, extracted switches |
| plate_switch | fs | 10.98 | ohm | at most 100 | 89.02 | transistors, extracted switches |
| wake_code | tt | 0 | code | at most 1 | 1 | transistors, extracted core, switches, detector and sense |
| wake_code | ss | 1 | code | at most 1 | 0 | transistors, extracted core, switches, detector and sense |
| wake_code | ff | 1 | code | at most 1 | 0 | transistors, extracted core, switches, detector and sense |
| wake_code | sf | 0 | code | at most 1 | 1 | transistors, extracted core, switches, detector and sense |
| wake_code | fs | 1 | code | at most 1 | 0 | transistors, extracted core, switches, detector and sense |
| noise | tt | 0.1561 | step | at most 0.3 | 0.1439 | transistors, extracted core, switches, detector and sense |
| noise | ss | 0.1719 | step | at most 0.3 | 0.1281 | transistors, extracted core, switches, detector and sense |
| noise | ff | 0.1346 | step | at most 0.3 | 0.1654 | transistors, extracted core, switches, detector and sense |
| noise | sf | 0.1835 | step | at most 0.3 | 0.1165 | transistors, extracted core, switches, detector and sense |
| noise | fs | 0.1351 | step | at most 0.3 | 0.1649 | transistors, extracted core, switches, detector and sense |

<!-- end of datasheet table -->

The table above and every plot below come from the CI run of commit 3d26bb3 on this
machine (`taskset -c 0,1 bash .ci/run` in a fresh clone, `signoff run` on every
configuration), made with `make datasheet RUN=build/signoff/tetcap NAME="CI run of
3d26bb3"`. That run predates the modes, auto-range and the drawn bias and word-line driver.
With them the measure bench of the CI run of b80af54 fails at ss, where it gives no code,
and at sf, where the 30 fF cell reads 60. Every row of the table is the same as in the CI
run of 8f3f76d, the run before it. The supply current is the average from START to DONE
and is judged at tt only. The logic is simulated from the kit's cell netlists, which carry
no junction areas or wire loads, so its share of this figure is understated.

## Drawn blocks

Each drawn block has its own configuration with DRC, LVS and one row on the block alone,
simulated from its extracted netlist. The figures come from the same CI run of 3d26bb3.

| Block | Row | Limit | tt | ss | ff | sf | fs | Size, um |
|---|---|---|---|---|---|---|---|---|
| core | code of a 30 fF cell from 24 units held at the trip voltage | 16 to 35 | 25.0 | 32.1 | 19.5 | 25.2 | 25.9 | 55.0 x 49.7 |
| switches | charge of one plate step into MN held at the trip voltage, step | at most 0.25 | 0.015 | 0.017 | 0.014 | 0.016 | 0.016 | 84.4 x 28.1 |
| detector | charge left on MN when AZ opens, step | at most 0.25 | 0.130 | 0.159 | 0.087 | 0.125 | 0.139 | 18.3 x 25.8 |
| sense | smallest bit-line difference from VREF read right, either sign, mV | at most 25 | 4.3 | 6.4 | 6.5 | 4.1 | 5.3 | 73.4 x 46.8 |

The sense amplifier's figure is the larger of the smallest differences of each sign that
it reads right. A minimum pMOS on each input, with its source and drain on SAEB, hands back
the charge that the tail's turn-on draws through the input pair, so both signs are read
right from a few millivolts.

![Core, drawn](core_layout.png)

![Switches, drawn](switches_layout.png)

![Detector, drawn](detector_layout.png)

![Sense amplifier, drawn](sense_layout.png)

## Plots

Each plot names the run that made it at its foot, and whether its figures come from the
transistors with the extracted blocks or from the model.

![Code against true capacitance at five corners](transfer.png)

The transfer plot shows the nine linearity cells (10 to 50 fF drawn) of the linearity
bench as points, at their true capacitance at each corner, and the model's 0.5 fF sweep
with 24 units as steps.

![Endpoint INL and calibrated error](linearity.png)

The INL is the fractional code (code_frac) less the line through the 10 and 50 fF cells.
The calibrated error uses the integer codes, with the calibration above on the 15 and
45 fF cells. Its dashed limit is the larger of 2 fF and 5% of the reading, and the dotted
line is the 1 fF stretch goal. The lower panel gives the same error as a share of the
limit. Points are the transistors, lines are the model. The INL is for the 10 fF cell read
first from rest and the others in ascending order at the first clock after DONE, and it
depends on that order (Measurement).

![Mismatch histogram of a 30 fF cell](histogram.png)

The histogram holds code_frac of the 30 mismatch samples of the code30 bench at tt, before
calibration.

![Bias start-up after a 10 us supply ramp](startup.png)

The start-up plot shows the unit current and the unit gate voltage (vbn) of the bias while
the supply ramps over 10 us (dark band), and while the bias is powered down from 20 to
25 us (light band). The legend gives the time from the end of the ramp until the unit
current and the detector's bias current stay within 2% of their final values.

![Code noise estimate](noise.png)

The noise plot shows the estimated code sigma of one 30 fF reading and its terms at each
corner.

## Noise

ngspice's devices are silent in transient, so every code in the benches above is
noiseless. The code noise is an estimate from small-signal .noise analyses at the
operating points of the measurement, integrated over the count, and it is not a
simulation of the clocked circuit. Its largest terms are the units' current noise over the
count and the noise that auto-zero leaves on MN.
