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

Tap array layout
----------------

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
       so the columns are 160 to 185 um long and Rin fits as two stacked 96 um segments.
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
   * - With the extracted array, the wake-up run at typical had not finished when its
       30 minute time-out ended it (signoff sim, wakeup, typical). The schematic run took
       18.0 minutes in CI.
     - Magic's capacitance extraction keeps each rppd body as a net joined to the rest only by
       capacitors (168 nets, about 42 fF each to the substrate). In a 5 us cut of the same deck
       these floating nets held the transient to steps of about 50 ps, and it had reached only
       1.29 us after about 4 minutes.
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

The array holds 166 columns at a pitch of 3 um: two dummy columns at each end, tied to vss
and to substrate ties along both sides, 160 tap columns, and the two Rin columns at the centre.
Rin p is the lower segment of the left centre column and the upper segment of the right one,
and Rin n the other two, so both share the centroid of the array in x and y. The taps are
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
   * - Area (515.0 x 259.3 um)
     - 133,540 um2
     - signoff run signoff/tap_array.toml
   * - DRC errors, kit deck (antenna and density rules not run)
     - 0
     - signoff run signoff/tap_array.toml
   * - LVS
     - unique match
     - signoff run signoff/tap_array.toml
   * - Devices extracted
     - 168 rppd (4 of them dummies), 32 drivers in 120 fingers, 2724 capacitors
     - signoff extract signoff/tap_array.toml
   * - Worst tap weight error, typical, slow_cold, fast_hot
     - 0.026%, 0.042%, 0.030%
     - tap_weights in signoff run signoff/tap_array.toml
   * - Tap weight sum error, typical, slow_cold, fast_hot
     - 0.020%, 0.044%, 0.032%
     - signoff sim signoff/gotfir.toml tap_weights
   * - Rin, typical, slow_cold, fast_hot
     - 24.93, 27.15, 22.69 kOhm
     - signoff sim signoff/gotfir.toml tap_weights
   * - Largest distance from N+ active to a substrate tie (LU.b, 20 um)
     - 11.10 um
     - scripts/rules.py in make layout
   * - Space beside wide Metal1 over a run above 1 um (M1.e, 0.22 um)
     - 5.17 um
     - scripts/rules.py in make layout
   * - Planted fault tap_segment_left_out, worst tap weight error
     - 14.23 to 14.28%
     - faults in signoff run signoff/tap_array.toml
