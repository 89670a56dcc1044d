Design review
=============

The plan was reviewed before design work by reviewers who were given only the specification
and the plan. Each finding below has its failing case, its severity, the fix carried by the
plan, and the test or run that covers it with its result so far. Figures come from the
schematic, in signoff sim runs of the benches named, unless the CI run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 38

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and result
   * - 1
     - A NAND SR latch after the PMOS StrongARM releases the decision when the clock falls,
       the edge on which the first chain flip-flop samples it, so every bit can be captured as
       a one at fast corners.
     - high
     - SR latch of two sg13g2_nor2_1, which holds through the reset phase.
     - quantizer bench (StrongARM, NOR latch and the first flip-flop with its real clock load,
       +-1 mV alternating each cycle): 0 capture errors at typical, slow_cold and fast_hot; decisions settle in 0.88, 1.89 and 0.56 ns.
   * - 2
     - A clock running into a sequencer held in reset costs about 3 uA in power-down at
       fast_hot, against 2 uA.
     - high
     - pd stops the clock at the input (sg13g2_inv_1 and sg13g2_nor2_1).
     - powerdown bench at 85 C, with the logic's share printed apart: 0.87 uA at fast_hot and 85 C against 2 uA, of which a copy of the clock path and sequencer on its own supply draws 0.50 uA. typical and slow_cold at 85 C give 0.19 and 0.07 uA.
   * - 3
     - The compensation path's DC gain of 4 makes the integrator clip above 0.7 FS at
       slow_cold and compress the recovered input.
     - medium
     - Input fed forward to the summing node through Rff = Rs/(4 k) = 25 kOhm.
     - The tap script's loop test holds the recovery exact and the integrator within 0.25 FS
       at +-0.8 FS (tests/test_taps.py, passed). The whole modulator (wake-up bench, extracted
       tap array) at +0.8 FS at slow_cold recovers with 0.189% FS error and its integrator peaks
       at 0.085 V, and at -0.8 FS at fast_hot 0.390% FS and 0.095 V (make swing, design notes,
       Whole-modulator runs at the ends of the input range).
   * - 4
     - A tap driver's NMOS on-resistance follows vdd through its gate and moves the held-code
       current by 2.4 mV/V input-referred.
     - medium
     - Every main driver's on-resistance is at most 0.05% of its tap resistor at slow_cold.
     - psrr bench with the DAC held at all ones at every corner, and at all zeros at slow_cold
       once (make psrr-zeros): worst of 50 samples 70.8 dB at typical, 62.6 dB at slow_cold and
       75.4 dB at fast_hot at all ones, and 61.5 dB at slow_cold at all zeros (eight-unit tail,
       signoff sim psrr --samples 50, schematic). The centre of the held integrator lies within
       0.259% FS of the full-scale code at all ones and 0.270% FS at all zeros (centre_error
       row, 0.76% FS or less). Driver sizes were set from an
       on-resistance run at slow_cold (77.5 ohm for 10 um of NMOS, 522 ohm for 10 um of PMOS).
   * - 5
     - The PMOS input pair leaves its tail in triode at slow_cold, which costs bandwidth and
       supply rejection.
     - medium
     - Input pair in weak inversion with its n-well on the common source, rhigh output
       common-mode sense, 36 MHz aim at typical.
     - ota_loop and psrr at slow_cold, with the tail headroom printed (V_SD less its
       saturation voltage), on the OTA with the eight-unit tail and the extracted tap array in
       the CI run of commit c3b2522: tail headroom 0.130 V at slow_cold (0.281 V at typical),
       unity-gain bandwidth 37.42 MHz there with the real bias cell, and psrr 64.0 dB at
       slow_cold, worst of 50 samples.
   * - 6
     - With int_rst high in power-down, each input draws current through the OTA output and
       the summing network, more than the plan stated.
     - medium
     - int_rst is low in OFF. The input current in power-down is printed apart from the
       supply current.
     - powerdown bench prints input_ua beside current_ua: 20.1 uA from each input at fast_hot and 16.4 uA at typical (both at 85 C), apart from the supply current.
   * - 7
     - A power-up with pd low can leave the sequencer in an unused state that never ends.
     - medium
     - pd must be high while vdd ramps, and every unused state or count decodes to OFF.
     - Icarus test of the RTL and the synthesized gates (tests/sequencer), which forces
       every state code and count with pd low: 0 failures, 0 unknown outputs. bias_start
       ramps the supply with the bias enabled on its own: the reference settles within 0.085, 0.109 and 0.110 us at typical, slow_cold and fast_hot, against 1.5 us.
   * - 8
     - The CPU time of one sign-off run misses its aim of 30 minutes.
     - medium
     - Bisection of the psrr operating point in the same run as its ac, typical deck at
       typical only, faults aimed at short benches, taps of a few segments.
     - CPU time of every bench in the CI run of commit c3b2522 (CPU table of the README): 97
       minutes for all the simulator runs of signoff run signoff/gotfir.toml, the longest
       wake-up run 17.6 minutes, and make check 1088 s of wall time on 8 cores. The plan's aim
       of 30 minutes for one sign-off run is missed by the three wake-up runs and the typical
       run, about 17 minutes each.
   * - 9
     - The OTA current line is short for the resistor capacitance and summing network that
       load it.
     - low
     - 180 uA at typical, and ota_loop carries the real loads.
     - ota_loop at every corner with those loads (the bias cell, the tap array, the summer and
       the StrongARM): phase margin 68.5, 71.0 and 64.8 degrees and unity-gain bandwidth 46.0,
       37.4 and 54.6 MHz at typical, slow_cold and fast_hot (eight-unit tail, extracted tap
       array, CI run of commit c3b2522).
       The ota_bandwidth_mismatch row, 50 mismatch samples at slow_cold, read 27.9 MHz at
       first, because the OTA current spreads with the bias cell. With the eight-unit tail the
       worst sample reads 34.3 MHz on the schematic array and 31.9 MHz on the extracted one
       (review of the first circuit, R5).

Review of the first circuit
---------------------------

The first whole-modulator circuit was reviewed on a clean clone: CI run, the wake-up waveform
at typical read, and the README's own example tried. Its findings, with the fix and the run that
covers each:

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and result
   * - R1
     - The whole-modulator transient stops with 'timestep too small' on a rising clock edge at
       every corner (slow_cold at 3.1 us, fast_hot at 11.6 us, make typ VIN=0.25 at 15.6 us),
       and option changes only move the stop.
     - high
     - The bench clock, a pulse source, loses the breakpoint at the end of a rise whenever the
       time point at the start of the rise lands one ulp short of it, and a 1 ns step then
       spans the edge (design notes, Whole-modulator runs at slow_cold and fast_hot). The
       clock is now a list of its corners (scripts/clock.py), held high at five corners in the
       2.4 ns after each rise so that the step stays short through the quantizer's decision,
       which the run at +0.8 FS at slow_cold needed. Every node has 1 TOhm to ground, which
       keeps the solver's ordering sound at ss and -40 C, and the decks factor with KLU.
     - wakeup at all three corners on the extracted tap array, in the CI run of commit
       c3b2522: valid after 3.8955, 3.8958 and 3.8954 us and recovered error 0.169, 0.107 and
       0.239% FS at typical, slow_cold and fast_hot, each run within 17.6 minutes. The typical
       bench completed at -0.75, -0.25, +0.25 and +0.75 FS at typical (0.272, 0.093, 0.085 and
       0.263% FS, make levels), and the wake-up bench at +0.8 FS at slow_cold (0.189% FS) and
       -0.8 FS at fast_hot (0.390% FS, make swing).
   * - R2
     - The leaf schematics of the OTA, the StrongARM and the bias reference are label grids
       typed out from device lists, so the circuit can't be read from them.
     - medium
     - The three cells are drawn in xschem with wires, supplies at top and bottom and the
       differential halves mirrored. Their device lists went.
     - scripts/compare_cells.sh: netgen matches each drawn netlist with the generated one
       uniquely (45, 13 and 19 devices), and ota_loop, quantizer and bias_start give the same
       figures on both. doc/ota_schematic.png shows the OTA.
   * - R3
     - psrr with the DAC at all zeros ran 4 samples at slow_cold, not 50.
     - low
     - make psrr-zeros runs 50 samples there.
     - 61.5 dB worst of 50 at slow_cold (sample 31, make psrr-zeros on the OTA with the
       eight-unit tail, schematic), against 50 dB; centre error 0.270% FS (sample 29), against
       0.76% FS.
   * - R4
     - cm_loop broke the loop at the vcm pin and read 2 to 3.5 degrees high.
     - low
     - cm_loop copies the OTA from the netlist under test with the gate of its common-mode pair
       on a port of its own, and breaks the loop there with voltage and current injection.
     - 72.39, 72.43 and 69.93 degrees at typical, slow_cold and fast_hot, and 69.21 degrees
       worst of 50 samples at fast_hot (sample 7), on the OTA with the eight-unit tail (signoff
       sim cm_loop, schematic), against 60 degrees.
   * - R5
     - The unity-gain bandwidth had 5% margin at slow_cold (31.6 against 30 MHz) before
       crossings and mismatch.
     - medium
     - Measured over the crossings and 50 mismatch samples. Mismatch took slow_cold to 27.9 MHz
       in its worst sample, because the OTA current follows the bias cell's spread (5.1% of
       the 5.15%). The tail grew from six to eight units and the fixed first-stage loads from
       two to three, which raised slow_cold from 31.6 to 38.8 MHz at 235 uA at typical.
     - ota_loop, worst of 50 samples at slow_cold (ota_bandwidth_mismatch row): 31.91 MHz on
       the extracted tap array in the CI run of commit c3b2522, and 34.3 MHz on the schematic
       array. At the crossings on the extracted array, worst of 50: 36.6 MHz at ff with wcs
       passives and 63.4 degrees at ss with bcs passives (signoff sim ota_loop --samples 50 of
       the crossings configuration). The least bandwidth margin, crossings and mismatch
       included, is therefore 1.91 MHz (6%), at slow_cold over 50 samples on the extracted
       array. On nominal devices it is 7.42 MHz (25%) at slow_cold and 10.46 MHz (35%) at the
       crossings.

Review after sign-off
---------------------

The signed-off modulator was reviewed on a clean clone: CI run on a machine with a second load,
the tap array extracted with wire resistance, the model compared with an ideal discrete-time
loop, and the README's first example tried as a new user would. Its findings, with the fix and
the run that covers each:

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and result
   * - S1
     - The array extracted with wire resistance missed the tap weight row: worst weight error
       0.57, 0.66 and 0.70% at slow_cold, typical and fast_hot against 0.5%, Rin 25.22 kOhm
       for 24.93 kOhm. Single vias on 0.3 um joints, 0.3 um Metal2 virtual-ground rows fed
       from opposite ends, and vgn took 16.2 fF from the joints of tap p0.
     - high
     - Array redrawn: 1 um Metal2 joint rows, two by two cuts at every joint, tap end and
       riser, 5 um Metal5 virtual-ground rows with their pins at the centre, vss shields
       between the rows and beside every virtual-ground stub (design notes, Tap array with
       wire resistance). make layout-rc extracts it with wire resistance outside CI.
     - make layout-rc (extracted layout with wire resistance): worst weight error 0.096,
       0.111 and 0.120% at typical, slow_cold and fast_hot against 0.25%, Rin 24.937 kOhm,
       worst mirror coupling 0.133 fF against 1 fF. make wakeup-rc at typical: valid
       3.896 us, 0.140% FS, 0.337 mW. CI keeps the capacitance-only extraction: in the CI run of commit 21cea50, tap_array ended in SIGNOFF PASS with a worst weight
       error of 0.027, 0.039 and 0.035%, and the planted segment fault was caught at 14.24 to
       14.28%.
   * - S2
     - No circuit noise in any figure: no .noise run, and the model's SNDR held quantization,
       jitter and supply noise only.
     - medium
     - noise bench: .noise of the held integrator with its real network, referred to the
       source behind the 50 ohm resistors, 228.9 Hz to 10 kHz. Own row input_noise at
       40 uV rms (a quarter of the model's in-band noise power at slow_cold, which costs
       1 dB). The model adds the fitted density at the input as a seeded sequence.
       tests/test_resistor_noise.py holds one rppd and one rhigh to 4kTR.
     - noise bench in the CI run of commit 21cea50 (schematic, extracted tap array): 12.20, 11.00 and
       12.90 uV rms at typical, slow_cold and fast_hot against 40 uV rms. The model's SNDR with
       that noise is 73.50, 70.33 and 71.20 dB. tests/test_resistor_noise.py passes (4kTR to
       within 0.1%).
   * - S3
     - The whole-modulator runs took 17.6 to 22.7 CPU minutes alone and 40 to 50 minutes of
       wall time on a loaded machine, against time-outs of 45 and 50 minutes. typical_function
       was ended by its time-out.
     - medium
     - Profiled (87% device evaluation, the sequencer's 564 transistors 48% of it). The
       sequencer's core now runs in Icarus through d_cosim from the flow's routed netlist,
       its four output buffers on transistors. The wake-up command runs the core alone on
       transistors for its supply current and checks that valid agrees within a quarter
       period. The power-down bench keeps the routed sequencer on transistors (design
       notes, Cost of the whole-modulator runs).
     - In the CI run of commit 21cea50, on 8 cores shared by every bench: the wake-up command took
       at most 10.5 minutes at a corner (its transistor run 8.8 to 9.1 minutes of CPU), the
       typical bench 9.6 minutes and the power-down bench 2.6 minutes, against time-outs of 50,
       45 and 30 minutes. The wake-up command alone on an idle machine at typical took
       11.1 minutes of CPU (commit ad38e34). valid agreed with the core's own transistor run at
       every corner.
   * - S4
     - make typ VIN=0.25 PD=0 stopped at once on a fresh clone for want of the GDS, then ran
       40 minutes silent and printed no recovered input. No make help, no message for a
       missing PDK_ROOT, JOBS ignored by make layout and make signoff, make figures needing
       tools that nothing installs, and tracked generated files rewritten by a fresh clone.
     - medium
     - make typ builds the netlists and the GDS first, prints a line as each phase starts and
       the recovered input with its error and level at the end. make help lists the targets
       with their times. scripts/need.sh stops with the name of a missing kit, tool or Python
       module. JOBS reaches every signoff call. .ci/run installs rsvg-convert and pngquant.
       Generated files are written under build/generated and copied only when they change.
     - tests/test_make.py (need.sh with PDK_ROOT pointing at nokit, a fresh clone that
       rewrites nothing). On a fresh clone of commit 21cea50, make typ VIN=0.25 PD=0
       built the netlists and the GDS, printed a line at each phase and
       ended with recovered_fs = 0.249133 and error_pct_fs = 0.0867 at VIN=0.25 FS, in
       11.8 minutes, and git status showed no tracked file changed.
   * - S5
     - The model's supply term was twice too large (+-80 mV held at 20 dB moved the recovered
       input by +-0.02 FS, not +-0.01), and the SNDR routine left 16 of 262 band bins
       unscaled, so white noise read 0.27 dB low.
     - low
     - The noise gain of 2 applies to the offset alone. The routine scales the mean of the
       counted bins to the whole band.
     - tests/test_model.py holds +-80 mV at 20 dB to +-0.01 FS, and tests/test_spectrum.py
       reads an impulse, whose windowed spectrum is flat, exactly. Both pass.
   * - S6
     - At +0.8 FS at slow_cold, a run without the clock holds left its pattern at 22.8 us for
       19 cycles of ones and reached 0.414 V differential, with no cause found. No row judged
       the integrator's swing or the runs of equal decisions.
     - medium
     - Rerun with the quantizer, clock gate, chain and integrator saved: the first chain
       flip-flop's output flipped in one 1.07 ns step with its clock low, and the cell alone
       at slow_cold holds its bit at 10 ps and 10 ns steps, so it was the solver and no block
       stalled (design notes, Whole-modulator runs at slow_cold and fast_hot). Own rows on
       the wake-up run at every corner: integrator_swing (peak after valid within the
       plan's 0.08 V) and decision_runs (longest run of equal decisions within the model's
       plus one).
     - In the CI run of commit 21cea50: integrator_swing 60.2, 46.0 and 63.2 mV at typical, slow_cold and
       fast_hot against 80 mV, and decision_runs 1 at every corner (longest runs 3, 3 and 4
       against the model's 3, 3 and 4).
   * - S7
     - The design notes and the comment in signoff/gotfir.toml said that each extracted rppd
       body was a net joined only by capacitors. All 172 bodies are on vss.
     - low
     - Both corrected. The 1 TOhm shunts stay for the stacked standard-cell nodes at slow_cold,
       where an sg13g2_dfrbp_1 alone needs gmin stepping for its operating point.
     - Read in both extracted netlists of the redrawn array: every rppd body on vss. The
       quantizer bench at slow_cold gives the same figures with and without the shunts (72 s
       against 98 s).

Review of the changed plan
--------------------------

After the changes above, the plan with the redrawn array, the noise row and the co-simulated
sequencer was reviewed from the specification and the changed plan alone, by working concrete
cases through it:

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and result
   * - C1
     - A wake-up bench budgeted at 14 minutes for its whole-modulator deck runs over 14
       minutes as a command, since the sequencer's own run, the block decks and the model
       come after it.
     - medium
     - The deck runs in about 12 CPU minutes, and the whole command is measured in CI, where
       no bench shares results with another.
     - In the CI run of commit 21cea50, the whole wake-up command took at most 10.5 minutes at a corner,
       against a time-out of 50, and 11.1 minutes of CPU alone at typical.
   * - C2
     - Co-simulation hides the sequencer's timing at the power-down release and the hold of
       run against the clock gate.
     - medium
     - The wake-up command runs the routed core on transistors at each corner and stops if
       valid differs by more than a quarter period from the co-simulated run. The power-down
       bench keeps the routed sequencer on transistors.
     - Every wake-up run of CI makes that check (valid at 3.7957, 3.7958 and 3.7956 us in the CI run of commit 21cea50, each within a quarter period of the core's own run). Only the bench's one release point,
       205 ns in the high half of the clock, is simulated.
   * - C3
     - The swing row's window and assumption: if it started at release, the reset transient
       would set it.
     - medium
     - The window starts at valid, 8 cycles after int_rst is released. The model's peak at the
       clock edges is printed beside the transistors' (model_x_edge_peak_v), but no row holds
       the two together, since they differ by up to 8 mV at slow_cold. Coefficient faults are
       caught by the SNDR row instead.
     - In the CI run of commit 21cea50, the transistors' peak at the clock edges was 59.1, 45.1 and 61.8 mV
       against the model's 58.8, 52.3 and 62.8 mV at typical, slow_cold and fast_hot, and
       the integrator_swing row read at most 63.2 mV. The planted fault comp_taps_reversed
       took the SNDR to 50.84 dB at slow_cold against 56 dB.
   * - C4
     - The run-length row catches only lost or stalled decisions and instability, not a small
       coefficient error.
     - low
     - It is kept as that guard, and the planted fault comp_taps_reversed is caught by the
       SNDR row.
     - The rerun of the +0.8 FS excursion (19 cycles against the model's 9 plus one) would
       fail it. In the CI run of commit 21cea50, decision_runs read 1 at every corner, and
       comp_taps_reversed was caught by the SNDR row (50.84 to 51.57 dB).
   * - C5
     - The wide virtual-ground rows add capacitance (96 to 160 fF), which lowers the loop
       bandwidth.
     - medium
     - ota_loop simulates the extracted array, so the bandwidth rows see the new load.
     - In the CI run of commit 21cea50 on the redrawn array: unity-gain bandwidth 37.26 MHz at slow_cold,
       31.78 MHz in the worst of 50 mismatch samples (sample 29), phase margin 64.78 degrees
       and common-mode phase margin 69.50 degrees at fast_hot.
   * - C6
     - The noise on vref is not held by any row.
     - low
     - The datasheet states the vref noise that costs 1 dB of SNDR in the model at slow_cold,
       found by scripts/vref_noise.py from probes that lose 4 dB or more.
     - The datasheet's noise section: 1360 nV/rtHz (136 uV rms) from scripts/vref_noise.py on
       the block figures of the model bench at slow_cold in the CI run of commit 21cea50
       (model). No row holds it.

Review of the integrator before drawing
---------------------------------------

Before the OTA and int_cap were drawn, the integrator was read again on commit b7fedb9 from
operating points and loaded gain of single runs of the OTA with the real bias cell, and of the
bias cell loaded two ways:

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and result
   * - I1
     - The second-stage cascode kept 6 mV over saturation at fast_hot, and with an output at
       0.3 V M11 sat in triode (vds 0.076 V against vdss 0.159 V). The loaded gain fell from
       61.8 dB at the centre to 60.2 dB with each output 0.1 V off it. The cascode gate came
       from a 0.5/1 um diode, which does not follow M5's saturation voltage.
     - low
     - A replica stack for the cascode gate (M10 at M11's current density on M10B in triode),
       wider M5/M6 and M11/M12 for a lower vdss, and 8/8 um fixed loads for first-stage gain.
       A margin of 50 mV on each of M5, M6, M11 and M12 at the outputs' ends is out of reach:
       PSP's vdss floor of 0.111 V at 27 C and 0.134 V at 85 C needs 0.32 and 0.37 V under a
       0.3 V output (design notes, Cascode headroom, three attempts). It stays on the pending
       list with its best figure, and the loaded gain is held instead.
     - ota_loop prints the least loaded gain of the centre and both offsets, and the own row
       ota_loaded_gain holds it at 62 dB or more: 62.27, 67.22 and 70.05 dB at fast_hot, typical and slow_cold in the CI run of commit 5ee3ecb, every block that is drawn extracted. Margins on the schematic OTA at the
       outputs' ends: 0.005, 0.012 and -0.030 V at slow_cold, typical and fast_hot.
   * - I2
     - bias_start loaded the reference with one 4/1 um diode where the OTA's mirrors hold about
       372 um2, so the OTA's supply took three to four times the bench's figure to settle,
       and that is what the BIAS state waits for.
     - low
     - bias_start carries the OTA held as in BIAS and prints start_us, the later of the
       reference and the OTA's supply within 5%, and ready_us. BIAS is twice the slowest
       start_us of the three corners.
     - In the CI run of commit 5ee3ecb: start_us 0.461, 0.514 and 0.477 us and ready_us 0.919, 1.253 and 0.663 us at typical, slow_cold and fast_hot, and BIAS is 11 cycles (1.1 us, twice 0.514 us). Data-valid came at 2.8958 us at worst, against 3.7958 us before.
   * - I3
     - The unity-gain bandwidth over mismatch was 31.91 MHz at slow_cold (sample 29), 6% over
       30 MHz, and drawing the OTA and int_cap would add load.
     - medium
     - The bias core's M1, M2, M7 and MS2 on a 16/2 um unit and M3/M4 at 8/4 um, four times the
       gate area, following the split of the current spread in the design notes (OTA
       bandwidth over mismatch).
     - ota_loop, worst of 50 samples at slow_cold (ota_bandwidth_mismatch row): 36.53 MHz (sample 29) in the CI run of commit 5ee3ecb with the tap array, int_cap and the OTA extracted, against 33 MHz sought and 30 MHz in the row. The current sigma fell from 9.0 to 5.1 uA.
   * - I4
     - The OTA schematic was a strip 4540 wide and 960 high, with notes printed over each other.
     - low
     - Redrawn in two rows, the signal path above and the bias and common-mode feedback below.
     - doc/ota_schematic.png (make figures): no note over another. The netlist of the redrawn
       schematic matches the intended one in netgen (scripts/compare_cells.sh).

Review of the drawn integrator's plan
-------------------------------------

The changed plan (the OTA's new second stage, cascode reference and common-mode pair, the
larger bias core, the new bias_start and BIAS state, and the drawn integrator) was then reviewed
from the specification and the plan with those changes alone, by working concrete cases through
it:

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and result
   * - D1
     - BIAS was cut to 13 cycles, twice the slow_cold figure, while fast_hot started slowest
       (0.735 us, 1.77 times within 13 cycles), and the ff, 1.08 V, 85 C crossing and
       mismatch were not run.
     - medium
     - The crossings were run and showed the larger core starting slowly when hot (reference
       0.906 us at fast_hot_low). The start-up pull-up MS1 went from 20 to 5 um, which keeps
       the kick on until the core is near its final current. BIAS is twice the slowest start
       of the three corners, 11 cycles.
     - bias_start at the crossings (make crossings configuration, signoff sim): OTA supply within 5% in 0.542 us at fast_hot_low and 0.489 us at slow_cold_bcs, and in the CI run of commit 5ee3ecb at most 0.514 us at the three corners, so 11 cycles hold 2.03 times the slowest. Mismatch of the start-up was not run.
   * - D2
     - bias_start held the OTA's inputs at vcm through 25 kOhm, where BIAS parks every tap at vss,
       and readiness by supply current alone settles before the output common mode and the
       NMOS bias lines.
     - medium
     - The OTA carries the tap array with every driver parked and +0.5 FS from 50 ohm, and
       ready_us adds the output common mode within 5 mV and vcasc and nbias within 1%. The
       differential output is left out, because the DAC moves it in FILL.
     - In the CI run of commit 5ee3ecb, ready_us 0.919, 1.253 and 0.663 us at typical, slow_cold and fast_hot, under the 1.9 us of BIAS and FILL, and the wake-up run met every row at all three corners.
   * - D3
     - The common-mode pair at 4/1 um raised its source-gate voltage, leaving the tail MC0
       at slow_cold with little headroom.
     - medium
     - The pair is 8/1 um in two fingers: 53 mV over saturation for MC0 at slow_cold
       (schematic), and the common-mode loop is still slowed enough for its margin.
     - cm_loop in the CI run of commit 5ee3ecb: 70.5, 71.3 and 67.5 degrees at typical, slow_cold and fast_hot on the extracted OTA; psrr worst of 50 samples 65.2 dB at slow_cold.
   * - D4
     - The sense node's 250 kOhm with the rhigh bodies' capacitance adds a pole near the
       common-mode loop's crossing.
     - low
     - CSP and CSN (0.29 pF cap_cmim) already bypass each sense resistor, and the extracted
       OTA carries the bodies' and the wiring's capacitance.
     - cm_loop on the extracted OTA: 70.5, 71.3 and 67.5 degrees at typical, slow_cold and fast_hot in the CI run of commit 5ee3ecb, and 64.1 degrees at slow_cold_bcs at the crossings (every drawn block extracted).
   * - D5
     - The CPU budget of one signoff run and the longest whole-modulator command could pass
       their limits with three extracted blocks.
     - medium
     - Measured in CI, where no bench shares results with another.
     - In the CI run of commit 5ee3ecb, make check took 1103 s on 8 cores and the benches of signoff/gotfir.toml about 106 minutes of single-threaded runs before the faults. The longest whole-modulator runs took 13.5 minutes (wakeup, time-out 50) and 13.0 minutes (typical, time-out 45), within a third of each.
   * - D6
     - The 62 dB gain row had 0.2 dB of margin at fast_hot, and M10B (0.18 um2) moved cascp
       almost one for one with its threshold.
     - low
     - M10B at 1.2/1.2 um, eight times the area. The row stays at 62 dB, the figure that the
       cascode was widened for.
     - ota_loaded_gain 62.27 dB at fast_hot in the CI run of commit 5ee3ecb. Mismatch of the gain was not run.

Datasheet
---------

The datasheet of the signed-off macro was read against the README's wake-up table:

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and result
   * - T1
     - Rows judged at typical alone printed one figure as minimum and maximum: active power
       0.3375 mW, while fast_hot draws 0.482 mW.
     - low
     - One figure prints once, beside "typical only", and the other corners' power follows with
       no limit.
     - tests/test_datasheet.py passes.
