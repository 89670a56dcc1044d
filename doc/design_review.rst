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
