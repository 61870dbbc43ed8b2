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
     - sampler_ron at every corner; the model tracks through the gate
       resistance at eleven levels; make sine-run compares the front end
       with the model on a near-Nyquist sine at slow_cold
     - Gate 105 to 142 ohm at slow_cold, change 36 ohm, time constant at
       most 0.17 ns, signoff sim, schematic. Sine run at slow_cold:
       effective tracking time constant 1.361 ns on the transistors against 1.339 ns in the model, held values within 0.063 LSB (make sine-run, sampler extracted); model SNDR 58.79 dB
       at slow_cold (model_sndr, CI run). With a bootstrap capacitor ten
       times too small the model's SNDR falls to 44.6 dB (planted fault)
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
     - adc_wake (en interrupts a sampling phase), logic_bench (en dropped
       in each of the 12 cycles and as a pulse shorter than a period, both
       modes)
     - adc_wake met at every corner in both modes (at most 1 LSB), CI run,
       schematic; logic_bench 0 failures (model in Icarus, CI run)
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

3 Review of the first cut and of revision 2
-------------------------------------------

The first cut was reviewed by reading its netlists, benches and CI records,
with short block simulations at one corner. Revision 2, which puts the logic
behind a supply switch, was reviewed against the first cut with short runs
of its logic behind a header and clamp. The table below gives each finding,
its fix and the run that now covers it. Results are from signoff sim on the
schematic with the extracted comparator unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - F1
     - tt, fast mode. The NAND decision latch loads the comparator outputs
       with a capacitance that depends on its state, so the threshold
       moves about 0.5 mV towards the previous decision (0.9 mV at
       fast_hot) and gives four 1-LSB errors in adc_dc.
     - high
     - Two minimum inverters on each comparator output inside the block.
       comparator_offset searches from both latch states with a 12 uV
       step and prints the hysteresis.
     - the hysteresis row (own row, 0.108 mV, every corner, both modes,
       from adc_dc's block runs); adc_dc at tt
     - Hysteresis 0.49 to 0.53 mV before the fix (30 samples, tt, fast
       mode, schematic), 0.006 mV after it on the schematic, which is half
       the search step, and 0 mV on the extraction at every corner and
       crossing (CI run and make crossings). adc_dc at tt: 0 LSB in slow mode, one code 1
       LSB above ideal in fast mode, explained in Design failures,
       section 1.3
   * - F2
     - fast_hot, 1.32 V. smp_bot_b falls before smp_bot rises, so cap_bot
       is released early and dragged to -0.36 V, and bootstrap devices see
       up to 1.64 V.
     - medium
     - The sampler orders its own phases from smp and a 0.4 ns delayed
       copy: cap_bot is released after boot is up, cas after boot has
       fallen.
     - sampler_stress (own rows, 1.32 V and 0.3 V, every corner and the
       crossings)
     - Junction bias met everywhere (at most 0.24 V). Device voltage met
       at tt and slow_cold, missed at fast_hot with 1.41 V and at both
       crossings at 1.32 V, where plate
       undershoot meets a PMOS gate at vdd (Design failures, section 5.4);
       open
   * - F3
     - The offset search always started from one latch state, and every
       adc_dc input lies mid-code, so up to 0.5 LSB of systematic error
       could not show.
     - medium
     - The search from both latch states (F1), and every non-zero code
       error at tt explained in Design failures. The model carries the
       threshold of each latch state, and a code-density record of the
       model shows what eight points cannot.
     - the hysteresis row (from adc_dc's block runs), adc_dc with the
       model, make density
     - Hysteresis as F1. The one code error left in fast mode at tt is
       traced to a carry about 0.3 LSB closer than ideal at code 15 to 16
       (Design failures, section 1.3). Code density of the model at
       slow_cold: DNL +0.40 and -0.40 LSB, INL +0.35 and -0.28 LSB, no missing codes (make density)
   * - F4
     - top_min_v was judged at +-0.97 V only. At +-1.0 V the MSB trial
       takes the top plate to about -2 mV at tt and slow_cold.
     - low
     - Attenuation capacitor from 32.5 um to 33.5 um square, alpha 0.555.
     - top_floor (own row, at least 0 mV at +-1.0 V, every corner, both
       modes, and the crossings)
     - 7.65 mV at tt, 8.50 mV at slow_cold and 11.94 mV at fast_hot (CI
       run); 2.53 mV at the crossing ss, -25 C, 1.32 V (make crossings)
   * - F5
     - slow_cold, fast mode. Comparator noise and hysteresis leave about
       2 dB of margin on the 55 dB SNDR; fast_hot is worse and is not
       sampled by the locked row.
     - medium
     - F1's fix recovers the hysteresis part. The model's SNDR is recorded
       at all three corners beside the locked row.
     - model_sndr at slow_cold in CI, at tt and fast_hot by signoff sim
     - Model SNDR 58.79 dB at slow_cold (CI run), 58.07 dB at tt and 57.41 dB at fast_hot (signoff sim), all in fast mode; fast_hot is the worst corner and keeps 2.4 dB of margin
   * - B1
     - After a wake the unreset code flip-flops read 1023 until the first
       valid, and the d_cosim view keeps the old code.
     - medium
     - The code register is cleared by rst_n AND en_logic in the RTL and
       both views.
     - logic_wake (mismatches of code and valid), logic_bench
     - 0 mismatches at every corner and crossing. A fault that undoes the
       fix is not caught there, because the clamped flip-flops start at 0
       in ngspice. logic_bench checks that code reads 0 from a wake until
       the first valid; a copy of sar_logic whose code register is cleared
       by rst_n alone gave 2101 failures (run by hand, not a planted fault)
   * - B2
     - A decoupling capacitor sized at slow_cold gives 44 mV of droop at
       fast_hot.
     - medium
     - About 35 pF of PMOS gate capacitance on vdd_logic, sized at
       fast_hot; en_logic delay sized at slow_cold.
     - logic_wake (own row: droop at most 30 mV) and logic_rail (own
       row: margin at least 0 ns)
     - Droop 22.1 mV at fast_hot, 12.0 mV at slow_cold; margin at least
       2.11 ns (crossing ss, -25 C, 1.32 V)
   * - B3
     - On wake the clamped logic holds sample low, so smp_top opens the top
       switches and all drivers turn on with every bit at 0; top_p reaches
       -0.26 V.
     - medium
     - smp_top, smp_bot and drv_en are gated on en_logic.
     - logic_wake, adc_wake (adc_powerdown judged the code after its wake
       until D2)
     - Wake code error 0 LSB after power-down at fast_hot in both modes
   * - B4
     - adc_powerdown with the logic as gates took 16 to 21 minutes a run.
     - medium
     - adc_powerdown runs the d_cosim view, and logic_wake measures the
       clamped logic's current with the gates at fast_hot.
     - adc_powerdown, logic_wake
     - 0.468 uA (fast) and 0.380 uA (slow) at fast_hot in the CI run,
       with 0.082 uA in the clamped logic and its switch counted inside;
       at most 372 s a run
   * - B5
     - A static CMOS rail sense trips near half the rail at slow_cold.
     - low
     - en_logic comes from a delay only.
     - logic_rail (margin)
     - as B2

4 Review of the model, flow and datasheet landing
-------------------------------------------------

The landing with the drawn comparator, the model and the logic's flow was
reviewed by reading its sources and records and by a CI run on a clean
clone. The table below gives each finding, its fix and the run that now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - M1
     - comparator_offset at tt, 30 samples. The offset sigma is 5.40 mV on
       the extraction against 3.19 mV on the schematic, with a 6 mV limit
       and a 4 mV budget, and the cause is not known.
     - high
     - A vdd shield track between the two tracks of every pair split
       across the axis, risers that span both nets, a 5u output reset,
       and the clock drivers, tails and output inverters resized for the
       drawn wiring (Design failures, sections 3.6 and 3.7).
     - comparator_offset (30 samples, tt, extracted) in CI, the split by
       device group in Design failures, section 3.6
     - The split found the input pair's share equal on the schematic and
       the extraction (1.74 and 1.78 mV) and the shares of the output
       reset and latch NMOS 1.7 to 2 times larger on the extraction,
       because wiring between di_p and di_n lowered the gain before the
       latch. After the fix 3.09 mV extracted and 2.50 mV on the
       schematic, delay 1.58 ns at slow_cold and 1.83 ns at slow_hot, noise
       at most 0.392 mV, hysteresis 0 mV (CI run at e1e87dc)
   * - M2
     - model_match at tt in fast mode and at fast_hot in both modes differs
       by 1 LSB, each at a residue of half an LSB.
     - medium
     - The model takes the comparator's threshold without mismatch at its
       corner, from both latch states. Kickback through the drivers, the
       charge of the opening top switches and the input-dependent delay
       were measured and carried in a copy of the model.
     - adc_dc (transistors and model) at every corner in both modes
     - The copy still differed by 1 LSB in the three cases and added about
       70 CPU minutes to CI, so it did not land (Design failures, section
       7.4). In the CI run at e1e87dc, 1 LSB at tt in both modes, at slow_cold
       in fast mode and at fast_hot in both modes, and 0 LSB at slow_cold
       in slow mode; the row is met and the aim of 0 LSB is not
   * - M3
     - .ci/run with the system's python3 first on PATH stops at pip
       (externally managed environment).
     - medium
     - NumPy and pytest go into a virtual environment under build/, which
       the Makefile puts first on PATH for every recipe.
     - .ci/run on a clean clone with an empty HOME
     - CI run at e1e87dc with the distribution's python3 (3.13) first on
       PATH: exit 0. The set-up and the tests with the usual python3
       first: make venv and make test passed (99 tests) on a clean clone
       with an empty HOME; the whole CI was not run a second time
   * - M4
     - The sampler's own 1.32 V row is stricter than the kit and was missed
       at 1.41 V after three attempts.
     - low
     - The 1.32 V row carries its three attempts as out of reach and stays
       printed. Rows at the kit's 1.6 V limit were added for VGS, VGD and
       VDS and for the bulk terms. The bulk row then failed at 2.115 V
       (bootstrapped NMOS on the substrate), and those NMOS now stand in an
       isolated p-well on cap_bot (Design failures, section 5.5).
     - sampler_stress at every corner (sampler_device_soa,
       sampler_bulk_soa, sampler_junction_v), extracted sampler
     - 1.41 V against the kit's 1.6 V for both rows at fast_hot, junction
       bias at most 0.235 V (CI run at e1e87dc). At the four crossings at
       most 1.427 V (make crossings). The 1.32 V row stays printed as
       unmet at 1.41 V
   * - M5
     - The logic's inrush at a wake is not printed, the README calls the
       project's sampler_device_v a locked row, and the planted fault
       latch_tail_clk is near harmless by design.
     - low
     - logic_wake prints the peak current and charge from vdd at a wake at
       every corner, and the datasheet gives them beside the wake latency.
       The README names sampler_device_v as the project's own row.
       latch_tail_clk stays a listed miss.
     - logic_wake (wake_peak_ma, wake_charge_pc)
     - Inrush at a wake 12.7 mA and 33.3 pC at tt, 9.1 mA and 26.5 pC at
       slow_cold, 16.4 mA and 40.8 pC at fast_hot (CI run at e1e87dc).
       latch_tail_clk missed in the same run

5 Review of revision 3
----------------------

Revision 3 adds a self-timed mode and draws every block of the conversion
path. It was reviewed against the specification and the landed design with
short single-block runs. The table below gives each finding and the run
that covers it. The sampler and the top switch are drawn and their rows
run. The drawn arrays, drivers and decision latch, and the self-timed mode,
are not built yet, so the runs that cover their findings have not been
made.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R3-1
     - A 1.14 um DAC unit is below the kit's smallest MIM area (MIM.f), and
       the kit's Magic generator draws no MIM below 2.0 um.
     - high
     - Units of 1.15 um square, painted by the script, with the array's
       netlist written again for that size. The attenuation capacitor in
       pieces of at most 30 um.
     - DRC and LVS of the drawn array's configuration
     - not yet run: the arrays are not drawn
   * - R3-2
     - The drawn array raises alpha to about 0.566, and the top-plate floor
       at full scale falls below 0 V at the crossing ss, -25 C, 1.32 V.
     - medium
     - The attenuation capacitor sized from the extracted unit and
       top-plate capacitance, so that alpha stays at most 0.555.
     - top_floor on the extracted arrays at every corner and at that
       crossing
     - not yet run: the arrays are not drawn. top_floor on the schematic
       arrays with the drawn sampler and top switch: at least 7.98 mV at the corners (CI run at e1e87dc) and 2.96 mV at
       ss, -25 C, 1.32 V (make crossings)
   * - R3-3
     - The td delay does not recover between bit cycles, so ten cycles take
       244 ns at slow_cold, at 0.47 pJ a cycle.
     - high
     - A td one-shot that resets within the shortest low time of clk_bit,
       at most 0.1 pJ a bit cycle.
     - the bit_timer bench over 11 cycles at every corner, adc_power in
       self-timed mode
     - not yet run: the self-timed mode is not built
   * - R3-4
     - td leaves out the MSB cycle's sampling chain and shortens at
       1.32 V, about 3 LSB short at the crossing ss, -25 C, 1.32 V.
     - medium
     - td covers the MSB cycle and is sized at the worse of slow_cold and
       that crossing, or runs from vref.
     - msb_settle at every corner and at that crossing
     - not yet run: the self-timed mode is not built
   * - R3-5
     - CI took 1,947 s on 8 cores and about 185 CPU minutes, and revision 3
       adds runs and drawn blocks to every converter run.
     - medium
     - A budget of 150 CPU minutes, a CI-time line for each addition, and
       speed-ups of the converter decks that change no result.
     - the run times table of the README, from the run folders of the CI
       run
     - 189.6 CPU minutes and 1969 s of wall time in the CI run at
       e1e87dc, so both aims are missed with the sampler and top switch
       drawn. The speed-ups that were tried either failed a run or moved a
       figure (Design failures, section 1.4), and the item stays open
   * - R3-6
     - The ready margin was judged at the logic's port, ahead of two gates
       and the flip-flops' set-up time.
     - low
     - The bit_timer bench measures the lead of cmp at the logic's ports,
       and the flow takes it as the input delay of cmp.
     - the bit_timer bench and the flow's setup slack
     - not yet run: the self-timed mode is not built
   * - R3-7
     - dac_driver is one subcircuit with a scale parameter, so drawn cells
       of scales 2 to 16 fail LVS. A 200 ns conversion budget left nothing
       for the host's set-up. The first self-timed conversion begins at the
       fourth falling edge of clk.
     - low
     - Five driver subcircuits, a 180 ns conversion budget, and the
       datasheet's self-timed timing from the fourth edge.
     - LVS of the drawn drivers, the self-timed conversion time row
     - not yet run: the drivers are not drawn and the self-timed mode is
       not built

6 Review of the drawn front-end landing
---------------------------------------

The landing with the drawn sampler and top switch was reviewed by reading
the sampler, the top switch, their benches, the structure of CI and a
rerun of its CI on a clean clone, with short single-block runs. The table
below gives each finding, its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - D1
     - A copy of the sampler with the NWell ring's only tie to vdd
       removed still matched its schematic (49 devices, 16 ports), because
       no device has a terminal on the deep n-well, and the pending row
       that blamed the sign-off tool for the missing isolbox was not
       checked against its help.
     - medium
     - The kit's isolbox was put in a copy of the schematic, with its
       recognition layer and text drawn and the extraction named by the
       cell's extracted key. The sign-off's layout match refused it ("XISO
       uses isolbox, which is neither a defined subcircuit nor a device of
       the kit"), and the kit's KLayout deck extracted its deep n-well
       terminal on nBuLay alone, so the isolbox is not in the sources and
       the pending row quotes both. The layout rule script now follows
       each deep n-well to a labelled net and stands in. sampler_stress
       prints the well's own junctions.
     - the planted fault sampler_ring_tie, aimed at the layout match and
       at the layout rule script; sampler_junction_v
     - In the CI run at 24e1aa0 the fault is missed by the layout match
       (listed) and caught by the layout rule script ("NWell reaches no
       label"); the clean sampler reports "NWell on vdd". Junction bias at
       most 0.235 V, the well's own junctions reverse-biased by at least
       66 mV. The isolbox stays a 'tool:' item in signoff/pending
   * - D2
     - CI at 185 CPU minutes against 150, with the same operating points
       simulated twice: adc_dc and model_match at tt, logic_wake rerun by
       its fault, the block runs of the logic bench, both modes in every
       model run, both latch states in every offset sample.
     - medium
     - adc_dc is one command bench (transistors, then the model), which
       also gives the hysteresis of its block runs. logic_rail carries the
       rail margin and its fault, the logic bench runs on ideal parameters
       written in the project, each model run characterises its own mode,
       comparator_offset searches from one latch state, and adc_powerdown
       leaves the wake codes to adc_wake. The configurations run side by
       side (Design failures, section 1.5).
     - CI's CPU minutes and wall time, from the run folders and from the
       user and system time of .ci/run
     - 149.8 CPU minutes and 1360 s of wall time in the CI run at 24e1aa0
       (146.1 minutes and 1303 s at 4da6d9c, before the last two cuts),
       with every row as before. The wall time meets 25 minutes and the
       CPU time misses 140 minutes, so it stays open (Design failures,
       section 1.5)
   * - D3
     - With /usr/bin first on PATH, make test took Icarus 12, which stops
       at the model's line 79, and 10 model tests failed.
     - low
     - flow/tool_versions.tcl checks the tools and their versions in the
       Makefile and in .ci/run and names the tool, the version found and
       the one needed.
     - make venv test with /usr/bin first on PATH
     - Stopped with "Icarus Verilog (iverilog): found version 12.0 at
       /usr/bin/iverilog, version 13 or newer is needed" before any test
   * - D4
     - The analog power in fast mode is 26.13 uW against the plan's 26 uW,
       the model agreement is 1 LSB in five of six cases against the aim
       of 0, and the redrawn comparator is slower in slow mode (4.71 ns at
       ss, 1.08 V, 85 C), which no row limits.
     - low
     - The two project items stay on the pending list. The slow-mode delay
       is left for the sizing of the self-timed mode's timeout.
     - adc_power and adc_dc in CI
     - 26.06 uW in fast mode and 1 LSB of model agreement in five of six
       cases in the CI run at 24e1aa0; both stay open. The slow-mode
       delay has no row yet
   * - D5
     - The datasheet's power figures left out the synthesised logic's
       own supply current.
     - low
     - They are named analog power.
     - Reading adc_power's deck (d_cosim view)
     - No bench measures the logic's own power
