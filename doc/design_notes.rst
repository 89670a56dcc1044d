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
     - Half the pair width and 300 fF sense capacitors. The bench still reads 2 to 3.5 degrees
       high against a break at the pair's gate (73.3, 73.0 and 71.4 degrees at typical,
       slow_cold and fast_hot), which its comment states.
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

The wake and recovered rows have no figure at slow_cold and fast_hot yet, because the
whole-modulator transient does not complete there. Each attempt, all on the wake-up bench with
the clock buffer in place:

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

The runs spend about 6 ms of CPU on each Newton iteration (30 ms of the 37 ms of an analysis
point are device evaluation) over about 960 transistors, two thirds of them in standard cells,
at about five iterations a point. The CPU budget of the plan (20 minutes for the wake-up run)
is met only at typical and reltol 1e-3. Next to try: find the device that fails to converge on
the edge (a run to just before it with every node saved), and the largest step at the clock
edges.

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
