.. ============================================================================
.. design_failures.rst   design failures met and their fixes
.. ============================================================================

Design failures
===============

Each failure below was met in a simulation of this design. It is kept with
its cause and the fix that is now in the sources.

1 Whole converter
-----------------

1.1 Code errors of 7 LSB at the default tolerance
   The first adc_dc run at tt in fast mode, with reltol=1e-3, gave codes up
   to 7 LSB from ideal. The step control let the top-plate charge drift by
   more than an LSB over a conversion of 2 pF arrays. The project's options
   are now method=gear, reltol=1e-4 and xtrtol=7, with which the same run
   gave an error of 1 LSB.

1.2 Top plate below ground at full scale
   With a 30.2 um square attenuation capacitor, top_n reached -15 mV during
   the MSB trial of a 0.97 V input at tt, because the bottom-plate wiring and
   the comparator input add to the array side of the divider. The capacitor
   is now 32.5 um square (about 1.59 pF), for an attenuation near 0.57.

2 Netlists and decks
--------------------

2.1 Subcircuit parameter named ln
   A gate subcircuit of phase_gen with a parameter ln gave wrong channel
   lengths, because ngspice reads ln as its logarithm function inside
   expressions. The parameter is now len.

2.2 Transient run twice
   A deck whose control section ran the transient without a closing quit
   was run a second time by ngspice in batch mode, which doubled the CPU
   time of every whole-converter bench. Every deck now ends its control
   section with quit.

3 Comparator
------------

3.1 Latch decided before the preamp
   The first comparator_delay run at tt in fast mode took the same decision
   in both cycles, whatever the sign of the input, and still did at 50 mV.
   The latch tail was on clk itself, one inverter ahead of the preamp tail
   on clk_b, and it was wider (5 um) than the output reset PMOS (2u/0.25u)
   could hold. The outputs sagged to 0.8 V within 0.2 ns, while di was
   still at ground, and the latch regenerated from its own imbalance and
   the decision latch's load. The latch tail now follows clk_d, an inverter
   after clk_b; the latch tail is 0.5u/0.5u plus 2u/0.5u in fast mode; the
   latch devices have L of 0.5 um; and the output reset is 3u/0.13u, whose
   conductance exceeds the latch's gm while di is low. The same bench then
   gave 0.69 ns at tt and 0.85 ns at slow_cold in fast mode (schematic).

3.2 Delay of cycle two measured backwards
   comparator_delay measured the second delay from the second clk edge to
   the first fall of outp, which can lie in cycle one, and printed a
   negative delay. The target is now searched from the second clock edge on.

3.3 Noise deck without its spectrum
   The first comparator_noise deck saved only the transient's nodes before
   .noise, which then had no vectors, and its length check on the missing
   vector passed as false. The noise analysis now runs first, and the check
   reads a count set to zero before it is measured.

3.4 Threshold following the previous decision
   The NAND decision latch loaded outp and outn with a gate capacitance
   that depended on its stored state, so the comparator's threshold moved
   towards the previous decision. comparator_offset, searching from both
   latch states with the unbuffered comparator, gave a hysteresis of 0.49
   to 0.53 mV over its 30 samples at tt in fast mode (schematic). It made
   the four 1-LSB errors of adc_dc at tt in fast mode (291, 446, 729 and
   151 against 290, 445, 730 and 150), each towards the previous bit's
   decision at a residue of half an LSB. Each output now drives the
   decision latch through two minimum inverters inside the comparator, so
   the latch's state no longer reaches the comparator's nodes. The same
   search then gave 0.006 mV, which is half of its 12 uV step, at every
   corner in both modes.

4 Power-down
------------

4.1 Power-down current over the limit at fast_hot (open)
   The first adc_powerdown run at fast_hot in fast mode gave 1.82 uA
   against the specification's 1 uA. A copy of that deck with each block on
   its own supply source showed 1.48 uA in the logic, 0.18 uA in phase_gen
   (mostly the running clock) and under 0.1 uA in the other blocks. An
   operating point of single kit cells at fast_hot gave about 20 nA for
   sg13g2_dfrbpq_1, 9 nA for sg13g2_buf_2 and 5.5 nA for sg13g2_buf_1, so
   the 39 flip-flops and the 32 output buffers made most of it. dac_n is
   now decoded from dac_p and sample instead of registered (29 flip-flops),
   and the synthesised view drives the analog blocks from its own cells
   without extra buffers. The same bench then gave 1.26 uA (schematic,
   logic as synthesised cells). The row stays open; removing the logic's
   leakage in power-down needs a supply switch for the logic, which
   changes the block split.
