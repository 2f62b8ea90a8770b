Design review
=============

The plan of tetcap was reviewed before design work by reviewers who had no part in it. A
second reading of the plan followed with five more cases. The first cut was then reviewed
from its netlists, benches and CI run, and the plan for the drawn core was read once more.
The signed-off meter was reviewed from CI runs on 8 and 2 cores, ngspice's own accounting
of the longest decks and cases that the project does not contain. The drawn MN blocks were
reviewed next, with the plan for the early end of the count and the modes, and the README
and the datasheet last.
The tables keep each fault found, its fix and the test or run in this project that covers
it. Every bench named here runs in ``signoff run signoff/tetcap.toml`` at the five corners
unless the row says otherwise.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A 10 kOhm short holds MN near ground in PRECHARGE, so the drain trips in RELEASE and
       the first count edge takes the stale trip. The short reads 0 instead of 63.
     - Blocks short_cell
     - The trip register is cleared in RELEASE and its first L = 3 samples of COUNT are
       ignored.
     - defects bench, short case (row short_cell). The logic testbench runs a stale trip
       that falls before the first valid sample and expects 63.
   * - 2
     - Steering each unit onto MN after AZ has opened injects 0.5 fC a switch, 4 to 17
       steps of offset independent of N.
     - Blocks main_typical and open_cell
     - Units are enabled at their gates and stay static. One steering pair carries the sum,
       switched at the start of PRECHARGE while the auto-zero loop holds MN. AZ opens half a
       cycle before the plate step.
     - measure bench (row main_typical, figure steer_step_mv), defects bench (row
       open_cell).
   * - 3
     - The count starts L cycles late, so a 64-cycle COUNT reads a short as 61 or 62, and a
       longer one runs past 3.9 us.
     - Misses short_cell or measure_time
     - COUNT is a fixed 64 cycles, the code is the first valid trip cycle less L, or 63
       with no trip. Every measurement takes 76 cycles.
     - measure bench, time_us (row measure_time). defects bench (row short_cell).
   * - 4
     - The MIM capacitance is ca(w+dw)(l+dw) with dw moving with the corner, so a 3.9 um
       cell is 32.8 fF and reads 35.6 at ss.
     - Misses main_corners at ss
     - Cells and test capacitors are sized by the kit equation (30 fF is 3.72 um). The
       bias makes Iu follow VPLATE/R.
     - measure bench at every corner (row main_corners). Every bench prints the true
       capacitance of its cells from a kit MIM in the same run.
   * - 5
     - 67 registered controls cost 30 uA of clock power.
     - Margin on supply_current
     - Registered address and one-hot phase, the address, code and wake timer behind kit
       clock gates. Since the modes only the 2 flip-flops of the MEAS synchronizer run on the
       free-running clock, and the other 22 sit behind a gate enabled by MEAS.
     - measure bench, idd_ua at tt with the gate-level logic (row supply_current). The
       logic tests hold the count of free-running flip-flops to 25.
   * - 6
     - The whole circuit with gate-level logic runs too long for a 36 us linearity run in
       CI.
     - Margin on CI time
     - Only the measure bench runs the gate-level logic. Every other bench runs the RTL in
       d_cosim behind kit buffers.
     - CPU time of each bench and the CI wall time in the README.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The stepped plate is the MIM's bottom plate, in met3 over the bit lines. Its wire
       coupling to the selected bit line puts charge on MN as a cell does, so an open cell
       reads above 1.
     - Blocks open_cell on silicon
     - The array netlist splits each bit line's wire load into 5.5 fF to ground and 0.4 fF
       to the plate, with a grounded met2 shield between bit lines and plate budgeted to
       leave at most 0.5 fF a column.
     - defects bench, open case (row open_cell), with the plate part in the array. The
       array is not drawn yet, so the 0.4 fF is an estimate.
   * - 2
     - A shorted cell in the selected row draws DC current through the plate switch, which
       had no resistance budget. At 1 kOhm a good 45 fF cell in that row reads 3 fF low.
     - Blocks calibrated accuracy in a row with a short
     - The plate switch is 100 ohm or less at ss, 1.62 V and -40 C. At VDD/2 on that corner
       the pMOS hardly conducts and an ordinary nMOS loses its drive to body effect, so the
       nMOS sits in an isolated p-well with its body on the plate. The plateswitch bench
       gives 48 ohm at ss on the schematic.
     - plateswitch bench (row plate_switch). defects bench measures a good 45 fF cell in row
       0 with the short at (0,5), calibrated on 15 and 45 fF cells of rows 1 and 2 (row
       shorted_row).
   * - 3
     - The linearity and calibration rows can pass on schematics, because the reference
       device and the current array sit in two files that no extracted netlist replaces.
     - Rows inl and calibrated_error signed off without layout
     - The reference device, its cascode, the 32 units and the steering pair are one
       subcircuit, core, that the top instances.
     - The core is drawn (layout/core.tcl), and every bench of the whole circuit simulates
       its extracted netlist, so rows inl and calibrated_error are judged on it.
       signoff/core.toml checks its DRC, LVS and row core_transfer.
   * - 4
     - Nothing says how long the bias needs after power-down, so a START that comes with
       MEAS counts with a half-settled unit current.
     - Wrong codes with DONE asserted
     - pd is the inverse of the synchronized MEAS. The sequencer ignores START until 150
       clock cycles (7.5 us) after MEAS, which covers the slowest wake of the bias (6.4 us
       at ss).
     - wake bench: a 30 fF cell started exactly 150 cycles after MEAS, against the same cell
       with the bias settled (row wake_code). The logic testbench checks that a START one
       cycle earlier is ignored.
   * - 5
     - PRE, SAE and WE reach the sense amplifier during a measurement, so a user's PRE held
       high ties the bit line and MN to VREF.
     - Blocks main function in normal use
     - The sequencer forces the sense amplifier's enables off while MEAS is synchronized
       high or a measurement is busy.
     - measure bench runs with the PRE pin held high (rows main_typical and main_corners).
       The logic testbench holds PRE, SAE and WE high through measurements and expects the
       enables low.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 7
     - The amplifier that holds VPLATE across the reference resistor is a feedback loop that
       once oscillated, and no row showed its stability. A change of its compensation or
       load would pass unnoticed.
     - Missing stability row
     - Row bias_loop_stability, 60 degrees or more at every corner.
     - biasloop bench, loop broken inside the amplifier with double injection, at every
       corner (row bias_loop_stability).
   * - 8
     - No noise figure existed. ngspice's devices are silent in transient, so every code
       in sign-off is noiseless.
     - Missing figure
     - The code noise of a 30 fF reading is estimated from .noise: the units, the bias and
       its resistor over the count, the detector at the trip and the kT/C left on MN. The
       figure says that it is an estimate.
     - noise bench at every corner, held to 0.3 step as the project's own row noise.
   * - 9
     - The first cut's CI spent 258 CPU-minutes of bench runs, about 130 minutes on a
       2-core machine, past the 120-minute limit of a CI run.
     - Blocks CI on 2 cores
     - A fast bias wake and a 40-cycle wait, benches timed from the RTL's wait, START
       every 80 cycles, a 5 ns step cap in the RTL benches and the checkerboard, and a
       shorter measure run.
     - CPU time of every bench run and their sum from the CI run, in the README.
   * - 10
     - The bias settled in 6.25 us at ss after a supply ramp (row bias_startup, at most
       5 us) and woke in 6.4 us, because vbn moved with the unit devices' own time
       constant at a nanoampere.
     - Misses bias_startup
     - The reference loop, vbnc and vbn stay on while MEAS is low (1.4 to 2.0 uA), pd
       switches only the detector's bias, and a kick drives vbn after a supply ramp. The
       sequencer waits 40 cycles (2 us) after MEAS, against a detector-bias wake of at most
       0.74 us.
     - startup bench (row bias_startup, wake_us printed) and wake bench (row wake_code) at
       every corner.
   * - 11
     - Code 63 means no trip in 64 cycles, a short but also any cell above the range, and
       a bitmap shows both alike.
     - Misleads failure analysis
     - The bitmap builder marks 63 as "short or over range", and the datasheet says which
       range each unit count gives.
     - tests/test_bitmap.py, with a shorted and an over-range cell that both read 63 and
       get that label. The model bench prints the full scale for 12, 24 and 32 units.

Review of the plan for the drawn core
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - The named CPU levers left about 190 CPU-minutes once the model, its fault's reruns
       and the flow are added, above the budget of 150.
     - Blocks CI on 2 cores
     - A CPU share for each bench, summing to 140, with 180 as the ceiling.
     - CPU time of every bench run from the CI run, in the README, against the shares.
   * - 13
     - The wake target was set on the unit gate voltage. In weak inversion 2% of vbn is 25
       to 38% of the unit current, so a wait sized from it fails wake_code.
     - Sets the wake wrong
     - The target is the unit current within 2%.
     - startup bench, wake_us measured on the summed current of 33 unit stacks.
   * - 14
     - The planned logic fault, a trip register left set through RELEASE, is already masked
       by the latency window, so no output changes and the fault would not be caught.
     - Faults check fails
     - A fault that changes behaviour: ``found`` is not cleared when a new measurement is
       accepted, so a second measurement keeps the first code.
     - tests/faults/found_not_cleared.patch, caught by the logic bench (row logic_bench).
   * - 15
     - The planned model-moving fault was a patch to the core, which no longer reaches any
       simulation once the core is drawn, and model and transistors would move together.
     - Faults check fails
     - The fault goes into the switches, which stay schematic: one column switch has its
       body on MN. It is caught through the model's own full-range row. Once the switches
       were drawn (finding 18) that patch reached no simulation either, and the fault moved
       to the word-line driver, which stays schematic.
     - tests/faults/wldrv_inverted.patch, aimed at the model bench (row model_agreement).
       Not counted as caught yet, because the bench gives no figure when the transistors
       find no trip; listed in signoff/pending.
   * - 16
     - The crossings crossed only supply and temperature, while the specification also asks
       for fast and hot at low supply and passives against transistors, and the sense
       amplifier had no crossing.
     - Corners not closed
     - Corners of their own for the flipped passives in a configuration outside signoff/,
       and the checkerboard bench among the crossings.
     - ``make crossings``, results in doc/crossings.md.

Review of the signed-off meter
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - The documents put 198 s of a measure run in subcircuit expansion and parsing. With
       signoff's own ngspice settings ``rusage all`` shows about 15 s, and most of the
       rest of the time before the transient is the operating point, which falls back to
       dynamic gmin stepping (about 1,200 iterations). The earlier figure came from runs
       without those settings.
     - False figure, CPU budget missed
     - ``.option klu`` in every transient deck, each compared once at tt with and without
       it (design notes, Benches). Three attempts at an operating point without gmin
       stepping are recorded there. None is kept.
     - The CI run's table of CPU time by bench with its solver, in the README.
   * - 18
     - Only the core was drawn. The switches, the detector and the sense amplifier sit on
       MN or on the critical column, and their wiring was not in any simulation.
     - Accuracy judged on estimates
     - The three blocks are drawn by Magic scripts from the kit's generators, each with
       its own configuration of kind analog, and every bench of the whole circuit
       simulates all four drawn blocks extracted.
     - signoff/switches.toml (row plate_coupling), signoff/detector.toml (row
       az_pedestal), signoff/sense.toml (row sense_resolution), each with a layout
       fault, and every row of signoff/tetcap.toml.
   * - 19
     - The whole-circuit benches were not run at the crossings, and the linearity bench
       misses the stretch row at ff, 85 C and 1.62 V.
     - Stretch row missed at a crossing
     - ``make crossings`` runs the linearity bench at fast-hot-low-supply and
       slow-cold-high-supply.
     - doc/crossings.md.
   * - 20
     - The bias draws 1.4 to 2.0 uA while MEAS is low, in every sleep mode of the host.
     - Standby current
     - PD turns the whole bias off, the reference loop and the start-up included, and a low
       MEAS does too, because the idle budget cannot carry the bias. The wake from off takes
       up to 5.15 us (vbn within 0.3 mV at sf), so START waits 120 cycles.
     - measure bench, rows idle_current and standby_current; wake bench, rows wake_code and
       wake_pd_code at every corner; the logic bench raises PD in every phase and starts
       during the wake.
   * - 21
     - Code 63 still means short or over range.
     - Ambiguous fail class
     - AUTO continues a count with no trip for 64 more cycles with the same current, so the
       reading is 64·RANGE + CODE, and SHORT is set only with no trip in 128 cycles.
     - linearity bench (row auto_over_range, an 80 fF cell), defects bench (rows auto_short
       and auto_worst_time); the logic bench reads cells in both ranges, the trip at the 64th
       cycle and a short; the bitmap builder's tests.

Review of the drawn MN blocks and the plan for the modes
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 22
     - A 2-core CI run took 7169 s against the 7200 s that a CI run may take. Every RTL
       deck simulated the bias wake and a first START, every measurement counted 64
       cycles, 67 kit buf_2 cells drove the RTL's outputs, and the gate-level deck's
       operating point took 84 s of gmin stepping.
     - Blocks every landing
     - The count ends on the cycle that judges the first valid trip. The RTL decks other
       than the wake bench start awake, a tester in the deck starts each cell at the
       first clock after DONE, and each run stops 30 ns after its last DONE. buf_1 and
       inverters drive the controls, and CODE, BUSY and DONE are read from their bridges.
       The defects bench runs with a 10 ns step cap. The checkerboard's accesses take
       70 ns. Nodesets on the flip-flops' latches did not remove gmin stepping from the
       gate-level deck (design notes, Benches).
     - worst_time (START to DONE of the short, at every corner), the logic bench's check
       of each measurement's length, and the README's CPU table from the 2-core CI run.
   * - 23
     - With the word-line driver inverted no trip comes, the model bench stopped on a
       failed measure, and the fault was not counted.
     - Faults check short
     - A count that the counter ends with no trip reads code 63 and code_frac 61, the
       full count less the latency. The driver and the fault stay as they are.
     - wldrv_inverted counted by ``signoff run`` (code_error 34.4 at tt with the fault).
   * - 24
     - The sense amplifier read a bit line below VREF only from 37.1 mV (tt) and 46.5 mV
       (ff), because the tail's turn-on kicked the bit line more than VREF.
     - Read margin of 3.5 mV at ff
     - A minimum pMOS on each input, its source and drain on SAEB, hands the tail's charge
       back on both inputs. The row is tightened to 25 mV.
     - sense_resolution at most 25 mV at every corner (signoff/sense.toml), each sign
       printed, and the checkerboard at every corner.
   * - 25
     - The sense reference's divider and the warm bias draw about 13 uA in every mode of
       the host.
     - Standby current
     - A PD pin that turns the bias, the detector's current and the sense reference off and
       stops the logic's clock at a static gate, and the divider switched by the access.
       The word-line drivers' pull-ups are high-Vt, because their leakage was half of the
       standby current.
     - measure bench after DONE with the gate-level logic on transistors: idle_current at
       most 2 uA and standby_current at most 10 nA at tt, both printed at every corner.
   * - 26
     - MN's extracted capacitance is 626 fF against about 350 fF in the plan.
     - Low
     - The model's parameters and the rows in steps use the extracted figure.
     - model parameters (mn_capacitance_ff), az_pedestal and noise in steps.
   * - 27
     - A divider switched on only while PRE or SAE is high is off while the cell shares
       its charge, and VREF rises to VPLATE.
     - Checkerboard would fail
     - The divider is on from PRE's rise to SAE's fall. Its legs are 20 kOhm, and the bottom
       leg is shortened by its switch's resistance, so VREF is within 1 mV of VPLATE/2 when
       the word line opens.
     - checkerboard at every corner: errors, the read margin at SAE and row vref_settle.
   * - 28
     - Every d_cosim output is 0 in the operating point, so the first edge that turned disb
       on moved vbn by 7 mV. An awake start would have read the first cell low.
     - model_agreement at risk
     - pvp, az and disb leave the RTL inverted and a kit inverter drives each, so every
       control is at its idle level through the operating point. The old runs still
       carried the disturbance at START: the wake bench's first cell moved from 26.62 to
       26.97 at tt with this change alone. The awake start then reads like the full wake
       within 0.01 step at tt and ss, and is kept.
     - code30 and model against the wake bench's first cell at tt and ss (design notes,
       Benches).
   * - 29
     - Faults that patch the bias and the word-line driver would reach no simulation once
       those blocks are drawn.
     - Faults uncounted after drawing
     - Each such fault patches the netlist and the layout script alike and rebuilds that
       layout, so LVS matches and the slip reaches the extracted netlist.
     - bias_miller_zero_missing (row bias_loop_stability) and wldrv_inverted (row
       model_agreement), both counted by signoff's faults check.
   * - 30
     - The idle and standby budgets left out the logic's free-running flip-flops.
     - Rows met for the wrong reason
     - Both currents come from the gate-level logic on transistors in the measure bench,
       after DONE, with the clock running. Only the MEAS synchronizer is clocked in normal
       mode, and PD stops the clock at a static and2b.
     - rows idle_current and standby_current.
   * - 31
     - The CPU shares left nothing for the modes.
     - 2-core CI past its budget after the modes
     - Budgets of 100 CPU-minutes and 3,600 s before the modes, 120 and 4,500 s with them.
     - The README's CPU table and 2-core wall time.

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The supply current hid the logic's missing junction areas and wire loads, the tables
       predated the modes, and the INL named no reading order.
     - Misleads a user
     - Narrowed in the README and the datasheet.
     - None, text only.
