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
       at +-0.8 FS (tests/test_taps.py, passed). The DC run of the whole modulator at +0.8 FS
       at slow_cold has not been run yet.
   * - 4
     - A tap driver's NMOS on-resistance follows vdd through its gate and moves the held-code
       current by 2.4 mV/V input-referred.
     - medium
     - Every main driver's on-resistance is at most 0.05% of its tap resistor at slow_cold.
     - psrr bench with the DAC held at all ones at every corner, and at all zeros at slow_cold
       once (make psrr-zeros): worst of 50 samples 72.2 dB at typical, 65.3 dB at slow_cold and
       75.3 dB at fast_hot at all ones, and 64.1 dB at slow_cold at all zeros. The centre of
       the held integrator lies within 0.31% FS of the full-scale code at all ones and 0.33% FS
       at all zeros (centre_error row, 0.76% FS or less). Driver sizes were set from an
       on-resistance run at slow_cold (77.5 ohm for 10 um of NMOS, 522 ohm for 10 um of PMOS).
   * - 5
     - The PMOS input pair leaves its tail in triode at slow_cold, which costs bandwidth and
       supply rejection.
     - medium
     - Input pair in weak inversion with its n-well on the common source, rhigh output
       common-mode sense, 36 MHz aim at typical.
     - ota_loop and psrr at slow_cold, with the tail headroom printed: tail headroom (V_SD less its saturation voltage) 0.139 V at slow_cold, unity-gain bandwidth 31.6 MHz there with the real bias cell (3.4 uA). psrr at slow_cold 65.3 dB.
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
     - CPU time of every bench in one CI run: see the CPU table of the README. The wake-up run takes about 19 minutes of CPU at typical with reltol 1e-3 and about twice that at 1e-4, which the corners need, so the plan's 20 minutes is missed (design notes).
   * - 9
     - The OTA current line is short for the resistor capacitance and summing network that
       load it.
     - low
     - 180 uA at typical, and ota_loop carries the real loads.
     - ota_loop at slow_cold and fast_hot with those loads: phase margin 72.2, 74.5 and 68.7 degrees and unity-gain bandwidth 39.1, 31.6 and 46.8 MHz at typical, slow_cold and fast_hot, with the bias cell, the tap array, the summer and the StrongARM as loads.
       The ota_bandwidth_mismatch row, 50 mismatch samples at slow_cold, reads 27.9 MHz and
       falls below 30 MHz in 10 samples, because the OTA current spreads with its bias mirrors.
       It stands in signoff/pending.
