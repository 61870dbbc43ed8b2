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
