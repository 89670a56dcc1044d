Design notes
============

Each design failure met while building the modulator, with its cause and fix, and each attempt
at a limit that was missed. Figures name the run that made them and come from the schematic
unless said otherwise.

Bias reference
--------------

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The first cut drew 22.6 uA at typical, against a budget of 15 uA.
     - The core ran in moderate to strong inversion.
     - M1 and M2 were widened and the degeneration resistor R1 lengthened.
   * - Power-down leakage was 0.2 uA at fast_hot.
     - M2 leaked from pg through R1, and the output mirror leaked into the load.
     - Foot switches on en under the diode, R1 and the output, which brought it to 18 nA.
   * - The start-up path never turned off.
     - MS2 was too weak against the pull-up at ng = 0.27 V, so MS3 kept injecting.
     - MS2 became two M1 units and MS1 20 um long. The su node now rests at 6 mV.
   * - The reference moved 15% over 1.08 to 1.32 V at slow_cold.
     - The drain of M2 followed vdd (drain-induced barrier lowering).
     - A level-shift diode and cascodes on M2 and on the output mirror, which brought it to about 4%.
   * - Start-up had a slow tail.
     - 1.7 pF of cascode gates on nx.
     - Cascodes of 2u/1u units.

Sequencer
---------

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - Yosys reported undriven nets in ``check -assert``.
     - The Liberty cells were not loaded.
     - ``read_liberty -lib`` before the check.
   * - dfflibmap placed eleven inverters on pd.
     - One inverter for each reset pin.
     - ``opt_merge`` after mapping, which leaves one.
   * - The SPICE converter lost the Q_N pin.
     - A greedy regular expression ran across module boundaries.
     - Each module is parsed on its own.
   * - The testbench around the model counted an unknown output at every check, though every
       output, dout and chain stage read 0.
     - Icarus 13 returns 1 from ``$isunknown`` on a concatenation even when every bit is known
       (reproduced on a concatenation of three zero signals).
     - The testbench takes the reduction XOR of the concatenation and compares it with 1'bx.

Integrator
----------

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - Loaded gain was 54 dB at typical and 51 dB at fast_hot (ota_loop).
     - The second-stage NMOS had 16 kOhm of output resistance against the 31 kOhm summing
       load (23 kOhm with bcs resistors).
     - An NMOS cascode with its own diode bias, a 1 um input pair, 4 um loads and an 80 uA
       second stage.
   * - The second stage sat in triode.
     - The cascode bias diode was too wide and gave 0.36 V.
     - A 0.5/1 um diode.
   * - fast_hot, not slow_cold, was the worst bandwidth corner.
     - The weak-inversion gm of the input pair falls with temperature.
     - Miller capacitors of 1.15 pF and a nulling resistor of about 1.6 kOhm, trading phase
       margin against gain margin (11 dB or more).
   * - The common-mode loop had 37 degrees of margin.
     - The common-mode feedback drove every first-stage load, whose gates are large.
     - The load is split into two fixed units and one unit driven by the feedback.
   * - cm_loop read 6.4 degrees high.
     - The loop is broken at the vcm pin, and the pair's gate capacitance couples vcm into the
       sense node.
     - Half the pair width and 300 fF sense capacitors, which left the bench 2 to 3.5 degrees
       high against a break at the pair's gate.
   * - cm_loop still read 2.3 to 2.9 degrees high (75.66, 76.42 and 73.41 degrees at typical,
       slow_cold and fast_hot).
     - The common-mode loop closes inside the ota cell, from the sense node to the gate of the
       common-mode pair, and none of its nodes is a port, so the deck could only drive vcm.
     - cm_loop is a command that copies the ota from the netlist under test with every MOS gate
       on the sense node moved to a port of its own, and breaks the loop there by voltage and
       current injection: 73.28, 73.56 and 71.07 degrees (signoff sim cm_loop, schematic). A
       redrawn ota must keep the node name sense, or the bench stops with an error.
   * - ota_loop railed its outputs in every mismatch sample (outp 0.05 V and outn 0.78 V in
       sample 1 at slow_cold) and read 21 to 29 MHz.
     - With the integrator open at DC and about 69 dB of gain, the offset of a mismatch sample
       drives the outputs to the rails before the ac analysis.
     - A differential servo in ota_loop and cm_loop, an ideal low-pass of the output fed back in
       series with the OTA inputs, holds the outputs within 1.1 mV of each other. Its loop
       crosses unity below 1 mHz, and the nominal figures are unchanged (31.62 MHz and 74.46
       degrees at slow_cold, signoff sim ota_loop, schematic).
   * - The integrator latched in reset at slow_cold, outputs at 1.03 V.
     - In reset the inputs follow the outputs, and the tail starves once the input common mode
       passes about 0.5 V.
     - A guard referenced to vcm pulls the first stage up when the reference side of the
       common-mode pair carries 3/4 of its current. Wake-up recovers at all three corners.
   * - The guard leaked 25 nA in power-down.
     - Its long-channel mirror had no switch.
     - A series switch driven by en.
   * - The OTA benches drew their bias from an ideal 5 uA sink.
     - The bias cell gives 3.4 uA at slow_cold and 6.7 uA at fast_hot, which the OTA mirrors.
     - ota_loop, cm_loop and psrr carry the bias cell itself. The unity-gain bandwidth at
       slow_cold fell from 45.5 to 31.6 MHz (ota_loop, schematic), against 30 MHz.
   * - psrr took about 10 s per run.
     - Each operating point started from zero and went through gmin stepping.
     - A first run solves the operating point at the expected centre, and its node voltages
       seed the search in a second run.
   * - psrr gave no figure in 3 to 5 of 50 samples at slow_cold, and one of 4 with the DAC
       at all zeros.
     - A cold operating point fails in about 8 of 50 samples there (singular matrix at the rppd
       internal nodes), and ngspice silently falls back to a transient operating point. For the
       held integrator, which has no DC feedback, that end point is still ramping, so the
       search saw a false zero and bisected away from the true centre. Some passing samples
       carried such points too (slow_cold sample 22 read 81.71 dB at a false centre against
       82.64 dB at the true one).
     - Every deck turns the transient fallback off (optran with a zero step), the first point is
       solved at 27 C and carried to the corner by a dc temperature sweep, and the centre is
       found by a continuation in the input, each run seeded with the last solved point. 50 of
       50 samples give a figure at every corner, and a point that can't be solved fails loudly.
   * - The unity-gain bandwidth fell to 27.92 MHz at slow_cold over 50 mismatch samples (sample
       29, 9 of 50 under 30 MHz, 31.62 MHz nominal).
     - The bandwidth follows the OTA current, whose spread is set by the bias cell (see Mismatch),
       and the nominal margin was 5%.
     - The tail M0 went from six to eight units, and the fixed first-stage loads M3 and M4 from
       two to three units, so the common-mode unit carries the same current as before. The worst
       sample now reads 34.27 MHz.
   * - With the new OTA, slow_cold sample 38 of ota_loop found no operating point by gmin or
       source stepping, and ngspice went on from its transient fallback with 18.24 mV between the
       outputs.
     - The transient fallback ends with the servo unsettled. The figures of that sample were within
       0.01% of those at the true operating point, but the run was not a valid one.
     - ota_loop turns the transient fallback off (optran with a zero step), so a failed operating
       point stops the run, and sets nodesets at vcm on the outputs and at zero on the servo.
       A tighter vntol (1e-7) moved the failure to sample 13. With the nodesets every sample at
       typical, slow_cold and fast_hot solved.

Quantizer
---------

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The quantizer bench took over 12 minutes of CPU.
     - A transient step of 10 ps also capped the largest step.
     - A step of 1 ns.
   * - The operating point left the NOR latch metastable, 24 uA through both gates.
     - Both StrongARM outputs rest low, so the latch has no defined state before the first
       decision.
     - The first cycle is not counted, and current is averaged from 1 us.

Whole modulator
---------------

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The wake-up run at typical did not finish within its 25 minute time-out.
     - reltol of 1e-4 and a largest step of 2 ns gave about 42 ms of CPU for each time point
       over about 1000 transistors, most of them standard cells.
     - reltol of 1e-3 and a largest step of 10 ns.
   * - Both whole-modulator runs stopped with 'timestep too small' at the node inp (10.6 us
       into the wake-up run, 23.4 us into the typical run).
     - The input pins had no capacitance of their own, only the 50 ohm source and the
       resistor bodies.
     - 1 pF of pad and wiring at each input pin in the bench.
   * - The sequencer alone left VALID for OFF and started again (valid never rose at typical
       in a run of the clock path and sequencer, and rose 5.3 us after release in the wake-up
       run at fast_hot, against 5 us).
     - The sg13g2_nor2_1 that stops the clock drove the twelve clock pins of the sequencer
       alone, and its slow edge let data race through from one register to the next.
     - An sg13g2_buf_4 between the clock stop and the sequencer. valid now rises 3.90 us after
       release at typical, slow_cold and fast_hot in that run.
   * - The typical run at -0.25 FS stopped with 'timestep too small' at the node vcm after
       about 22 us, with reltol 1e-3 and itl4 = 100, and with rshunt and gmin as well.
     - The sequencer restarts above, which switched the bias and the integrator mid-run.
     - The clock buffer. The typical run then passed at reltol 1e-3 (0.098% FS), as did the
       wake-up run at typical (0.17% FS, valid 3.90 us).

Whole-modulator runs at slow_cold and fast_hot
----------------------------------------------

The whole-modulator transient stopped with 'timestep too small' on a rising clock edge at every
corner, at an edge that moved with any change of option, solver or node order. The cause is the
bench clock, a pulse source, and it is fixed by listing the clock's corners.

The evidence, from diagnostic copies of the wake-up deck at slow_cold (schematic, reltol 1e-3):

- The stop is deterministic for one deck. The plain deck stopped at 3.1 us ('trouble with node
  "vcm"'), a copy with rshunt = 1e12 at 2.4 us, a copy with KLU and rshunt = 1e12 at 2.7 us
  ("inn"), and the last with itl4 = 40 and itl4 = 100 at the same 2.7 us after the same 1840 time
  points. The iteration limit plays no part.
- In the last copy the first invalid floating-point operation was trapped in a debugger (the
  invalid-operation exception unmasked 40 s into the run). It lies in the PSP model's evaluation
  of xdut.xfir.xff6.xp16, the output pull-up of the seventh chain flip-flop, at a time point
  1.000 ns after the accepted point at 2.7 us. The Newton iterate then holds 530 nodes outside
  -0.5 to 1.6 V, the internal gate node of xdut.xfir.xff6.xp11 at 1e84 V and internal nodes of
  every block at up to 3e9 V. ngspice evaluates OSDI models at the last iterate, with no
  predictor, so each retry at a smaller step starts from that state and the step falls to
  1.25e-20 s. The node that the message names is only the first in ngspice's order.
- A step of 1 ns from a rising edge is 0.1 times the largest step of 10 ns, the limit that
  applies at a breakpoint when no later breakpoint is near. The clock's 0.2 ns rise was therefore
  taken in one step. A pulse source finds its place in the period as floor(t / T). The
  breakpoint at the start of the rise is set as the end of the fall plus the time to the next
  period, which lands one ulp short of n T (2.6999999999999996e-06 for 2.7 us), and floor of
  that gives the previous period. The source then sets no breakpoint at the end of the rise.
  Whether a given edge is hit depends on the rounding of the time points before it, so every
  change of option, solver, node order or clock delay moved the stop.
- The same deck with the clock as a piecewise-linear source that lists every corner (KLU,
  rshunt = 1e12) ran the whole 31.2 us at slow_cold in 17.7 minutes of CPU.

The fix is in the benches: scripts/clock.py writes benches/clock.sp, the 313 cycles of the bench
clock with every corner listed, and the whole-modulator and power-down decks include it. The
circuit is unchanged. The clock is also held high at five corners in the 2.4 ns after each rise,
which the run at +0.8 FS at slow_cold needed (Whole-modulator runs at the ends of the input
range, under Crossings).

The slow_cold runs were also five times slower than typical for the same number of time points
and iterations (2 us of the wake-up run: 180 s against 36 s, of which matrix factoring 130 s
against 3.5 s). At ss and -40 C the leakage of stacked standard-cell nodes, such as the node
between the two series devices of a NAND, falls below the pivot threshold of ngspice's default
solver. Its ordering then filled in 56725 entries against 8261 at typical. One sg13g2_dfrbp_1
alone at ss and -40 C needs gmin stepping for its operating point and produces NaN in its first
Newton iterations, which a 1 pS shunt at each node removes. The whole-modulator decks use the KLU
solver, which factors the same matrix in 0.45 s for the first 0.6 us against 41 s. Every bench
also keeps the 1 pS shunt at each node (rshunt = 1e12 in the sign-off configuration) for the
same reason. The shunts draw about 4 nA in all. In the extracted netlist that signoff simulates,
every one of the 172 rppd has its body on vss, and no net of the array is joined to the rest
only by capacitors (the tap_weights run of signoff sim at typical, netlists/tap_array.spice), so
the array itself gives the shunts no reason. The standard cells still do: the quantizer bench at
slow_cold (StrongARM, NOR latch, clock path and the first chain flip-flop, no KLU) took 98 s of
CPU without the shunts and 72 s with them, with the same figures (0 capture errors, decision
1.887 and 1.884 ns), and both runs needed gmin stepping for their operating point (signoff sim
quantizer --corner slow_cold, with the shunts removed from a copy of the configuration).

CPU time of the whole-modulator runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the schematic tap array the wake-up run took 21.5, 21.6 and 21.1 minutes of CPU at typical,
slow_cold and fast_hot (signoff sim, 1 TOhm shunts, the default solver). At typical it accepted
26336 time points, 84 a clock cycle: 24 within 2 ns of the rising edge, where the clock path,
the StrongARM and the NOR latch switch, 41 within 2 ns of the falling edge, where the eight
chain flip-flops, the 16 parking gates and the 32 tap and compensation drivers switch, and the
quiet half-cycles at the largest step of 10 ns. Device evaluation of about 1000 transistors,
two thirds of them in standard cells, takes four fifths of the CPU.

The extracted array adds 120 driver fingers in place of 32 devices, 172 rppd and 2649
capacitors. Over the first 4 us at typical the default solver filled its matrix with 22711
entries against 7470 for the schematic array and spent 73 s factoring it against 23 s, and the
whole run at typical had not finished when the bench's time-out of 30 minutes ended it. KLU
factored the same matrix in 14 s, which brings the extracted run back to the cost of the
schematic one, so the whole-modulator decks use KLU. trtol of 14 and 25 were also tried on the
extracted run at typical with the default solver. Both were ended unfinished after 24 minutes of
CPU, at which point the run with the default trtol had not finished either, so they were dropped. The bench's time-out is 45 minutes, to leave room on a loaded machine.

Earlier attempts, kept for the record:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Attempt
     - Result
   * - gear, reltol 1e-3, largest step 10 ns
     - 'timestep too small' on a rising clock edge, 3.1 us into the run at slow_cold (during
       FILL) and 11.6 us at fast_hot. Typical completes in 19 minutes of CPU.
   * - gear, reltol 1e-3 with itl4 = 100, and with rshunt = 1e12 and gmin = 1e-11 as well
       (typical bench, before the clock buffer)
     - 'timestep too small' at the same kind of edge, 21.6 and 22.3 us into the run.
   * - gear, reltol 1e-4, largest step 10 ns
     - slow_cold and fast_hot passed the points where the runs above stopped, but neither had
       finished after 41 minutes of CPU, past the time-out of the bench, and both were ended.
   * - rshunt = 1e12, and KLU with rshunt = 1e12, at slow_cold
     - stopped at 2.4 us and 2.7 us. rshunt = 1e9 stopped at 11.0 us, and a largest step of 2 ns
       at 19.2 us, 0.15 ns into a rising edge.
   * - all rppd and rhigh resistors replaced by ideal resistors (diagnostic copy only)
     - stopped at 6.1 us.
   * - clock listed by its corners, KLU, no shunts, schematic tap array
     - fast_hot stopped at 11.6006 us, 0.6 ns into a rising edge, after singular-matrix
       warnings at xdut.xtaps.tp0_7, xdut.xsum.xrsb and xdut.sa. The runs at typical and
       slow_cold were ended at that point.
   * - clock listed by its corners, default solver, 1 TOhm shunts, schematic tap array
     - completed at all three corners (table above).
   * - pulse clock, gear, reltol 1e-3, largest step 10 ns, on the OTA with the eight-unit
       tail (the clean run of signoff run --only faults, schematic)
     - The wake-up run completed at fast_hot for the first time: valid after 3.90 us, recovered
       error 0.240% FS, 0.493 mW (345.1 uA from vdd, 47.2 uA from vref). It stopped with
       'timestep too small' at node vcm at 2.3 us at slow_cold and at 23.3 us at typical, which
       completed before, and the typical bench stopped at 6.1 us at node
       xdut.xclocking.xgate.clkbb. The failure moved with the OTA, as it did with the options.

Drawn leaf schematics
---------------------

The OTA, the StrongARM and the bias reference are drawn in xschem with wires, and the regular
cells (int_cap, tap_array, comp_sum) are still typed out from cells/ by scripts/mksch.tcl. Before
the switch, each drawn netlist was compared with the netlist of the generated schematic of commit
83fa49c by ``scripts/compare_cells.sh OLD.spice NEW.spice CELL``. It runs netgen's LVS with the
kit's setup and also compares the port order and the instance lines as text, because the kit's
setup ignores the cparasitic wire loads.

.. image:: ota_schematic.png
   :alt: OTA schematic, made by make figures from the drawn schematic

.. list-table::
   :header-rows: 1
   :widths: 14 26 22 20 18

   * - Cell
     - netgen devices
     - netgen nets
     - netgen result
     - Instance lines
   * - ota
     - 45 and 45
     - 25 and 25
     - Circuits match uniquely.
     - 61 identical
   * - strongarm
     - 13 and 13
     - 11 and 11
     - Circuits match uniquely.
     - 19 identical
   * - bias
     - 19 and 19
     - 15 and 15
     - Circuits match uniquely.
     - 29 identical

The ports are in the same order in all three. The benches gave the same figures on both
netlists (``signoff sim signoff/gotfir.toml BENCH --corner typical``, schematic):

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Bench
     - Figure
     - Generated
     - Drawn
   * - ota_loop
     - phase margin
     - 72.169 degrees
     - 72.169 degrees
   * - ota_loop
     - unity-gain bandwidth
     - 39.075 MHz
     - 39.075 MHz
   * - ota_loop
     - loaded gain
     - 66.409 dB
     - 66.409 dB
   * - ota_loop
     - OTA current
     - 225.15 uA
     - 225.15 uA
   * - bias_start
     - start-up to within 5%
     - 0.08461 us
     - 0.08461 us
   * - bias_start
     - output current
     - 4.9967 uA
     - 4.9967 uA
   * - bias_start
     - supply current
     - 13.199 uA
     - 13.199 uA
   * - quantizer
     - decisions lost
     - 0
     - 0
   * - quantizer
     - decision time
     - 0.875 ns
     - 0.875 ns
   * - quantizer
     - comparator current
     - 0.82748 uA
     - 0.82748 uA

The planted fault tests/faults/ota_miller.patch, applied to a scratch copy of the drawn OTA,
gave a phase margin of -9.3 degrees and a unity-gain bandwidth of 156 MHz in ota_loop at
typical (schematic), against at least 60 degrees.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The drawn netlists named the internal nodes net1, net2 and so on, and cm_loop probes
       ``xdut.x1.sense``.
     - xschem names a net only from a label or a pin, never from the lab attribute of a wire.
     - Each internal net carries one lab_wire name on its own wire.
   * - The kit's rppd, rhigh and cap_cmim symbols print their value expression unevaluated, a
       line of about 100 characters across the drawing.
     - expr_eng is not defined in xschem 3.4.7, and its ev procedure fails on values such as
       27.6u.
     - text_size_3=0 on the resistors and text_size_5=0 on cap_cmim hide that one text. The
       netlist does not use it.
   * - compare_cells.sh passed a netlist with a doubled width.
     - netgen writes "Circuits match uniquely." and then "Property errors were found." on the
       next line.
     - The whole final result is read, and only "Circuits match uniquely." alone passes.
   * - The OTA figure was a thin strip.
     - ``--svg --plotfile`` prints on a 1000 by 700 page whatever the drawing's aspect.
     - ``make figures`` prints the svg at 4600 by 1100 with ``xschem print svg`` and reduces the
       png to 16 colours with pngquant (112 kB).

Mismatch
--------

Rows with samples run 50 fixed-seed mismatch samples at each of their corners on the kit's
mismatch libraries. The rppd mismatch is active in them: samples 1 and 2 of tap_weights at
typical read Rin as 24.914 and 24.938 kOhm.

The centre error is the input at the pins, after the 50 ohm source, at which the output of the
held integrator is zero, taken against the full-scale code (+vref with the DAC at all ones, -vref
at all zeros) in percent of full scale. Ideal devices centre exactly on the full-scale code, so
the figure carries the offset of the OTA and the gain errors of the taps and drivers. Its limit
of 0.76% FS is the 1% FS of the recovered row less the lines of the error budget that are
neither mismatch nor drift of those blocks: the 50 ohm source (0.17% FS), the OTA gain (0.05% FS)
and the time-constant spread (0.02% FS). At the full code a gain error counts twice what it
counts at +0.5 FS, so this row is the stricter one. The source is left out of the figure because
at the full code it moves the centre by 0.38% FS at typical, 0.31% FS at slow_cold and 0.49% FS
at fast_hot (mean of 50 samples). At +0.5 FS that is 0.19% and 0.25% FS at typical and fast_hot,
above the 0.17% FS that the budget carries for it.

Worst of 50 samples, from signoff sim of psrr, tap_weights, ota_loop and cm_loop with 50
samples at each corner (schematic). The all-zeros line is from make psrr-zeros. The psrr,
centre_error, OTA and common-mode lines were run again on the OTA with the eight-unit tail (see
the end of this section). The tap_weights lines are from the earlier run, since that deck holds
no OTA.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Row
     - typical
     - slow_cold
     - fast_hot
     - Limit
     - Result
   * - psrr, DAC at all ones
     - 70.8 dB (45)
     - 62.6 dB (45)
     - 75.4 dB (45)
     - 50 dB or more
     - met
   * - psrr, DAC at all zeros
     - not run
     - 61.5 dB (31)
     - not run
     - 50 dB or more
     - met
   * - centre_error, all ones
     - 0.257% FS (5)
     - 0.243% FS (5)
     - 0.259% FS (5)
     - 0.76% FS or less
     - met
   * - centre_error, all zeros
     - not run
     - 0.270% FS (29)
     - not run
     - 0.76% FS or less
     - met
   * - tap_weight_error
     - 0.175% (28)
     - 0.201% (28)
     - 0.199% (28)
     - 0.5% or less
     - met
   * - tap_sum_error
     - 0.138% (28)
     - 0.159% (28)
     - 0.155% (28)
     - 0.2% or less
     - met
   * - OTA unity-gain bandwidth
     - 43.57 MHz (29)
     - 34.27 MHz (29)
     - 52.83 MHz (29)
     - 30 MHz or more
     - met
   * - OTA phase margin
     - 67.87 deg (48)
     - 69.89 deg (48)
     - 64.40 deg (48)
     - 60 deg or more
     - met
   * - common-mode phase margin
     - 71.80 deg (40)
     - 71.72 deg (23)
     - 69.21 deg (7)
     - 60 deg or more
     - met

The sample of the worst figure is given in parentheses. Over the samples the servo of the loop
benches held the outputs within 1.1 mV of each other.

The CI run of commit c3b2522 ran the same sample sets on the extracted tap array (signoff run,
1 TOhm shunts). Worst of 50: psrr 71.6 dB (30), 64.0 dB (30) and 75.5 dB (32) at typical,
slow_cold and fast_hot; centre_error 0.245% FS (15), 0.244% FS (15) and 0.251% FS (15); tap
weight error 0.217% (38), 0.228% (38) and 0.224% (38); tap sum error 0.112% (14), 0.132% (14)
and 0.129% (14); OTA unity-gain bandwidth at slow_cold 31.91 MHz (29). The extracted array's
wiring capacitance takes about 2.4 MHz from the worst bandwidth sample, which leaves the
ota_bandwidth_mismatch row 1.91 MHz (6%) of margin.

The two tap rows are from Rin of two parallel strings (see below). With Rin as one string of
two segments of 2 by 96 um the tap sum missed: 0.214%, 0.241% and 0.228% at typical, slow_cold
and fast_hot (sample 27 each, schematic), while the weight error was 0.262%, 0.274% and 0.265%
(sample 44). The sum error of a side followed its Rin (correlation 0.99 over the 50 samples at
typical), whose spread was 0.081%, and the worst of 100 sides reached 2.5 to 3 sigma. Rin is now
two parallel strings of two segments of 2 by 192.6 um, four times the area, which halves its
spread. On a copy of the netlist changed that way before the array was redrawn, the worst of 50
samples was 0.141%, 0.166% and 0.162% (tap_weights deck, schematic). The realized Rin of
scripts/taps.py moved by 0.005 ohm with the new strings, which shortened the compensation
resistor Rc7 in comp_sum by 10 nm to 1003.025 um.

After the redraw the tap_weights runs of 50 samples at each corner gave (worst sample in
parentheses):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - tap_weight_error, extracted
     - 0.217% (38)
     - 0.228% (38)
     - 0.224% (38)
   * - tap_sum_error, extracted
     - 0.112% (14)
     - 0.132% (14)
     - 0.129% (14)
   * - Rin spread (one sigma), extracted
     - 0.037%
     - 0.037%
     - 0.037%
   * - tap_weight_error, schematic
     - 0.175% (28)
     - 0.201% (28)
     - 0.199% (28)
   * - tap_sum_error, schematic
     - 0.138% (28)
     - 0.159% (28)
     - 0.155% (28)
   * - Rin spread (one sigma), schematic
     - 0.043%
     - 0.043%
     - 0.043%

The extracted rows are from ``signoff sim signoff/gotfir.toml tap_weights --samples 50 -j 2
--corner CORNER`` and the schematic rows from the same command with ``--schematic``. The Rin
spread is the sigma of rin_kohm that these runs print, over its mean. The worst samples differ
(14 extracted, 28 schematic). The two netlists list their devices in a different order, which
is the likely reason. The worst sum error leaves 0.041% (20%) below the limit on the schematic
and 0.068% on the extracted array.

The kit's mismatch library draws the number of standard deviations of each rppd from
gauss(1, 1, 1), whose mean is 1, not 0. In a deck of 200 resistors of 2 by 20 um the mean moved
by +0.20% against the typical library, with a spread of 0.28%. The tap_weights samples at typical
on a copy of the library with a zero mean gave the same sum error (mean 0.10%, worst 0.23%), so
this shift does not set the row.

OTA bandwidth over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the six-unit tail the worst of 50 samples at slow_cold was 27.92 MHz (sample 29, 9 of 50
under 30 MHz) against 31.62 MHz nominal (signoff sim ota_loop, schematic). The bandwidth follows
the OTA supply current (correlation 0.996), which spread from 130 to 177 uA with a sigma of
9.09 uA (6%) against 150 uA nominal.

The spread was split by turning the mismatch off (mm_ok=0) on every device but one group, on
copies of the netlist in the ota_loop deck, over samples 1 to 30 at slow_cold. The bias cell
gives almost all of it, and within the cell the diode M1, whose threshold moves both the core
current and the output mirror M7 in the same direction.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Devices with mismatch
     - Current sigma
     - Bandwidth sigma
   * - every device
     - 5.15%
     - 1.50 MHz
   * - bias cell only
     - 5.10%
     - 1.49 MHz
   * - bias M1
     - 4.61%
     - 1.34 MHz
   * - bias M7 (output mirror)
     - 2.23%
     - 0.65 MHz
   * - bias M3 and M4 (pmos mirror)
     - 2.19%
     - 0.64 MHz
   * - bias M2
     - 1.06%
     - 0.31 MHz
   * - bias cascodes M5, M6 and M8
     - 0.26%
     - 0.08 MHz
   * - bias R1
     - 0.12%
     - 0.04 MHz
   * - bias foot switches
     - 0.05%
     - 0.02 MHz
   * - OTA only
     - 1.20%
     - 0.44 MHz
   * - OTA MB (mirror diode)
     - 1.20%
     - 0.36 MHz
   * - OTA tail M0
     - 0.05%
     - 0.13 MHz
   * - OTA input pair
     - 0.00%
     - 0.01 MHz

Halving the spread would take a bias core of about four times the gate area (M1, M2, M7 and MS2
on a 16/2 um unit, M3 and M4 at 8/4 um) and a larger MB with every OTA mirror unit, which slows
the bias start-up and loads the OTA outputs. That is not enough on its own either. Scaling each
group above by the square root of its area gives a current sigma of about 3.1%, and the worst of
50 samples would then sit near 29.4 MHz. That is an estimate and was not simulated. The nominal bandwidth was raised
instead. Each attempt below is on a copy of the netlist in the ota_loop deck at the three corners
(schematic). The gain margin comes from the same deck with a measure of the loop gain where its
phase crosses -180 degrees.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - OTA
     - Bandwidth, slow_cold
     - Phase margin, fast_hot
     - Gain at fast_hot
     - Gain margin, fast_hot
   * - six-unit tail, two-unit loads (before)
     - 31.62 MHz
     - 68.74 deg
     - 62.5 dB
     - 13.0 dB
   * - seven-unit tail
     - 35.51 MHz
     - 67.46 deg
     - 60.0 dB
     - 12.7 dB
   * - Miller capacitors of 24.8 by 27.6 um (90% of the area)
     - 34.74 MHz
     - 65.34 deg
     - 62.5 dB
     - 12.6 dB
   * - Miller capacitors of 24.8 by 24.8 um (81% of the area)
     - 38.11 MHz
     - 61.74 deg
     - 62.5 dB
     - 12.1 dB
   * - eight-unit tail, two-unit loads
     - 39.23 MHz
     - 78.02 deg (29.28 MHz)
     - 34.8 dB
     - 18.7 dB
   * - eight-unit tail, three-unit loads (taken)
     - 38.80 MHz
     - 65.08 deg
     - 61.8 dB
     - 12.2 dB
   * - the same, RZP and RZN 15 um long
     - 40.49 MHz
     - 70.36 deg
     - 61.8 dB
     - 10.7 dB
   * - the same, RZP and RZN 18 um long
     - 43.17 MHz
     - 74.94 deg
     - 61.8 dB
     - 9.2 dB

The seven-unit tail left one and a half units in each common-mode load, and the loaded gain at
fast_hot fell to the 60 dB of the error budget. With eight units and two-unit loads the
common-mode units carry two units each, and at fast_hot the loaded gain fell to 34.8 dB and the
bandwidth to 29.28 MHz (28.88 MHz with a 192 um input pair). Smaller Miller capacitors cost more
phase margin than the larger tail for the same bandwidth. Three-unit fixed loads keep one unit in each common-mode load, as
before. A longer nulling resistor buys bandwidth and phase margin for gain margin, which was kept
at 11 dB or more, so RZP and RZN stay at 12 um.

The eight-unit tail with three-unit loads is drawn (M0, M3 and M4 in the OTA schematic). With it
the worst of 50 samples at slow_cold is 34.27 MHz (sample 29), 4.27 MHz (14%) above the limit,
and the current spreads from 135.9 to 184.6 uA with a sigma of 9.48 uA (signoff sim ota_loop
--samples 50, schematic). In a scratch transient at each corner, from power-down release with
the integrator held in reset for 2.5 us, both outputs settled at 0.410, 0.422 and 0.399 V at
typical, slow_cold and fast_hot (0.406, 0.414 and 0.399 V before), so the guard still holds the
reset state.
The source-gate voltage of the input pair at slow_cold rose from 0.427 to 0.436 V against a
threshold of 0.428 V (an operating point on the ota_loop deck, nominal devices), so the pair sits
at the weak edge of moderate inversion.

Nominal figures of the blocks around the OTA after the change, from signoff sim ota_loop, cm_loop
and bias_start at the three corners (schematic). The OTA current is the supply of the ota cell,
CMFB, guard and the OTA's own bias branches included.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - ota_loop unity-gain bandwidth
     - 47.74 MHz
     - 38.80 MHz
     - 56.81 MHz
   * - ota_loop phase margin
     - 68.93 deg
     - 71.48 deg
     - 65.08 deg
   * - ota_loop loaded gain at 1 kHz
     - 65.7 dB
     - 68.5 dB
     - 61.8 dB
   * - OTA current
     - 235.2 uA
     - 156.7 uA
     - 319.5 uA
   * - cm_loop phase margin
     - 72.39 deg
     - 72.43 deg
     - 69.93 deg
   * - cm_loop unity-gain bandwidth
     - 5.26 MHz
     - 4.18 MHz
     - 6.25 MHz
   * - bias_start
     - 0.085 us
     - 0.109 us
     - 0.110 us

The OTA draws 235.2 uA at typical, 10.0 uA more than with the six-unit tail. That is within the
plan's budget of 250 uA for the OTA and CMFB and above its 180 uA line, which the six-unit OTA
(225.2 uA) already passed. The psrr and centre_error lines of the table above are from the same
OTA.

Crossings
---------

make crossings runs the shortest bench of each block once at the crossings of the ranges that
the three corners leave out, from signoff/crossings/crossings.toml, which CI does not run. The
crossings are fast_hot_low (ff, 1.08 V, 85 C, bcs passives), slow_cold_bcs (ss, 1.08 V, -40 C,
bcs passives) and fast_hot_wcs (ff, 1.32 V, 85 C, wcs passives). powerdown runs at 85 C at each,
so at slow_cold_bcs it is ss at 1.08 V and 85 C, and psrr takes 5 mismatch samples. Like the
sign-off configuration, the crossings configuration simulates the extracted tap array and puts
1 TOhm at every node; the other cells are simulated from their schematics. The figures below
are from make crossings (JOBS=2, 465 s for the spec step), which ended in SIGNOFF PASS, and the
two worst-of-50 lines from signoff sim of the crossings configuration, ota_loop --samples 50 at
each crossing (the sample in parentheses). All are on the OTA with the eight-unit tail.

.. list-table::
   :header-rows: 1
   :widths: 14 26 14 12 12 12 10

   * - Bench
     - Figure
     - Limit
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
     - Result
   * - ota_loop
     - unity-gain bandwidth
     - 30 MHz or more
     - 52.14 MHz
     - 50.45 MHz
     - 40.46 MHz
     - met
   * - ota_loop
     - unity-gain bandwidth, worst of 50
     - 30 MHz or more
     - 47.53 MHz (29)
     - 43.61 MHz (29)
     - 36.55 MHz (29)
     - met
   * - ota_loop
     - phase margin
     - 60 deg or more
     - 64.65 deg
     - 64.22 deg
     - 71.88 deg
     - met
   * - ota_loop
     - phase margin, worst of 50
     - 60 deg or more
     - 64.17 deg (29)
     - 63.42 deg (29)
     - 70.93 deg (29)
     - met
   * - cm_loop
     - phase margin
     - 60 deg or more
     - 67.89 deg
     - 67.37 deg
     - 74.69 deg
     - met
   * - psrr
     - supply rejection, worst of 5
     - 50 dB or more
     - 72.1 dB
     - 67.0 dB
     - 79.8 dB
     - met
   * - psrr
     - centre error, worst of 5
     - 0.76% FS or less
     - 0.139% FS
     - 0.159% FS
     - 0.127% FS
     - met
   * - bias_start
     - start-up
     - 1.5 us or less
     - 0.164 us
     - 0.112 us
     - 0.113 us
     - met
   * - quantizer
     - capture errors
     - 0
     - 0
     - 0
     - 0
     - met
   * - tap_weights
     - worst weight error
     - 0.5% or less
     - 0.040%
     - 0.052%
     - 0.027%
     - met
   * - tap_weights
     - sum error
     - 0.2% or less
     - 0.042%
     - 0.053%
     - 0.029%
     - met
   * - powerdown
     - current at 85 C
     - 2 uA or less
     - 0.676 uA
     - 0.072 uA
     - 0.870 uA
     - met

An earlier make crossings on the schematic tap array, without the shunts, gave within 1.9 MHz
and 0.5 degrees of these nominal figures (53.99, 52.26 and 41.79 MHz), and its ota_loop runs of
50 samples gave 50.38, 46.83 and 38.74 MHz at worst. The extracted array costs the loop about
2 MHz of bandwidth at every corner.

Against 30 MHz and 60 degrees, the least margins of the OTA loop, crossings and mismatch
included, are 1.91 MHz (6%) of bandwidth at slow_cold over 50 samples (31.91 MHz, sample 29, in
the CI run of commit c3b2522 on the extracted array; 34.27 MHz on the schematic array) and 3.42
degrees of phase margin at slow_cold_bcs over 50 samples. On nominal devices the least bandwidth
is 37.42 MHz at slow_cold (same CI run). At the corners of the specification the least phase
margin is 4.40 degrees, at fast_hot over 50 samples (schematic array).

Whole-modulator runs at the ends of the input range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan review found that the integrator could clip above 0.7 FS at slow_cold. The wake-up
bench was therefore run at +0.8 FS at slow_cold and at -0.8 FS at fast_hot (make swing), and
the typical bench at four levels at typical (make levels), all on the extracted tap array with
the other cells from their schematics. Each line is one signoff sim run.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12 10

   * - Corner and input
     - valid after (us)
     - recovered error (% FS)
     - density of ones
     - power (mW)
     - integrator peak (V)
     - wall minutes
   * - typical, -0.75 FS (typical bench)
     - 3.8955
     - 0.272
     - 0.125
     - 0.331
     - 0.082
     - 15.5
   * - typical, -0.25 FS (typical bench)
     - 3.8955
     - 0.093
     - 0.375
     - 0.344
     - 0.036
     - 16.6
   * - typical, +0.25 FS (typical bench)
     - 3.8955
     - 0.085
     - 0.621
     - 0.344
     - 0.036
     - 17.0
   * - typical, +0.75 FS (typical bench)
     - 3.8955
     - 0.263
     - 0.875
     - 0.331
     - 0.082
     - 15.7
   * - slow_cold, +0.8 FS (wake-up bench)
     - 3.8958
     - 0.189
     - 0.902
     - 0.205
     - 0.085
     - 14.9
   * - fast_hot, -0.8 FS (wake-up bench)
     - 3.8954
     - 0.390
     - 0.102
     - 0.485
     - 0.095
     - 15.6

The runs are from make -j4 levels and make -j2 swing, six at once on the 8 cores, with the
bench clock of scripts/clock.py as it is now; the wall time of each single-threaded run bounds
its CPU time. The integrator peak is half the largest differential output after valid. Every
figure meets its row: wake 5 us, recovered 1% FS and power 1.6 mW. The errors follow the input
at each corner, about 0.35, 0.23 and 0.49% FS per unit of full scale at typical, slow_cold and
fast_hot, close to the shift that the 50 ohm source makes at the full code (0.38, 0.31 and
0.49% FS, see Mismatch).

At +0.8 FS at slow_cold the wake-up deck of the sign-off configuration (KLU, 1 TOhm shunts, the
clock listed by its corners) stopped with 'timestep too small' at node inp at 11.8014 us, 1.45 ns
after a rising clock edge, where the step had grown to 0.2 ns inside the quantizer's decision
(which settles 1.89 ns after the edge at slow_cold in the quantizer bench). The attempts:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Attempt (wake-up bench, slow_cold, +0.8 FS)
     - Result
   * - KLU, the sign-off deck
     - stopped at 11.8014 us (node inp); its log showed a singular-matrix warning at
       xdut.xtaps.dp7 before the stop.
   * - KLU with itl4 = 50
     - stopped at the same 11.8014 us (node inp) after 3 minutes of CPU: the iteration limit
       plays no part.
   * - default solver with itl4 = 50
     - completed in 22.2 minutes: valid after 3.8958 us, recovered error 0.565% FS, integrator
       peak 0.207 V. The integrator left its pattern at 22.8 us for 19 cycles of ones and rose
       to 0.414 V differential, which none of the later runs shows; the cause was not found.
       The same deck took 24.4 and 24.9 minutes at typical and fast_hot at +0.5 FS (0.169% and
       0.239% FS), too close to the 25 minutes of a run to sign off with.
   * - KLU, with the clock held high at 0.4, 0.8, 1.2, 1.6 and 2.2 ns after the end of each
       rise, so that ngspice sets a breakpoint at each and leaves it with a step of at most a
       tenth of the gap to the next
     - completed in 15.4 minutes: 0.189% FS, integrator peak 0.085 V. At +0.5 FS at slow_cold
       the same deck gave 0.107% FS in 17.0 minutes, as the deck without the holds did
       (0.107% FS in 18.7 minutes). Holds after the falling edge as well changed neither figure
       (0.187% and 0.102% FS, in 16.4 and 17.7 minutes).

The holds after the rising edge are now part of the bench clock (scripts/clock.py). The
OSDI warnings 'V(i1,c) voltage is greater than specified by vmax' from the rppd of the extracted
array in the slow_cold runs all come from the operating point, before gmin stepping, and not
from the transient. Which device's equations first diverged at 11.8014 us was not traced.

The run without the holds was repeated once outside CI, with the clock of scripts/clock.py
written with no holds, the default solver and itl4 = 50, and the quantizer, clock gate, chain,
tap gate and integrator nodes saved (signoff sim wakeup --corner slow_cold --at vin_fs=0.8 on a
copy of commit b7fedb9, 22 minutes of wall time). It reproduced the first run to the digit:
0.565% FS, integrator peak 0.207 V, 19 cycles of ones from 22.9 us. The saved nodes show the
cause:

- At the rising edge at 22.8 us the comparator input (sa - sb) was +0.32 mV. The StrongARM
  stayed balanced, both outputs near 0.55 V, for about 15 ns, and the NOR latch's q sat near
  0.5 V until it resolved to zero 16 ns after the edge, 34 ns before the chain samples it. A
  decision of zero at +0.32 mV lies within the comparator's offset and costs nothing.
- 14.5 ns after that edge, with the chain's clock low and no edge on it, the first chain
  flip-flop's output fell from 1.08 V to zero within one accepted time step of 1.07 ns. At the
  falling edge the second stage took that zero and the first stage the new decision, so two
  zeros entered the chain (00111111 where 01111111 was due). The DAC fed back one extra tap
  set for eight cycles, the integrator rose to 0.414 V differential, and the loop needed 19
  cycles of ones to return.
- An sg13g2_dfrbp_1 has no path from D to Q while its clock is low, because the transmission
  gate in front of its slave latch is off. One flip-flop with its two parking NANDs, holding a
  one while its D input sat at 0.5 V for 15 ns with the clock low, kept its bit at slow_cold
  with time steps of 10 ps and with steps of up to 10 ns (a deck of those three cells run
  through signoff sim at slow_cold).

The excursion is therefore the solver's: over a long step, Newton converged to the other state
of a latch whose input node was moving, and the step was accepted. No block stalled. The holds
after each rise and KLU changed the trajectory so that no run since has met the same event,
which is no proof that none can. The decision_runs row (the longest run of equal decisions after
valid, no more than the model's at the same corner and input plus one) now fails any wake-up run
in which the chain loses a bit this way within the 256 cycles after valid, and the
integrator_swing row fails one whose integrator leaves 0.08 V per side there, so such a run can no longer pass with only its recovered error inside
1% FS.

At slow_cold the recovered error grows about in proportion to the input, 0.107% FS at +0.5 FS and
0.189% FS at +0.8 FS, and the integrator peaks at 0.085 V, well inside its swing: with the
feedforward resistor the integrator does not clip at the end of the range.

Tap array layout
----------------

The placement below still holds. The routing that this section describes (0.3 um Metal2 joint
and virtual-ground rows, virtual grounds and inputs brought out at the sides) was redrawn for
its wire resistance, and the area, pins and wide-metal figures changed with it (Tap array with
wire resistance).

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - Eight equal segments a tap gave columns from 135 to 358 um long, too ragged to place
       in one row pitch.
     - The tap resistances span 140 to 371 kOhm.
     - Segment counts of 16, 10, 8 and 6 (taps 0 to 3, mirrored), every segment near 24 kOhm,
       so the columns are 160 to 185 um long and Rin then fitted as two stacked 96 um segments.
   * - Taps with an odd segment count could not be centred.
     - A mirrored column order gives each tap one segment on either side, which needs an even
       count.
     - Every count is even, and the layout script stops on an odd one.
   * - A segment drawn about its centre could end off the 5 nm grid.
     - taps.py put lengths on 5 nm.
     - rppd lengths on 10 nm. The realized weights moved by at most 2e-5 of their value.
   * - Magic's rppd generator could not place segments.
     - sg13g2::res_draw resets the box to the origin before it draws.
     - The script paints each segment itself (pres body, poly heads, poly contacts of one row
       with 'bar 0' implied), which Magic extracts as rppd with the drawn l and w.
   * - The kit's deck saw no EXTBlock over the resistors.
     - Magic writes rppd without EXTBlock (111/0).
     - scripts/extblock.py adds it over each resistor's poly, 0.2 um larger.
   * - The 47 um pull-up in six fingers was 7.833 um a finger, off the grid.
     - 47/6.
     - Five fingers of 9.4 um, in the description and the layout.
   * - A Tcl error in the layout script still ended Magic with status 0.
     - Magic's batch mode reports the error and quits normally.
     - make removes the GDS first, fails when it is missing or when the log holds an error.
   * - The tap sum error missed 0.2% in 3, 4 and 3 of 50 mismatch samples at typical,
       slow_cold and fast_hot (schematic, see Mismatch).
     - The mismatch of Rin, one string of two 96 um segments, 0.081% (one sigma).
     - Rin as two parallel strings of two 192.6 um segments, four times the area, in the eight
       centre columns. The worst sum error is 0.132% on the extracted array.
   * - With the extracted array, the wake-up run at typical had not finished when its
       30 minute time-out ended it (signoff sim, wakeup, typical). The schematic run took
       18.0 minutes in CI.
     - Taken then to be floating rppd bodies, each a net joined to the rest only by capacitors
       (168 nets, about 42 fF each to the substrate), which held a 5 us cut of the same deck to
       steps of about 50 ps; it had reached only 1.29 us after about 4 minutes. That cause does
       not hold as written: the extracted netlist that signoff simulates puts every rppd body on
       vss and leaves no net joined only by capacitors. The slow steps were not traced further.
     - rshunt = 1e12 in the [spice] options of signoff/gotfir.toml, which gives every node
       1 TOhm to ground. It raised the power-down current at fast_hot by 1 nA (0.8669 to
       0.8679 uA, powerdown bench).
   * - Since the re-segmentation, the wake-up run at typical stops with 'timestep too small':
       at 17.0 us (node vcm) on the schematic as before, at 15.6 us (node inp) on the
       schematic with rshunt, and at 24.8 us (node vcm) on the extracted array with rshunt
       (signoff sim, wakeup, typical, with and without --schematic).
     - Not found. It is the clock-edge failure seen at slow_cold and fast_hot, which moves with
       any change of the circuit, and the new segments moved the realized weights, the
       compensation resistors and the wire loads slightly.
     - None yet. The wake, recovered and active power rows stand in signoff/pending.

The array holds 172 columns at a pitch of 3 um: two dummy columns at each end, tied to vss
and to substrate ties along both sides, 160 tap columns, and the eight Rin columns at the
centre. Each side of Rin is two strings of two 192.6 um segments, one segment a column. The
left four centre columns hold one string of each side in the order p n n p, and the right four
the mirror with the second strings, so both sides share the centroid of the array. The two
segments of a string are joined over the top on Metal2 (row 0 for p, row 1 for n), the input end
runs to the input row of its side below the array, and the other end to its virtual-ground row.
The virtual grounds are brought out on Metal3 at both sides as before. The taps are
ordered by spreading each tap's half of its segments evenly over one half of the array, p and n
of a tap side by side, and the other half is the mirror, so every tap has its centroid on the
centre. Each tap is joined in order of position, alternately above and below the array, on a
Metal2 row of its own. The end nearer its driver reaches the driver on Metal4 and Metal3, and
the other end reaches the virtual-ground row of its side. The 16 drivers stand in a row below
the array between the vss rail (with its substrate tie) and the vref rail (with its n-well
tie).

The extracted array slows every transient that holds it. The 5 us cut of the wake-up deck at
typical, run alone with one thread on a machine shared with other work (load average 5 to 13 on
8 cores), took:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Tap array in the deck
     - Wall time
   * - schematic
     - 150 s
   * - extracted, capacitors left out
     - 187 s
   * - extracted, body nets moved onto vss
     - 233 s
   * - extracted, each body's capacitors split onto its two terminals
     - 240 s
   * - extracted as signoff gives it, with rshunt = 1e12
     - 218 s
   * - extracted as signoff gives it
     - 1.29 us reached after about 4 minutes, then ended

The extra devices (each driver finger is its own device, 120 in place of 32, and 168 rppd in
place of 164) account for about a quarter and the capacitors for about another quarter.

The figures below come from the extracted array (Magic, capacitance only) unless said
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - Figure
     - Value
     - Run
   * - Area (533.0 x 259.3 um)
     - 138,207 um2
     - signoff run signoff/tap_array.toml
   * - DRC errors, kit deck (antenna and density rules not run)
     - 0
     - signoff run signoff/tap_array.toml
   * - LVS
     - unique match
     - signoff run signoff/tap_array.toml
   * - Devices extracted
     - 172 rppd (4 of them dummies), 32 drivers in 120 fingers, 2649 capacitors
     - netlist of signoff run signoff/tap_array.toml
   * - Worst tap weight error, typical, slow_cold, fast_hot
     - 0.027%, 0.039%, 0.035%
     - signoff sim signoff/tap_array.toml tap_weights
   * - Tap weight sum error, typical, slow_cold, fast_hot
     - 0.020%, 0.041%, 0.038%
     - signoff sim signoff/tap_array.toml tap_weights
   * - Rin, typical, slow_cold, fast_hot
     - 24.925, 27.154, 22.685 kOhm
     - signoff sim signoff/tap_array.toml tap_weights
   * - Largest distance from N+ active to a substrate tie (LU.b, 20 um)
     - 11.10 um
     - scripts/rules.py in make layout
   * - Space beside wide Metal1 over a run above 1 um (M1.e, 0.22 um)
     - 5.17 um
     - scripts/rules.py in make layout
   * - Planted fault tap_segment_left_out, worst tap weight error
     - 14.24 to 14.28%
     - faults in signoff run signoff/tap_array.toml

Real-number model
-----------------

The model is written for Icarus Verilog, which has no unpacked array parameters and no inout
function arguments. Every block therefore reads its figures from the command line (+name=value)
at time zero and stops the run if one is missing, which also lets one compiled model serve every
corner. The StrongARM samples its input one delta after the rising edge (#0 in the quantizer),
so that the integrator has advanced to the edge before its output is read.

With the design weights and an ideal OTA the model recovers +0.5 FS and -0.3 FS to within 1e-6
through the estimator (tests/test_model.py). With the same weights behind 50 ohm and 10 mV rms
of supply noise it gave, over 262144 cycles at -6 dBFS (scripts/model_run.py, run by hand):

.. list-table::
   :header-rows: 1

   * - rms edge jitter
     - FIR DAC
     - one NRZ tap
   * - 0
     - 78.9 dB
     - 78.7 dB
   * - 2 ns
     - 73.7 dB
     - 48.4 dB
   * - 5 ns
     - 67.6 dB
     - 39.5 dB

The block decks first held every weight within 5% of its design value. A reversed set of
compensation resistors then stopped the block run instead of reaching the model's figure, so
the weights are now held only to what a resistive divider can give (1e-4 to 1). With that slip
planted (tests/faults/comp_taps_reversed.patch) the model gave 52.2 dB at typical against
73.2 dB, from ``signoff sim signoff/gotfir.toml model --corner typical`` on a patched copy. The
same slip in the model with design weights gave 51.7 dB, and two swapped centre-tap resistors
(taps 0 and 1) only 63.0 dB, so the fault takes the whole reversed set.

At typical the block decks measured the compensation ratios Gc(i)/Gs 0.26 to 0.53% below k c(i)
(0.5 to 0.8% at slow_cold), about the on-resistance that the comp_sum drivers are sized for, and
the feedforward ratio 0.08% below 4k. rhigh measures about 9% above its drawn value at typical
and 59% above at slow_cold, which moves only Rff and not its ratios. The tap_weights deck runs at
the default reltol of 1e-3, which moves its weights by up to 0.04%. At reltol 1e-4, as the block
decks use, every tap at typical lies 0.036 to 0.037% below its design weight.

Sequencer flow
--------------

The stock flow (scripts/sequencer_flow.tcl) needed a die of 100 x 100 um, because the
platform's power grid stops with PDN-0185 on a core narrower than about 54 um. It takes about
80 s of CPU. The routed netlist is not the one the transistor runs simulate: OpenROAD writes
the ports of 6_final.v in alphabetical order, spice/gotfir.spice connects the sequencer by
position, and scripts/spice_netlist.tcl has no option yet to restore the order. The routed
netlist holds 60 cells against 50 (three clock buffers, six port and repair buffers and a tie
cell), and in a run of the sequencer alone at typical it reached valid after the expected counts.

The first CI run with the flow (commit bfa7c90) ended in SIGNOFF FAIL on the three flow rows,
because scripts/sequencer_flow.tcl refused every run folder inside the project, and signoff's
run folder lies under build/. The script now accepts folders under build/ and still refuses the
rest of the project and FLOW_HOME. The next CI run (commit 107f6dc) met all three rows.

The wake-up command's first run at typical stopped at once with 'Unable to find definition of
model ...sg13g2_lv_nmos_psp', because it wrote a .spiceinit of its own into the run folder, which
ngspice read instead of signoff's start-up file and so loaded no OSDI models. The command now
writes none. The model's clock block was first named clocking, a SystemVerilog keyword, which
Icarus rejects, so it is clock_path.

Circuit noise
-------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the circuit
noise of the modulator is an estimate from .noise. The noise bench (benches/noise.py) centres
the held integrator with the search of the psrr bench (DAC at all ones, tap array, drivers,
comp_sum, OTA, bias and the two 50 ohm sources) and then runs .noise from 10 Hz to 10 kHz at 20
points a decade. The noise is referred to the differential source behind the 50 ohm resistors
(voffset), not to the pins. In the held state the integrator output reaches the pins through
Rs and Rff of comp_sum, so at low frequency the pins move more than the source, and a figure
referred to the pins would read low. The in-band figure is integrated from 228.9 Hz, the lowest
bin that the SNDR counts (bin 6 of the 262144-point record at 10 MHz), to 10 kHz, each step of
the spectrum taken as a power law.

Schematic with the extracted tap array, ``signoff sim signoff/gotfir.toml noise --corner
CORNER`` (build/work/noise_CORNER), commit d350091:

.. list-table::
   :header-rows: 1

   * - Corner
     - In band, uV rms
     - 10 Hz, nV/rtHz
     - 1 kHz, nV/rtHz
     - 10 kHz, nV/rtHz
     - White, nV/rtHz
     - 1/f corner
     - CPU
   * - typical
     - 12.20
     - 1840
     - 190
     - 74.4
     - 46.3
     - 15.8 kHz
     - 8 s
   * - slow_cold
     - 11.00
     - 1652
     - 171
     - 67.5
     - 42.8
     - 14.9 kHz
     - 10 s
   * - fast_hot
     - 12.90
     - 1951
     - 201
     - 78.3
     - 48.3
     - 16.3 kHz
     - 9 s

White level and corner are a fit of white^2 (1 + corner / f) to the power density from 228.9 Hz
to 10 kHz, with each point's error taken relative to it. The fit gives the in-band figure to
within 0.01%. A .noise run of the typical deck at 1 kHz with a contribution summary (run by hand
on a copy of the bench's deck) put 75% of the output noise power in the input pair (XM1, XM2,
160/1 um), 16% in the first-stage loads (XM3, XM4), 5% in the CMFB devices XM13 and XM14 and
under 1% in each resistor. The white floor is near what Rin and the taps alone give (41 nV/rtHz
for 2 x 25 kOhm at a noise gain of 2). The flicker noise of the input pair sets the in-band
figure, so a chopped integrator would remove most of it.

rppd and rhigh use the r3_cmc model, which adds a flicker term with current. A .noise run of a
single 2 x 20 um rppd and rhigh of the kit with no bias (tests/test_resistor_noise.py) gave the
short-circuit noise current of 4kT/R to within 0.1% at 27 C and 85 C: 6.589 nV/rtHz for
2619 ohm of rppd against 6.589 nV/rtHz from 4kTR, and 15.37 nV/rtHz for the 14.26 kOhm rhigh.

The row input_noise in signoff/gotfir.toml holds the in-band figure to 40 uV rms at every
corner. Its limit is taken from the model without circuit noise at its worst corner. At
slow_cold the model gives 70.52 dB against a tone of -6.05 dBFS (0.282 V rms at 0.8 V full
scale), which is 84 uV rms of noise and distortion. A quarter of that power (42 uV rms) costs
1 dB of SNDR, and 40 uV rms is kept. The estimate meets it with a margin of 27 uV rms at
fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The first noise run stopped with 'Noise input source voffset has no AC value'.
     - .noise needs an AC magnitude on its input source, which the psrr circuit leaves at 0.
     - The noise deck sets voffset's acmag to 1 before .noise.
   * - A .noise run of one resistor wrote no noise vectors ('vector onoise_spectrum is not
       available').
     - ngspice here is built with KLU and uses it by default, and KLU breaks .noise.
     - Every noise deck sets ``.options sparse`` after the corner header, and the bench fails
       unless the log says that Sparse was used.

Circuit noise in the model
--------------------------

The model bench runs the noise bench's search and .noise at its own corner, prints the noise
figures and passes the fitted white level and corner to the model. scripts/model_run.py draws a
seeded sequence with that density in the frequency domain, one value a clock period, and the
model's testbench adds it to the source ahead of the 50 ohm divider, so sndr_db includes it.
The testbench also draws white noise on vref once a period (vref_noise_nv), which scales the
feedback of the main taps and the compensation taps, and takes a held supply deviation
(supply_offset_mv) beside the supply noise.

The model's supply term was twice too large. The psrr bench already refers psrr_db to the input,
and the integrator multiplied the supply term by the noise gain of 2 as it does the offset, so
a held 80 mV at 20 dB moved the recovered input by 0.02 FS instead of 0.01 FS. The factor now
applies to the offset alone, and tests/test_model.py holds +-80 mV at 20 dB to +-0.01 FS. The
SNDR routine counted 246 of the 262 band bins as noise without scaling for the 16 that DC and
the tone's lobe take, so white noise read 0.27 dB low. It now scales the mean of the counted
bins to the whole band, and tests/test_spectrum.py checks that with an impulse at the middle of
the record, whose spectrum under the window is exactly flat.

Model at -6 dBFS with 2 ns rms jitter, block figures at each corner, commit d364ca3. sndr_db is
from ``signoff sim signoff/gotfir.toml model --corner CORNER`` (build/work/model_CORNER), and the
SNDR without circuit noise from ``python3 scripts/vref_noise.py build/work/model_CORNER/spec/model/CORNER
--no-search`` on the same block figures:

.. list-table::
   :header-rows: 1

   * - Corner
     - Circuit noise
     - SNDR
     - SNDR without circuit noise
     - Loss from the power sum
     - Model bench
   * - typical
     - 12.20 uV rms
     - 73.50 dB
     - 73.07 dB
     - 0.16 dB
     - 2.4 min
   * - slow_cold
     - 11.00 uV rms
     - 70.33 dB
     - 70.52 dB
     - 0.07 dB
     - 2.5 min
   * - fast_hot
     - 12.90 uV rms
     - 71.19 dB
     - 71.68 dB
     - 0.13 dB
     - 2.4 min

The circuit noise lies 14 to 18 dB below the model's own noise, so it moves the SNDR by less than
one seeded record resolves. The record reads its SNDR to a few tenths of a dB, and at typical the
run with circuit noise came out 0.43 dB higher than the run without. The loss from the power sum
(the last but one column) is the expected cost. The model bench at slow_cold took 3.6 minutes
when it also made the run without circuit noise. That is over a third of its 10 minute
time-out, so the run without circuit noise was moved out of the bench to scripts/vref_noise.py
and to the datasheet. The bench makes two model runs, as before, and took 2.5 minutes at
slow_cold on commit 07d8f8f with the same sndr_db of 70.33 dB.

The planted fault comp_taps_reversed is still caught: on a patched copy of commit d364ca3,
``signoff sim signoff/gotfir.toml model --corner typical`` gave 51.57 dB against the limit of
56 dB (2.5 minutes).

Noise on vref
-------------

``python3 scripts/vref_noise.py build/work/model_slow_cold/spec/model/slow_cold`` takes the block
figures and the circuit noise of the model bench at slow_cold, the corner of least SNDR, and
finds the white noise on vref that costs 1 dB of SNDR in the model (commit d350091, 5.3 CPU
minutes for six model runs). Without vref noise the model gave 70.33 dB. Probes at 5432 and
8147 nV/rtHz lost 7.1 and 10.0 dB, whose added noise power per density squared agree within 2%,
and that power law gives 1 dB at 1371 nV/rtHz (137 uV rms in 10 kHz). A run at 1371 nV/rtHz gave
70.09 dB, a loss of 0.24 dB. That is within the spread of one seeded record. The noise on vref
enters as the feedback times its deviation, so with the mean square feedback of about 0.13 FS^2 that the ideal model shows at -6 dBFS it acts
as input noise of about 0.36 times its own density.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The first search, a secant on each probe to within 0.1 dB of a 1 dB loss, did not close in
       five runs: 1000, 1601, 1753, 1319 and 2271 nV/rtHz lost 0.42, 0.85, 1.63, 0.36 and
       1.89 dB (6.6 CPU minutes).
     - One seeded record of 262144 points reads its SNDR to a few tenths of a dB, which is most
       of a 1 dB loss.
     - The noise power per density squared is taken from two probes that lose 4 dB or more,
       where that spread moves it by about 10%, and the 1 dB density follows from it.

Tap array with wire resistance
------------------------------

Sign-off extracts the tap array with capacitance only. ``make layout-rc`` extracts the same GDS
with wire resistance (Magic, parasitics = "rc", signoff/rc/tap_array_rc.toml, which make signoff
does not run), runs tap_weights at the three corners against a weight row of 0.25%, and prints
the coupling of every tap to both virtual grounds from the extracted netlist
(scripts/tap_coupling.py, held to 1 fF between tap p_i and tap n_i). ``make wakeup-rc`` runs the
wake-up bench at typical on build/rc/gotfir_rc.toml, a copy of signoff/gotfir.toml that differs
only in the array's parasitics. The coupling figure compares p_i to vgp with n_i to vgn (own)
and p_i to vgn with n_i to vgp (cross), and counts every net of a tap from its driver node along
its resistor chain.

The array of commit b7fedb9 missed the weight row with wire resistance. Each segment joint had
one via at either end on 0.3 um Metal2, and the virtual-ground rows were 0.3 um Metal2 rows
about 500 um long, vgp fed from the left and vgn from the right. The input rows ran on the same
wire from the side pins to the centre columns, and Rin read 25.224 kOhm at typical against
24.925 kOhm without wire resistance, 1.2% high. The vgn row ran beside the joint row of tap p0.

Redrawn array
~~~~~~~~~~~~~

The column order, the dummies, the Rin strings and the driver row are as before. The routing is
drawn for low resistance:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Drawing
   * - Joint rows
     - Metal2, 1.0 um wide on a pitch of 1.6 um, one row for each tap above and below the array.
   * - Stubs
     - Metal1, 1.0 um wide, from each contact row to its joint row.
   * - Vias
     - 0.7 um squares in 0.9 um pads, which Magic fills with two by two cuts, at every joint, tap
       end and riser. The driver fingers keep single cuts.
   * - Driver ends
     - Via stack to Metal4 at the tap's own row, a 1.0 um Metal4 run to the riser, and a 1.0 um
       Metal3 riser from the driver.
   * - Virtual grounds
     - Metal5, 5 um wide, below the tap rows, vgp above vgn, each spanning every end of its
       side. The vgp and vgn pins are at the centre of the rows.
   * - Inputs
     - Short Metal2 rows under the eight centre columns, with the inp and inn pins at the
       centre.
   * - Shields
     - 1 um vss lines on Metal5 above vgp, between vgp and vgn and below vgn. The line above vgp
       is also drawn on Metal2 and Metal4. A 0.4 um vss line of Metal1 runs in the gap on each
       side of every virtual-ground stub, from its contact down to that line. All are tied to
       the vss straps at both ends of the array.
   * - Risers
     - Each riser takes the gap nearest its driver that has no virtual-ground stub on either
       side.

The array measures 533.0 x 303.4 um (161,712 um2), against 533.0 x 259.3 um before.

The chain of every tap runs from one end of the array to the other, so all the virtual-ground
ends lie in columns 2 to 15 and 156 to 169, beside the driver ends, and in the four Rin columns
at the centre. The end columns alternate n ground end, p ground end, p driver end and n driver
end, so a driver end of a p tap often sits beside a vgp stub while its mirror has none, which
the vss lines beside the stubs screen.

The attempts, each from ``signoff extract signoff/rc/tap_array_rc.toml tap_array`` and
``python3 scripts/tap_coupling.py build/extracted/tap_array.spice`` (about 15 s of CPU each,
extracted layout with wire resistance):

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - LVS shorted gp0 to gp7 to the substrate on the first build of the redrawn script.
     - The new via pads of 0.9 um were also drawn on the driver fingers, 0.51 um apart.
     - The driver fingers keep the single cut.
   * - Worst mirror coupling 1.021 fF (tap 7 own, p7 to vgp 1.808 fF against n7 to vgn
       0.787 fF), commit 1aef4a5.
     - The risers of p0, p7 and n7 ran in the gap beside a virtual-ground stub.
     - Risers moved to gaps with no stub beside them. The worst became 0.803 fF (tap 7 own).
   * - p3 to vgp 0.701 fF against n3 to vgn 0.381 fF, and p7 to vgp 1.655 fF against n7 to
       vgn 0.851 fF.
     - The driver ends of p3 and p7 stand beside the vgp stubs of p4 and p0, with no stub
       beside n3 and n7.
     - vss lines of Metal1 beside every virtual-ground stub. Tap 3 then matched within
       0.015 fF, and the worst became 0.828 fF (tap 7 cross, n7 to vgp 1.724 fF against p7 to
       vgn 0.896 fF).
   * - n7 to vgp high.
     - The joints of n7 are on the last Metal2 row, 3 um from vgp, and a shield on Metal5
       alone did not screen the fringe from Metal2.
     - The shield above vgp also on Metal2 and Metal4. The worst became 0.133 fF (tap 7 own),
       commit b040eba.

Figures of the array before (commit b7fedb9) and after the redraw (layout of commit b040eba), all from
extracted layouts:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (typical, slow_cold, fast_hot)
     - Before, with wire resistance
     - After, capacitance only
     - After, with wire resistance
   * - Worst tap weight error (%)
     - 0.665, 0.571, 0.697
     - 0.027, 0.039, 0.035
     - 0.096, 0.111, 0.120
   * - Tap weight sum error (%)
     - 0.250, 0.205, 0.259
     - 0.020, 0.041, 0.038
     - 0.078, 0.097, 0.102
   * - Rin (kOhm)
     - 25.224, 27.452, 22.984
     - 24.925, 27.154, 22.685
     - 24.937, 27.165, 22.697
   * - Worst mirror coupling to a virtual ground
     - 15.66 fF (p0 to vgn 16.34 fF against n0 to vgp 0.68 fF)
     - 0.13 fF (tap 7)
     - 0.13 fF (tap 7)

The runs: before, ``signoff sim --out build/signoff/rc_old signoff/rc/tap_array_rc.toml
tap_weights`` and scripts/tap_coupling.py on its netlist, on the layout of b7fedb9. After,
``signoff run signoff/tap_array.toml`` (capacitance only) and ``make layout-rc``, about 40 s of
CPU. With wire resistance every weight falls by 0.02 to 0.08%, p and n of a tap within 0.002% of
each other. The fixed wiring at the ends of a tap (riser, Metal4 run and ground row) weighs more
in the smaller taps 2 to 5, which fall the most.

``signoff run signoff/tap_array.toml`` on commit 7f47a58 ended in SIGNOFF PASS: DRC 0 errors
(antenna and density rules not run), LVS unique match, the weight row met, and the planted fault
tests/faults/tap_segment_left_out.patch caught at 14.24 to 14.28%. scripts/rules.py (make rules)
gave a largest distance from N+ active to a substrate tie of 11.10 um (LU.b, 20 um), a worst
space beside wide Metal1 of 0.800 um (M1.e, 0.22 um) and beside wide Metal2 of 0.600 um (Mn.e,
0.24 um), with no line wider than 10 um. The capacitance-only netlist holds 172 rppd, 120 driver
fingers and 2563 capacitors, and the one with wire resistance 1489 resistors and 3343
capacitors.

The mismatch rows on the redrawn array, 50 samples at slow_cold (``signoff sim -j 1 --out
build/signoff/mc_taps signoff/gotfir.toml tap_weights --corner slow_cold --samples 50``,
extracted array, capacitance only, 46 s of CPU): worst tap weight error 0.169% (sample 26)
against 0.5%, worst tap sum error 0.137% (sample 26) against 0.2%, Rin 27.142 to 27.186 kOhm.

The wiring capacitance of the virtual grounds grew from 90.2 fF (vgp) and 102.3 fF (vgn) to
160.4 fF and 160.8 fF, and that of the inputs fell from 32.7 fF (inp) and 27.2 fF (inn) to 5.3 fF
and 6.0 fF (sums of the extracted capacitors on each net, and the two extractions of the redrawn
array agree). The integrator loops see the larger load. ``signoff sim -j 2 --out build/signoff/loops
signoff/gotfir.toml ota_loop cm_loop`` (extracted array, capacitance only, 5.8 minutes of CPU)
gave, against the CI run of commit 4a45a41 on the array before the redraw:

.. list-table::
   :header-rows: 1
   :widths: 40 15 22 23

   * - Figure (worst corner or sample)
     - Limit
     - Before
     - After
   * - Differential loop phase margin
     - 60 deg
     - 64.84 deg
     - 64.78 deg (fast_hot)
   * - Differential loop unity-gain bandwidth
     - 30 MHz
     - 37.42 MHz
     - 37.26 MHz (slow_cold)
   * - Same, worst of 50 mismatch samples
     - 30 MHz
     - 31.91 MHz
     - 31.78 MHz (slow_cold, sample 29)
   * - Common-mode loop phase margin
     - 60 deg
     - 69.73 deg
     - 69.50 deg (fast_hot)

In both extracted netlists of the redrawn array (capacitance only and with wire resistance) the
body terminal of every one of the 172 rppd is on vss, and no body is a net of its own.

The wake-up bench at typical on the redrawn array with wire resistance (``make wakeup-rc`` on the
layout of commit b040eba, extracted array, every other cell from its schematic) took 26.4
minutes of CPU on a machine loaded to about 5 of 8 cores. The sign-off figures of the array
before the redraw, capacitance only, are from the CI run of commit 4a45a41:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure at typical, +0.5 FS
     - Limit
     - Before, capacitance only
     - After, with wire resistance
   * - Data-valid after power-down release
     - at most 5 us
     - 3.895 us
     - 3.896 us
   * - Recovered input error
     - at most 1% FS
     - 0.169% FS
     - 0.140% FS
   * - Model against transistors
     - at most 1% FS
     - 0.014% FS
     - 0.014% FS
   * - Active power
     - at most 1.6 mW
     - 0.337 mW
     - 0.337 mW

The run did not stop on a time step and met all four rows. Its Rin in the model's block run was
24.937 kOhm. The wake-up bench was not run on the redrawn array with capacitance only, so the
change of the recovered error is not split between the redraw and the wires.

``make layout-rc`` on a fresh clone of commit 21cea50, with the sequencer's core co-simulated,
repeated the weights and the coupling exactly (0.096, 0.111 and 0.120%, 0.133 fF). Its wake-up
run at typical gave valid 3.7957 us, 0.141% FS, a model gap of 0.013% FS, 0.338 mW, an
integrator peak of 60.4 mV and a run margin of 1, every row met, and the whole target took 12.5
minutes of CPU. On the same commit with capacitance only, the CI run gave 0.170% FS.

Cost of the whole-modulator runs
--------------------------------

The whole-modulator runs took 21.5 minutes of CPU each, close to the time-outs of their benches
(45 and 50 minutes) once the machine carried a second load. Device evaluation was the cause, and
half of it was the wake-up sequencer, which now runs as logic in ngspice's d_cosim.

Profile
~~~~~~~

The wake-up run at typical and at slow_cold was profiled with ngspice's ``rusage all`` at the end
of the transistor deck (``signoff sim signoff/gotfir.toml wakeup --corner C`` on commit b7fedb9,
schematic with the extracted tap array, four other single-thread loads on the 8 cores).

.. list-table::
   :header-rows: 1

   * - Figure of the transistor run
     - typical
     - slow_cold
   * - CPU time of the analysis
     - 1291 s
     - 1297 s
   * - accepted and rejected time points
     - 31867 and 5056
     - 31955 and 4318
   * - Newton iterations
     - 150485
     - 149873
   * - device evaluation (load time)
     - 1123 s (87%)
     - 1128 s (87%)
   * - matrix factoring and solving
     - 118 s
     - 118 s
   * - truncation error
     - 25 s
     - 26 s

The two corners cost the same: KLU keeps the factoring at 8% and the step control takes the same
points. The run takes 102 accepted points a clock cycle: 43 in the 2.6 ns after the rising edge
(clock path, StrongARM, NOR latch and the sequencer's clock pins), 38 after the falling edge
(chain, parking gates and tap drivers) and 21 in the rest of the cycle. The first 4.3 us, before
valid, take 89 points a cycle, about as many as the rest, so no part of the run dominates.

ngspice evaluates every MOS at every Newton iteration (the PSP model has no bypass), so device
evaluation divides among the blocks as their transistors. The share below is of the 1180
transistors of the deck (the modulator and the two load buffers of the bench). The co-simulated
run confirms it: 627 s of device evaluation for 632 transistors against 1123 s for 1180, 0.99 s
against 0.95 s a transistor.

.. list-table::
   :header-rows: 1

   * - Block
     - Transistors
     - Share of device evaluation
   * - sequencer (Yosys netlist, 50 cells)
     - 564
     - 48%
   * - fir_dac (chain and parking gates)
     - 340
     - 29%
   * - tap_array (extracted, 120 driver fingers)
     - 120
     - 10%
   * - integrator
     - 41
     - 3.5%
   * - clocking, comp_sum
     - 32 each
     - 2.7% each
   * - quantizer, bias
     - 21, 18
     - 1.8%, 1.5%
   * - bias_en and int_rst inverters, bench loads
     - 12
     - 1.0%

Sequencer in co-simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~

The sequencer is the one block whose outputs switch only four times in a run, and its own
testbenches already check its logic, so its core runs in Icarus inside the transistor run. The
netlist is the routed one of the stock OpenROAD flow, which the whole-modulator runs therefore
simulate in place of the Yosys netlist. ``make netlist`` runs scripts/sequencer_flow.tcl into
build/sequencer_flow, and scripts/sequencer_core.py takes the four output buffers (output3 to
output6, sg13g2_buf_1) out of 6_final.v and writes the rest as sequencer_core, with its own port
order, and a wrapper with one input and one output vector for d_cosim. The core goes to Icarus
with the kit's Verilog models (build/sequencer_cosim.vvp) and, through scripts/spice_netlist.tcl,
to SPICE (build/sequencer_core.spice). spice/sequencer_cosim.spice joins them:

- The input pins carry the capacitance that the bridges lack: 2.6 fF on seq_clk (clkbuf_0_clk,
  sg13g2_buf_2) and 2.3 fF on pd (input2, sg13g2_buf_1), from the typical Liberty.
- adc_bridge has its two thresholds at vdd/2, so no x reaches the Verilog. Its delays stand for
  the zero-delay paths of the Verilog models: 0.16 ns for the clock tree (two sg13g2_buf_2) and
  0.22 ns for the reset path (input buffer and the inverter that drives six RESET_B pins).
- d_cosim adds 0.18 ns, the clock-to-output delay of sg13g2_dfrbpq_1 at about 10 fF, and
  dac_bridge gives the flip-flop outputs its edges at that load (50 ps rising, 40 ps falling).
- The four routed output buffers stay on transistors behind the dac_bridge, and every load of
  the sequencer hangs on them: the bias block, the integrator's switches and the inverters of
  bias_en and int_rst, the lgcp gate, the eight chain resets and the sixteen parking gates on
  run, and the valid pin. The bridge alone would be an ideal source. It would keep its edge under
  any load, so the run net would switch faster than it does, and it draws the charge of that
  load from no supply. Behind a real sg13g2_buf_1 the analog blocks see the same driver as on
  silicon, and its current is in i(vdd).

The core's own supply current is taken in a short transistor run of it alone (sequencer.sp in the
wake-up run folder): the same clock and release, the clocking block on vdd and the core on a
supply of its own, to 5.2 us. Its mean current over the eight cycles after valid is added to the
vdd current of the whole-modulator run, so supply_ua and power_mw include it, and the wake-up
command prints it as sequencer_ua. The command also stops if valid rises more than a quarter
period apart in the two runs. The typical bench has no such run and leaves the core's current
out of its supply figure (about 3 uA of 255 uA).

On its own at typical (both in one deck, 5 us), the co-simulated sequencer and the routed netlist
on transistors switched every output within 0.05 ns of each other (bias_en 400.757 against
400.790 ns, run 2400.767 against 2400.788 ns, int_rst falling 3200.757 against 3200.787 ns,
valid 4000.758 against 4000.789 ns). The core also passes both sequencer testbenches in Icarus
(no failures, no unknown output), with its output buffers as wires.

The power-down bench keeps the sequencer on transistors, now the routed netlist
(spice/sequencer_routed.spice: the core and its four output buffers), for both copies of it.

The first co-simulated run left every output at 0. d_cosim takes the leftmost bit of a vector
first, so with ``input [1:0] in`` the clock went to pd and the reset to the clock. The wrapper
now declares ascending ranges, so bit 0 is the first node of the bridge's list.

Figures with and without co-simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each run is ``signoff sim signoff/gotfir.toml wakeup --corner C`` at +0.5 FS, schematic with the
extracted tap array, on a machine with four to five other single-thread loads. The sequencer on
transistors is the Yosys netlist of commit b7fedb9, and co-simulated the routed netlist of this
change. CPU time is ngspice's analysis time of the whole-modulator deck, and the bench time is
the wall time of the whole command (transistor run, the sequencer's own run, block decks and
model).

.. list-table::
   :header-rows: 1

   * - Corner, sequencer
     - valid_us
     - error_pct_fs
     - power_mw
     - supply_ua
     - CPU, minutes
     - bench, minutes
   * - typical, transistors
     - 3.8955
     - 0.169
     - 0.3371
     - 254.8
     - 21.5
     - 22.2
   * - typical, co-simulated
     - 3.7957
     - 0.170
     - 0.3378
     - 255.3 (2.87 core)
     - 12.5
     - 14.5
   * - slow_cold, transistors
     - 3.8958
     - 0.107
     - 0.2126
     - 172.1
     - 21.6
     - 22.2
   * - slow_cold, co-simulated
     - 3.7958
     - 0.107
     - 0.2132
     - 172.7 (2.57 core)
     - 11.7
     - 14.1
   * - fast_hot, transistors
     - 3.8954
     - 0.239
     - 0.4938
     - 344.3
     - 22.0
     - 22.4
   * - fast_hot, co-simulated
     - 3.7956
     - 0.238
     - 0.4948
     - 345.0 (3.92 core)
     - 12.4
     - 14.6

Device evaluation fell from 1123 to 627 s at typical, and the factoring from 99 to 75 s, while the
time points and iterations stayed within 3% (32133 accepted points, 150580 iterations). The
sequencer's own run took 88 to 106 s of the bench.

valid rises one cycle earlier with the routed netlist, 38 cycles after release in place of 39,
at every corner. The bench releases pd at 205 ns, in the high half of the clock, so the clock
that pd stopped restarts with a runt rising edge. The routed netlist releases the reset of the
first synchronizer stage ahead of that edge and takes it, which is what the sequencer's
testbenches expect of such a release (BIAS 2 cycles after it), and its transistor run alone
(above) agrees. The Yosys netlist, which has no clock tree and one inverter on pd for all eleven
reset pins, missed the runt edge.

The typical bench, co-simulated, recovered -0.25 FS to within 0.091% FS (valid 3.7957 us, 0.375
density, 255.3 uA from vdd without the core's own current) in 12.5 minutes of wall time, against
0.093% FS before (``signoff sim signoff/gotfir.toml typical --corner typical``). Its time-out is 45
minutes.

The power-down bench with the routed sequencer on transistors took about 3.5 minutes at each
corner and drew 0.207, 0.074 and 0.946 uA at typical, slow_cold and fast_hot (85 C), of which the
second logic copy drew 0.138, 0.058 and 0.579 uA. With the Yosys netlist it drew 0.870 uA at
fast_hot (logic 0.503 uA), so the routed netlist's ten more cells leak 0.076 uA more there. The
limit is 2 uA.

What each whole-modulator bench simulates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Bench
     - On transistors
     - As logic
   * - wakeup, typical
     - every block of the modulator (tap_array extracted, the rest from the schematic, the clock
       path, fir_dac and the bias_en and int_rst inverters from the kit's cells), the routed
       sequencer's four output buffers, and the bench's two load buffers. The wake-up command
       also runs the routed core alone on transistors for its supply current.
     - the routed sequencer's core (56 cells, 610 transistors) in Icarus, behind two adc_bridge
       and one dac_bridge of four bits
   * - powerdown
     - the whole modulator with the routed sequencer (core and output buffers) in it, and a
       second clocking block and routed sequencer on vdd_logic
     - nothing

Attempts
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Attempt
     - Result
   * - Wake-up run with the Yosys sequencer on transistors and ``rusage all``, at typical,
       slow_cold and fast_hot (profile above)
     - 1291, 1297 and 1317 s of CPU, 22.2 to 22.4 minutes for the whole command, every row met.
   * - Routed core in d_cosim with ``input [1:0] in``, alone, 1 us
     - No output moved: the clock reached pd and pd the clock. Swapping the bridge's list moved
       run and valid in place of bias_en and int_rst, which showed that d_cosim takes the
       leftmost bit first. The wrapper's ranges now ascend.
   * - Co-simulated sequencer beside the routed netlist on transistors, one deck, 5 us at typical
     - Every output edge within 0.05 ns of its transistor twin, 103 s of CPU for both.
   * - Wake-up run with the co-simulated sequencer at typical, slow_cold and fast_hot
     - 752, 704 and 746 s of CPU for the transistor run, 14.1 to 14.6 minutes for the whole
       command, every row met (table above).
   * - The sequencer's own run with a clock that lists its corners without the holds after each
       rise (typical)
     - 76 s against 88 s. Not kept: the saving is under 2% of the command, and the run keeps the
       bench's clock.
   * - Typical bench with the co-simulated sequencer
     - 12.5 minutes, 0.091% FS.
   * - Power-down bench with the routed sequencer on transistors at every corner
     - about 3.5 minutes each, at most 0.946 uA (fast_hot).
   * - Wake-up command alone at typical on the redrawn array, idle machine, commit ad38e34
       (``/usr/bin/time signoff sim signoff/gotfir.toml wakeup --corner typical``)
     - 661 s of user CPU and 11.2 minutes of wall time for the whole command, every row met.

In the CI run of commit 21cea50 (8 cores shared by every bench, redrawn array, capacitance only)
the whole-modulator runs of the wake-up command took 547, 528 and 538 s of ngspice's analysis
time at typical, slow_cold and fast_hot, and the whole command at most 10.5 minutes. The typical
bench took 9.6 minutes and the power-down bench at most 2.6 minutes. ``make check`` took 898 s.

Integrator margins before drawing
---------------------------------

The OTA and int_cap were drawn after four margins were widened. Unless said otherwise, the
figures below come from ``signoff sim`` at the named corner with the tap array extracted and the
OTA, int_cap and bias on their schematics, or from scratch copies of the ota_loop deck with one
change each.

Cascode headroom
~~~~~~~~~~~~~~~~

The second-stage cascode M11/M12 was biased from a 0.5/1 um diode, M10, which is far in strong
inversion and follows its own overdrive, not the saturation voltage of M5. At fast_hot the
cascode gate sat at 0.493 V and cascp at 0.242 V. M5 kept 75 mV over its saturation voltage
(vds - vdss of the PSP model) but M11 only 6 mV, and with one output at 0.3 V M11 was 84 mV into
triode. The loaded gain fell from 61.8 dB at the centre to 60.2 dB with each output 0.1 V off it.

PSP's vdss does not fall below about 4.3 kT/q in weak inversion: 0.111 V at 27 C and 0.134 V at
85 C, the same at 0.5 and 2 um length (a 20 um device swept to the subthreshold region, tt).
Two stacked NMOS devices that each keep 50 mV over saturation therefore need 0.32 V at typical
and 0.37 V at fast_hot, and an output at 0.3 V can't give that with any bias. Only slow_cold,
at 0.27 V, leaves room. The margin of 50 mV at the outputs' ends is out of reach for an NMOS
cascode on this output common mode. The attempts:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Attempt
     - Result
   * - 1. The cascode gate from an ideal source, swept from 0.40 to 0.60 V at typical and
       fast_hot, sizes unchanged
     - The least margin of M5 and M11 with one output at 0.3 V is at best -0.01 V at fast_hot
       (gate at 0.40 V), and the least loaded gain at best 61.1 dB there.
   * - 2. No cascode (M11 and M12 shorted), then M5 and M6 lengthened to 0.6 and 1 um at the
       same W/L
     - 54.5 dB at fast_hot with the 0.3 um M5, then 52.4 and 48.1 dB: the longer M5 needs less
       gate voltage, which lowers the first stage's output and leaves its loads without
       headroom.
   * - 3. A replica stack for the cascode gate (M10 at 6.75/0.5 um, a sixteenth of M11, on
       M10B in triode), M5/M6 at 36/0.3 um and M11/M12 at 108/0.5 um for a lower vdss, and
       8/8 um fixed loads for first-stage gain (taken)
     - Least margin of M5, M6, M11 and M12 at the centre 0.011, 0.019 and 0.032 V at slow_cold,
       typical and fast_hot, and with each output 0.1 V off centre 0.005, 0.012 and -0.030 V.
       The least loaded gain is 70.1, 67.2 and 62.3 dB (schematic OTA).

The loaded gain, not the margin, is what the cascode is for, so the project's row holds the least
gain over the centre and both offsets at 62 dB or more (ota_loop prints gain_min_db). The margin
stays on the pending list with its best figure.

M10B was first 0.6/0.3 um, 0.18 um2 of gate, whose threshold moves cascp almost one for one. At
1.2/1.2 um it has eight times the area, and the margins above are for that size. Widening M3/M4
and M16 to 8/8 um took the common-mode loop from 69.5 to 62.8 degrees at fast_hot, and 8/8 um
common-mode loads as well took it to 32 degrees. The common-mode pair MC1/MC2 at 4/1 um gave back
70.5 degrees but left the tail MC0 10 mV over saturation at slow_cold, so it is 8/1 um in two
fingers: 53 mV for the tail and 65.7 degrees (schematic OTA, fast_hot).

Bandwidth over mismatch
~~~~~~~~~~~~~~~~~~~~~~~

The split under OTA bandwidth over mismatch puts most of the current spread on the bias core's
diode M1, whose threshold moves the core current and the output mirror together, then on the
output mirror M7 and the PMOS mirror M3/M4. Those devices and the start-up device MS2 now sit on a
16/2 um unit and M3/M4 at 8/4 um, four times the gate area at the same W/L.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - ota_loop at slow_cold, 50 samples
     - worst
     - sigma
     - current sigma
   * - before, CI run of 21cea50 (tap array extracted)
     - 31.78 MHz
     - 2.14 MHz
     - 9.0 uA
   * - bias core at four times the area, new OTA (schematic)
     - 35.95 MHz
     - 1.18 MHz
     - 4.9 uA
   * - the same with int_cap extracted
     - 35.02 MHz
     - 1.13 MHz
     - 4.9 uA
   * - the same with the OTA extracted and 14 um nulling resistors
     - 36.53 MHz
     - 1.25 MHz
     - 5.1 uA

The worst sample is 29 in every row. The nulling resistors went from 12 to 14 um when the drawn
blocks took 2.8 degrees of phase margin at fast_hot (65.8 to 63.0 with int_cap, 62.2 with both),
which gave back 3.5 degrees and 1.3 MHz at slow_cold. The gain margin at fast_hot is 12.3 dB
(scratch copy of ota_loop with every block extracted).

Bias start-up with the OTA
~~~~~~~~~~~~~~~~~~~~~~~~~~

bias_start loaded the reference with one 4/1 um PMOS diode, about 4 um2 of gate, where the OTA's
mirrors hold about 372 um2, and the BIAS state waits for the OTA. The bench now carries the OTA
held as in that state: int_cap in reset, the tap array with every driver parked and +0.5 FS at
the input through 50 ohm, so the OTA sources the taps' current through the reset switches. It
prints start_us, the later of the reference current and the OTA's supply current within 5% of
their final values, after the release and after a supply ramp, and ready_us, which adds the
output common mode (within 5 mV) and the OTA's cascode and load bias lines (within 1%).

With the core at four times the gate area, the reference took 0.459 us at fast_hot and 0.906 us
at fast_hot_low (ff, 1.08 V, 85 C) after the release, against 0.19 us at the other corners, and
the OTA's supply 0.740 and 1.173 us. The start-up device MS3 stopped injecting too early: the
pull-up MS1 (0.15/20 um) is so weak that MS2 pulls su low as soon as ng begins to rise, and the
larger core then climbs on its own slow loop. A 2 um MS3 brought fast_hot_low to 1.01 us. Half
of MS2 kept the start-up path on at the operating point (ibias 6.6 uA against 5.0 uA at typical).
MS1 at 5 um, four times its current and still far below MS2's, keeps the kick on until ng is
near its final value, and ibias is unchanged at every corner (4.98, 3.43 and 6.52 uA).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - bias_start (bias schematic, drawn blocks extracted)
     - typical
     - slow_cold
     - fast_hot
     - fast_hot_low
   * - reference current after the release
     - 0.161 us
     - 0.176 us
     - 0.058 us
     - 0.209 us
   * - OTA supply current after the release (start_us)
     - 0.461 us
     - 0.514 us
     - 0.477 us
     - 0.542 us
   * - ready_us, output common mode and bias lines
     - 0.919 us
     - 1.253 us
     - 0.663 us
     - 0.682 us

The BIAS state is set at twice the slowest start figure of the three corners, slow_cold:
1.03 us, 11 cycles (20 before), which is also 2.03 times the crossing. ready_us stays under the
1.9 us for which BIAS and FILL hold int_rst. Its differential output is left out because the DAC
starts in FILL. Data-valid comes nine cycles, 0.9 us, sooner. A first cut with 15 cycles was set
from fast_hot before MS1 changed.

Crossings of the drawn integrator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` (signoff run of signoff/crossings/crossings.toml, the tap array, int_cap and
the OTA extracted, the bias core at four times the area with MS1 still 20 um long) met every row:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Row
     - Worst
     - Where
   * - OTA phase margin
     - 65.09 deg
     - slow_cold_bcs
   * - OTA unity-gain bandwidth
     - 39.90 MHz
     - fast_hot_wcs
   * - common-mode phase margin
     - 64.07 deg
     - slow_cold_bcs
   * - psrr, worst of 5 samples
     - 67.75 dB
     - slow_cold_bcs
   * - centre error, worst of 5 samples
     - 0.195% FS
     - fast_hot_low
   * - bias_start (start_us)
     - 1.173 us
     - fast_hot_low
   * - power-down current at 85 C
     - 0.907 uA
     - fast_hot_wcs

The bias_start figure led to the MS1 change above. With MS1 at 5 um, bias_start gave 0.542 and
0.489 us at fast_hot_low and slow_cold_bcs (signoff sim of the same configuration). It was not
rerun at fast_hot_wcs, and the other rows were not rerun.

With wire resistance in the tap array and the OTA (``make ota-rc``), ota_loop gave 47.04, 39.01
and 53.95 MHz, 70.86, 73.88 and 66.37 degrees and a least loaded gain of 67.12, 69.96 and
62.30 dB at typical, slow_cold and fast_hot, against 46.34, 38.48 and 53.17 MHz and 69.80,
72.80 and 65.35 degrees with capacitance only (CI run of commit 5ee3ecb).


Integrator layout
-----------------

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - LVS of int_cap and the OTA refused their schematics.
     - The schematics still held the estimated wire loads (cparasitic), which are ideal elements.
     - Both lose them once drawn. Every bench that holds them simulates the extracted cells.
   * - The OTA's own bench read 55.7 degrees at fast_hot on the schematic, where ota_loop read
       66.1 on the same OTA.
     - It loaded each virtual ground with a lumped 1.9 pF cap_cmim, the plan's estimate of the
       array's capacitance, which in the array is spread along the rppd bodies behind their
       resistance. A scratch copy with the real tap array gave 66.4 degrees, and one without the
       lumped capacitor 66.3.
     - Two 25 kOhm rppd to vcm at each virtual ground, Rin and the taps, whose model carries
       their own capacitance, and no lumped capacitor.
   * - Magic's GDS could not tell rhigh from rppd, and rhigh lacked nSD.
     - Both are drawn on the same layers in Magic's output.
     - scripts/extblock.py takes a 0.5 um wide body as rhigh (only RSP and RSN are that width)
       and adds nSD over it as well as EXTBlock over both.
   * - The first bias_start with the OTA read 3.78 us at typical: the OTA's supply swung between
       200 and 255 uA to the end of the run, with outp at 0.8 to 1.09 V and outn at 10 mV.
     - The deck tied each OTA input to the virtual ground of its own side, so the reset switches
       closed a positive loop and the OTA latched.
     - The inputs cross as in ota_loop (inp on vgn): 0.57 to 0.74 us at the three corners.
   * - ota_loop stopped with "vector gain_high_db is not available" once it measured the gain
       at the offsets.
     - Each op and ac makes a plot of its own, and a vector of an earlier plot is reached only by
       the plot's name.
     - The deck copies ac3.gain_high_db into the last plot before it prints.
   * - The wake-up command stopped in the sequencer core's own run: "unknown subckt: xcore.xu1
       ... sg13g2_and2_1".
     - The flow resynthesized the sequencer for the new BIAS count with cells that the wakeup
       bench's cell list did not name, and signoff supplies a command bench only the cells it
       lists.
     - The list names every cell of the routed core (57 cells with 11 BIAS cycles). A later
       synthesis that needs another cell stops the same way.
   * - The OTA's phase margin at fast_hot fell from 65.8 to 62.2 degrees with int_cap and the
       OTA extracted.
     - int_cap puts about 238 fF of bottom plate and wiring on each output, against the 100 fF
       estimate, and the OTA's own wiring adds about 60 fF more.
     - Nulling resistors of 14 um (see Bandwidth over mismatch): 65.35 degrees in CI.

The figures of the drawn blocks on their own, from the CI run of commit 5ee3ecb:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (extracted)
     - typical
     - slow_cold
     - fast_hot
   * - int_cap, each side from virtual ground to output
     - 20.025 pF
     - 22.013 pF
     - 18.036 pF
   * - int_cap, difference of the sides
     - 0
     - 0
     - 0
   * - OTA alone on kit loads, unity-gain bandwidth
     - 56.5 MHz
     - 74.0 MHz
     - 49.6 MHz
   * - OTA alone on kit loads, phase margin
     - 76.5 deg
     - 83.1 deg
     - 70.2 deg

The two sides of int_cap are one drawing turned by 180 degrees, so they extract to the same
figure, and the row catches an asymmetric slip only. The OTA's own bench draws a fixed 5 uA,
where the bias cell gives 3.43 uA at slow_cold and 6.52 uA at fast_hot, so its bandwidth is
highest at slow_cold. The whole-modulator ota_loop, with the bias cell, holds the specification's
rows. The planted fault with both Miller capacitors at half their area took the OTA's own phase
margin to 40.8 to 47.0 degrees.

The OTA layout leaves these as they are: M3/M4 in the order ABBAAB, because three units a side
can't be common-centroid in one row, no dummies beside M11/M12 and M3/M4, MG1 as one 12 um finger
in the row of 8 um units, and tracks of each row in the same order on both sides rather than
mirrored, which puts up to 4 fF more on some n-side nets than on their p twins (tail 80.9 fF,
stage1p 54.9 against stage1n 51.0, outp 61.3 against outn 64.5 fF, before the guard ring).
