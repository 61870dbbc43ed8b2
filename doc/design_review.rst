.. ============================================================================
.. design_review.rst   review of the plan and its coverage
.. ============================================================================

Design review
=============

1 Method
--------

The plan (block split, sequence, budgets and benches) was reviewed by reading
before any circuit was drawn. The review read the requirements and the plan
only, worked concrete cases through them at the worst corner and recomputed
the budgets. No circuit was simulated for the review itself. A second reading of
the plan added cases S1 and S2. Each fault below has the run that now covers
it, and the result of that run where it has been made.

2 Findings
----------

The table below lists every fault that was shown, in the order found.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - fast_hot, slow mode, +0.97 V input. The MSB trial takes top_p to
       about -0.18 V for 333 ns, the off top switch conducts and the code
       moves by several LSB.
     - high
     - Attenuation capacitor from each top plate to vss (alpha about 0.6)
       holds the top plates at or above 0 V. Top switch at minimum L.
     - adc_dc and adc_wake at +-0.97 V, figure top_min_v
     - Lowest top plate 6.9 mV (tt), 7.7 mV (slow_cold) and 11.8 mV
       (fast_hot, slow mode), CI run, schematic
   * - R2
     - slow_cold, 0.5 V on both inputs. Both devices of a plain
       transmission gate are near threshold, the tracking time constant
       moves by about 3 ns with the signal and the third harmonic reaches
       about -46 dB.
     - high
     - NMOS of each gate bootstrapped to a constant gate drive, PMOS kept in
       parallel. Budget of 0.8 ns at mid-scale and 0.3 ns change.
     - sampler_ron at every corner
     - Gate 105 to 142 ohm at slow_cold, change 36 ohm, time constant at
       most 0.17 ns, signoff sim, schematic
   * - R3
     - Power-down held sample low, which opened the top switches. A
       full-scale conversion then drew about 1 pC from vcm at every entry,
       and the N gates held vref across them.
     - medium
     - In power-down smp_top = sample OR NOT en, the gates are open with
       their bootstrap charged and the drivers are tri-stated.
     - adc_powerdown, entered from conversions of both signs
     - In power-down at fast_hot, vcm draws 0.02 uA and vref 0.02 uA. The
       whole IP draws 1.20 uA (slow mode) and 1.26 uA (fast mode), over the
       1 uA limit and open, CI run, schematic
   * - R4
     - fast_hot, 1.32 V, clk at 24 MHz, en low. The clocked synchroniser
       flip-flops alone draw about 0.78 uA, and d_cosim shows no supply
       current.
     - high
     - One latch-based clock gate on en stops the clock of the logic and of
       the analog part. The power-down bench runs the synthesised logic on
       the kit's cell netlists.
     - adc_powerdown at both speeds
     - as R3; the logic's leakage is most of it (Design failures, section
       4.1)
   * - R5
     - Fast mode, en falls at 10.25 T. The clock stopped but the logic saw
       en two periods later and raised valid on a stale code. A short low
       pulse on en was never seen.
     - medium
     - One enable path. en gates the clock and clears the logic at once,
       an interrupted conversion gives no valid, the clear is released
       through two flip-flops.
     - adc_wake (en interrupts a sampling phase), logic bench (not built)
     - adc_wake met at every corner in both modes (at most 1 LSB), CI run,
       schematic; the logic bench is not built
   * - R6
     - No block formed the N-side complement or passed the trial code, so
       both arrays took the same code and every code read 0 or 1023.
     - medium
     - The logic drives dac_p and dac_n. Logic outputs reach the analog
       part through kit buffer cells, analog outputs to the logic are
       loaded by kit cell inputs.
     - adc_dc
     - adc_dc at tt, 1 LSB (fast) and 0 LSB (slow), CI run, schematic
   * - R7
     - model_sndr and powerdown_current did not fix the mode, so a
       slow-mode run could pass the SNDR row.
     - medium
     - model_sndr at speed 1, powerdown_current at speed 0 and 1.
     - the locked rows
     - rows as locked
   * - R8
     - tt, input pair W L = 2 um2 at L = 0.13 um. Length mismatch and a
       minimum latch give about 10 mV of offset against 6 mV.
     - medium
     - Input pair L of at least 0.5 um as four fingers a side, area rules
       for the latch pairs, delay checked again at slow_cold.
     - comparator_offset (30 samples), comparator_delay at slow_cold
     - Offset sigma 3.21 mV over 30 samples at tt; delay 0.85 ns at
       slow_cold, CI run, schematic
   * - R9
     - The DAC alone draws 5.8 uW on average at 2 MS/s and the sampler's
       gate drive had no line, so the 20 uW split did not add up.
     - low
     - A split of 26 uW with a sampler line, adc_power at full-scale
       inputs of alternating sign.
     - adc_power (power_fast)
     - 18.35 uW at tt (45 uW limit), CI run, schematic
   * - S1
     - The offset search changes the input with alterparam and reset. If
       reset drew new mismatch at every step, each step would test another
       comparator and the sigma would read low (about 5.4 mV for a true
       8 mV).
     - high
     - The search changes the input with alter and never resets, so the
       whole search runs on the one mismatch draw of its run. The deck then
       checks that the same sample decides both ways at the result plus and
       minus 0.2 mV.
     - comparator_offset
     - A two-transistor deck with the tt mismatch library gave the same
       drain current after three resets at one seed and another current at
       another seed, so reset in ngspice 45 keeps the draw and the case does
       not hold here. The search uses alter in any case. Sigma 3.21 mV, CI
       run, schematic
   * - S2
     - Fast mode, slow_cold, input from -0.97 V to +0.97 V. The top plate is
       lifted towards 0.9 V, the top switch saturates and slews for a large
       part of the sampling phase, leaving 1 to 3 LSB.
     - high
     - Top switch sized for the reversal (3 um / 0.13 um). The project's
       own row top_settle holds the top-plate error at the end of a
       fast-mode sampling phase after the reversal to 0.25 LSB at every
       corner. adc_wake steps from -0.97 V to +0.97 V and back.
     - top_settle (own row), adc_wake with -0.97 V and
       +0.97 V consecutive in both directions
     - At slow_cold the error is 57 LSB at 20 ns, 0.75 LSB at 40 ns, 0.008
       LSB at 60 ns and 4e-5 LSB at the end of the phase; top_settle met at
       every corner, adc_wake met, CI run, schematic
