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

1.3 One code above ideal in the first conversion at -0.97 V
   After the comparator's outputs were buffered (section 3.4), adc_dc at tt
   in fast mode still gave 16 against 15 for -0.969727 V, its first input,
   and every other code exact. Slow mode gave every code exact. A copy of
   the deck that converts -0.969727 V twice gave 16 and then 15, and one
   that converts it third gave 15, so only the first conversion after
   reset is off. The top-plate difference just before each evaluation
   shows where it happens. The bit 4 trial, which decides between 15 and
   16, left 0.22 mV at the comparator in the first conversion and 0.28 mV
   in the second, where an ideal converter leaves half an LSB (0.55 mV).
   The carry from 15 to 16 is therefore about 0.3 LSB closer to the input
   than ideal, and the comparator's threshold in fast mode lies between the
   two residues, so a difference of 0.06 mV in the charge state after reset
   decides the bit. The code is within the 2 LSB of the row. These runs
   used the extracted comparator and the schematics of the other blocks,
   with the bootstrap ordering and logic supply switch of sections 5 and 6.
   The model's code-density record at slow_cold of that revision (make
   density) showed no such step, with a DNL of -0.15 LSB at code 15 and
   -0.05 LSB at code 16 against a spread of +-0.40 LSB over the record,
   because the model does not carry its cause (section 7.4).

1.4 Converter runs that a looser tolerance or another solver breaks
   A whole-converter run spends its time at the clock edges. In adc_dc at
   tt in fast mode (extracted comparator, 389 s), ngspice reported 30,627
   timepoints, 7,641 of them rejected, and 111,000 iterations, and 336 s
   of the 389 s went to loading the device models. Of the timepoints, 78%
   lie within 2 ns after a clock edge, where the comparator regenerates
   and the logic switches, and the median step is 18 ps. The rejections
   come from the truncation error, since a limit of 40 iterations a step in
   place of 10 gave the same counts. Each change below was run on a copy
   of that deck, except reltol, which was run on every converter bench at
   every corner with the sampler and top switch drawn as well.

   .. list-table::
      :header-rows: 1
      :widths: 30 15 55

      * - Change
        - CPU time
        - Result
      * - KLU in place of the sparse solver
        - stops
        - the first transient step gives NaN on every node
      * - reltol 1e-3 in place of 1e-4
        - 198 s
        - adc_dc at tt gave the same codes, but the d_cosim shim reported
          time reversal at fast_hot in adc_wake, adc_powerdown and
          model_match, adc_wake gave 0 LSB at tt in fast mode and 2 LSB at
          slow_cold in slow mode (1 LSB and 0 LSB at 1e-4), model_match gave
          2 LSB at slow_cold in slow mode, and adc_power fell by 1.2% (fast)
          and 1.5% (slow)
      * - largest step tclk/8 in place of tclk/40
        - 402 s
        - 28,310 timepoints, no gain
      * - abstol 1e-10 in place of 1e-12
        - 366 s
        - 30,604 timepoints, no gain beyond the spread of the machine
      * - 100 ps edges on the logic's bridges in place of 10 ps
        - 342 s
        - 29,649 timepoints, top_min_v moved by 0.1 mV
      * - logic_wake with a 1 ns print step in place of 200 ps
        - 191 s (245 s)
        - margin 2.601 ns against 2.611 ns and droop 15.88 mV against
          15.80 mV at tt

   Each change either failed a run or moved a figure, so the decks keep
   reltol 1e-4, the sparse solver and their steps. The benches of
   signoff/adc.toml are listed longest first, so that no long run starts
   late.

1.5 The same operating points simulated twice in CI
   The CI run at e1e87dc took 189.6 CPU minutes against a budget of 150.
   Its run folders showed where the time went twice. adc_dc at tt repeated
   the transistor runs of model_match (864 s). The planted fault
   short_logic_delay reran the whole logic_wake at three corners (about
   800 s). logic_bench and its planted fault each ran the block runs of the
   model at tt (96 s) and 250 s of Icarus, although the logic check reads
   no analog figure. Every model run characterised the comparator in both
   modes, while it converts in one. comparator_offset searched from both
   latch states in each of its 30 samples (744 s), although
   comparator_hysteresis bounds their difference, and comparator_hysteresis
   ran the same nominal search as the model's block runs at every corner
   and mode. adc_powerdown judged the codes of its wake conversion, which
   adc_wake judges at the same corner.

   Each repeat was removed and its figure compared on the same seeds. The
   table below gives the runs, all made with signoff sim on one bench at
   one corner. adc_dc is now one command bench, which runs the deck and
   then the model at the same corner and mode, and gives the hysteresis
   of its block runs' threshold search.

   .. list-table::
      :header-rows: 1
      :widths: 30 35 35

      * - Change
        - Figure before and after
        - CPU time before and after
      * - comparator_offset from one latch state (tt, 30 samples,
          extracted comparator)
        - sigma 3.0902 mV and 3.0898 mV, every sample equal to its search
          from the latch holding 0
        - 744 s and 348 s
      * - logic_rail, the wake alone, for logic_rail_margin
        - 2.6109, 3.1747 and 2.8845 ns at tt, slow_cold and fast_hot, the
          figures of logic_wake; the fault gives -2.19, -2.00 and -2.22 ns
        - about 270 s and 50 s a corner
      * - logic_bench on model/ideal.params, leakage loop skipped without
          leakage, 1 ns tracking step
        - 0 failures and 0 unknown outputs; the fault trial_bit_kept gives
          4179 failures
        - 346.5 s and 7.3 s
      * - params.tcl with --speed (model_sndr, slow_cold)
        - 58.75 dB, the codes identical byte for byte
        - 97.2 s and 58.9 s of block runs
      * - the bits' charge summed once a trial in the model's leakage loop
          (model_sndr's Icarus run, slow_cold)
        - the codes identical byte for byte
        - 100.7 s and 69.0 s
      * - adc_powerdown with 2 us windows and no wake code (fast_hot)
        - 0.50294 and 0.50233 uA in fast mode, 0.39854 and 0.39794 uA in
          slow mode
        - 338 s and 290 s (fast), 167 s and 162 s (slow)
      * - adc_dc and model_match in one run (tt, fast mode)
        - code_diff_lsb 1, dc codes as before
        - 420 s for adc_dc and about 545 s for model_match (the mean of
          its six runs) in the CI run at e1e87dc, 463 s in one run

   In logic_bench, 215 s of the 256 s of Icarus went to the leakage loop,
   which steps every 0.5 ns through each hold, and 38 s to the tracking
   loop at 0.1 ns. The ideal parameters have no leakage and one gate
   resistance at every level, where a 1 ns step is the exact response to
   a held input. The model's own steps are unchanged.

   Three more cuts were made after a CI run at 4da6d9c gave 146.1 CPU
   minutes. adc_power averages one conversion of each sign after the
   first, because further pairs repeat the same two operating points
   (26.13 uW and 26.06 uW in fast mode, 3.696 uW and 3.688 uW in slow
   mode, 196 s and 210 s a run alone). The fast-mode threshold searches
   evaluate for 5 ns in place of 10 ns, since the fast-mode delay at 1 mV
   is at most 1.6 ns at the corners, and the 30 offsets and the fast-mode
   thresholds at the three corners came out identical. The
   logic_wake deck with a 1 ns largest step took 231 to 258 s a run
   against about 250 s, so the step is not its cost and was kept.

   The CI run at 24e1aa0 then took 149.8 CPU minutes and 1360 s of wall
   time on 8 cores, against 146.1 minutes and 1303 s at 4da6d9c, because
   the machine ran 10 to 20% slower in the second run. The CPU time thus
   stays above the budget of 140 minutes by a margin within the machine's
   spread. What remains is the converter runs that the rows need at
   their corners (adc_dc 3512 s, adc_wake 2161 s, logic_wake 920 s),
   whose time goes to evaluating the device models at the clock edges
   (431 s of 505 s in an adc_dc run at tt, 32,030 timepoints, 25% of
   them rejected).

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

2.3 Probe of a node that the extraction lacks
   sampler_stress probed the stack nodes of the sampler's NAND and NOR as
   xsmpp.xncb.mid and xsmpp.xncs.mid, which the extracted sampler names
   xncb_mid and xncs_mid. ngspice reported the failed reads only on its
   error stream and kept the previous device's vectors, so two devices
   were judged on another device's voltages with no sign in the figures.
   The stack nodes are now ports of those gates (ncb_mid, ncs_mid), so the
   schematic and the extraction name them alike, and the deck checks every
   probe after the run and stops with no figures when one is missing.
   With the extracted sampler at fast_hot (run stress_fh), device_v is
   1.407 V and bulk_v 2.115 V, against 1.411 V and 2.174 V on the
   schematic (run stress_fh_schematic).

2.4 An older Icarus first on PATH
   With /usr/bin first on PATH, make test took the distribution's Icarus
   12, which stops at the model's line 79 with 'Malformed statement', and
   10 model tests failed with no word on the version. flow/tool_versions.tcl
   now checks Icarus, ngspice with its Icarus shim, Yosys with read_slang,
   Magic, Netgen, KLayout, OpenROAD and tclsh before every build and test,
   in the Makefile and in .ci/run. With /usr/bin first, make test now stops
   at "Icarus Verilog (iverilog): found version 12.0 at /usr/bin/iverilog,
   version 13 or newer is needed".

2.5 A wake deck cut short that stalls in the fault's copy
   logic_rail was tried with en rising in the first clock period in place
   of the fifth, which took its run from about 52 s to 32 s with margins
   within 1 ps of logic_wake's. In the copy with the planted fault
   short_logic_delay, the run at slow_cold stopped with 'Timestep too
   small' on clk_in at 38.6 ns, and a fault that crashes its bench is no
   catch. The deck keeps the fifth period, with which the copy gives a
   margin at every corner.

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

3.5 Offset sigma above its budget on the extraction
   comparator_offset gave 3.19 mV of sigma over its 30 samples on the
   comparator's schematic and 5.40 mV on its extraction (CI run, tt, fast
   mode). The extracted devices have the schematic's sizes, and LVS
   matches. The extraction adds about 17 fF on each di and latch node and
   40 fF on clk_b, and doubles the delay, which changes when the latch
   fires against the preamp's integration. The specification's 6 mV is
   met, but the architecture's budget of 3 mV is not. Section 3.6 gives
   the cause.

3.6 Offset split by device group
   comparator_offset was run at tt in fast mode over 30 samples with the
   default seeds (1 to 30), with signoff sim, on the schematic (3.02 mV)
   and on the extraction (5.40 mV). Magic numbers the extracted devices in
   its own order, so one seed gives each device another draw than in the
   schematic. A copy of the extraction with its devices in the
   schematic's order takes the same draws. It gave 4.76 mV, and its 30
   offsets follow the schematic's with a correlation of 0.96 and a slope
   of 1.51. The split below was run on that copy and on the schematic.

   Each group's mismatch was removed with mm_ok=0 on copies of both
   netlists. An instance with mm_ok=0 takes no draw from the generator,
   which shifts the draws of every instance after it, so each removed
   instance kept an idle copy with all terminals on vss in its place.
   With every group removed, the offset was 0 in each of 3 samples. The
   table gives the sigma with each group removed, and the group's share
   as the square root of the difference of squares.

   ==========================  ==========  =========  ==========  =========
   Mismatch removed            Schematic   Share      Extraction  Share
   ==========================  ==========  =========  ==========  =========
   none                        3.02 mV                4.76 mV
   input pair                  2.47 mV     1.74 mV    4.42 mV     1.78 mV
   output reset (XMPRP/XMPRN)  2.70 mV     1.35 mV    3.85 mV     2.81 mV
   latch PMOS (XMPLP/XMPLN)    3.02 mV     0          4.77 mV     0
   latch NMOS (XMNLP/XMNLN)    2.22 mV     2.05 mV    3.28 mV     3.45 mV
   tails (XMPT0/1, XMNT0/1)    3.02 mV     0.04 mV    4.76 mV     0.21 mV
   all other devices           3.01 mV     0.23 mV    4.73 mV     0.55 mV
   ==========================  ==========  =========  ==========  =========

   The input pair's share is the same on both, and the shares of the
   output reset PMOS and the latch NMOS grow by 1.7 to 2 times, so the
   gain in front of the latch has fallen. A 5 mV source in series with
   one gate, without mismatch, shows it directly. It moves the offset by
   1.24 mV and 1.23 mV at XMPIP1, by 1.13 mV and 1.83 mV at XMPRP, and
   by 1.78 mV and 3.00 mV at XMNLP (schematic and extraction). The gain
   from the input to the di nodes, as the output reset sees it, is thus
   4.4 on the schematic and 2.7 on the extraction.

   The same source at XMNLP on copies of the extraction with part of the
   wiring capacitance removed finds where the gain goes. Without any
   wiring it gives 1.79 mV, without the clock wiring 3.10 mV, with the
   wiring of di alone 2.93 mV, and with that of lat_p and lat_n alone
   2.40 mV. The di nodes carry about 17 fF of wiring a side against about
   10 fF of their own devices. Of that, 2.5 fF lay between di_p and di_n,
   where the two tracks of the split pair ran side by side in the
   channels of the input quad, and 2.1 fF from each di node to pre_tail,
   which rises with the common mode. Such capacitance loads the
   difference of the di nodes but not their common rise, which times the
   release of the output reset, so the difference at the latch's decision
   is smaller. These couplings alone give 3.24 mV, and the 12 fF from di
   to vdd, vss and speed_b alone 2.12 mV. The clock wiring slows every
   edge but leaves the split as it is. The 5.3 fF between lat_p and lat_n
   has the same kind of effect on the latch.

3.7 Offset and delay of the drawn comparator
   The drawing now places a vdd shield track between the two tracks of
   every pair that is split across the axis (di, lat, lat_pb and lat_nb,
   inp and inn), and each metal4 riser of a pair spans the tracks of both
   nets. The extraction then has 0.12 fF between di_p and di_n (2.5 fF
   before), 1.3 fF between lat_p and lat_n (5.3 fF) and 0.36 fF between
   inp and inn (2.2 fF). The output reset PMOS (XMPRP, XMPRN) is 5u wide
   instead of 3u. It holds the latch until di has risen further, where
   the preamp's difference is larger, and its larger area lowers its own
   mismatch. The remaining sizes recover the delay against the drawn
   wiring: the clk_b pull-down (XMNCK) is 1.5u, the clk_d pull-up (XMPCD)
   2u, the fast preamp tail 3u with a 4u mode switch, the fast latch tail
   3u, and the output inverters are 1u/0.3u and 0.6u/1u, skewed towards
   the decision edge.

   With a 5 mV source at one gate on the reordered extraction, the offset
   moves by 1.76 mV at XMNLP (3.00 mV before) and 1.45 mV at XMPRP
   (1.83 mV). The table below gives the figures of the final design, each
   from signoff sim on the extracted comparator unless it says otherwise.
   The analog power before is that of the datasheet's CI run.

   ===========================================  ==============  ==============
   Figure                                       Before          After
   ===========================================  ==============  ==============
   offset sigma, tt, 30 samples, seeds 1 to 30  5.40 mV         3.09 mV
   offset sigma, the same run on the schematic  3.02 mV         2.50 mV
   delay at 1 mV, fast mode, slow_cold          2.06 ns         1.58 ns
   delay at 1 mV, fast mode, slow_hot           2.34 ns         1.83 ns
   noise, fast mode, tt                                         0.335 mV
   noise, fast mode, slow_cold                                  0.279 mV
   noise, fast mode, fast_hot                                   0.392 mV
   noise, slow mode, tt                                         0.271 mV
   noise, slow mode, slow_cold                                  0.221 mV
   hysteresis, both modes, tt and fast_hot                      0 mV
   offset without mismatch, fast mode, tt       0.01 mV         -0.35 mV
   analog power, fast mode, tt (adc_power)      22.4 uW         24.9 uW
   analog power, slow mode, tt (adc_power)      3.2 uW          3.5 uW
   cell size                                    24.4 x 52.6 um  24.3 x 59.1 um
   wiring capacitance                           186 fF          217 fF
   ===========================================  ==============  ==============

   The largest asymmetry left in the extraction is 0.03 fF more between
   clk_b and di_p than between clk_b and di_n, because the devices right
   of the axis are placed with swapped contacts and are not mirrored.
   The falling clk_b puts about 1.2 mV of difference on di before the
   integration, which is about 0.3 mV at the input. The old drawing had
   the same 0.03 fF, and its larger coupling from di_n to speed_b
   happened to cancel it.

   The energy that the comparator and the decision latch draw from vdd in
   a comparator_delay cycle at tt rose from 506 fJ to 649 fJ (copies of
   that bench). The wider output reset takes about 45 fJ of the increase
   and the added wiring about 60 fJ.

   The changes below were tried first on copies of the extraction, with
   the offset moved by 5 mV at the gate of XMNLP (tt) and the delay at
   slow_cold. The last was drawn and met the offset (2.14 mV over the 30
   samples) and the delay (1.75 ns at slow_hot), but not the analog power
   budget of 26 uW. None of the others reached the offset budget alone.

   ===============================  =======  =======  ===========================================
   Change                           XMNLP    Delay    Reason it falls short
   ===============================  =======  =======  ===========================================
   none (the drawing as it was)     3.00 mV  2.06 ns
   fast preamp tail 4u              3.35 mV  2.17 ns  lower gm/I of the pair, more load on clk_b
   fast preamp tail 6u              3.55 mV  2.24 ns  as above
   latch NMOS 4u/0.5u               5.46 mV  1.89 ns  more latch gm against the same output reset
   fast latch tail 1u               2.94 mV  2.14 ns  little gain, slower latch
   shield tracks alone, drawn       2.53 mV  1.94 ns  about 4.1 mV expected, 2.36 ns at slow_hot
   shields, output reset 7u, drawn  1.29 mV  1.48 ns  27.5 uW of analog power in fast mode
   ===============================  =======  =======  ===========================================

   The drawing with shields alone also left 0.47 mV of offset without
   mismatch, because the two risers of a split pair ended on different
   tracks and one ran 1 um further beside speed_b. The risers now span
   the tracks of both nets.

4 Power-down
------------

4.1 Power-down current over the limit at fast_hot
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
   logic as synthesised cells), attempt 1.

   Attempt 2 put the logic behind logic_switch (section 6). adc_powerdown
   at fast_hot, with the logic as its d_cosim view, then gave 0.454 uA in
   fast mode and 0.366 uA in slow mode, and logic_wake at fast_hot gave
   0.082 uA for the clamped logic with its switch, almost all of it the
   header's own leakage, which the 0.454 uA already holds (signoff sim,
   schematic with the extracted comparator). The CI run gave 0.468 uA and
   0.380 uA. The row is met.

5 Sampler
---------

5.1 Bootstrap devices over-stressed at the phase edges
   smp_bot_b fell one inverter before smp_bot rose, so XMNCB released
   cap_bot before XMNIN conducted, and the charge transfer dragged cap_bot
   below ground. sampler_stress, on the first ordering, gave 1.69 V across
   a bootstrap device and 0.44 V of forward bias on the n+ junctions of
   cap_bot at fast_hot (1.64 V and 0.46 V at slow_cold). The sampler now
   orders its own phases from smp and a local copy delayed by about 0.4 ns
   (smp_late). cap_bot is released only once boot is up, and cas only once
   boot has fallen with cap_top. The same bench then gave at most 1.37 V on
   the bootstrap devices and 0.23 V of forward bias at every corner.

5.2 Floating node inside the small-bit gates
   The gates of b3 to b0 were series chains of two minimum devices. In hold
   the node between them floated to about -0.25 V under a PMOS gate at vdd,
   which put 1.56 V on that device at fast_hot. These four bits (15 of the
   1024 units) now use one minimum gate each. Their time constant is then
   shorter than the other bits', which the 5% equality of the budget does
   not allow. Their share of the charge makes the tracking error of a
   full-scale 1 MHz sine about 15 uV, far below an LSB, so the difference
   is kept and recorded here.

5.3 Delay inverter kicking past the rails
   A first smp_late delay used a long-channel inverter, whose gate charge
   kicked its output 0.2 V past the rails at every edge. The delay now uses
   two minimum inverters with a 4 um MIM capacitor as their load.

5.4 Sampler device voltage over 1.32 V at fast_hot (open)
   After the fixes of 5.1 and 5.2, sampler_stress gives 1.41 V at fast_hot
   against the project's 1.32 V (1.285 V at tt, 1.159 V at slow_cold,
   schematic). At fast_hot vdd is itself 1.32 V, so a gate PMOS that holds
   vdd on its gate against a 0 V input already stands at the limit. When
   the MSB plate steps down, the other bottom plates couple through the top
   plate to about -0.09 V for some 0.3 ns before their drivers pull them
   back, and the off gate PMOS then sees 1.41 V. phase_gen's outputs ring
   to about 1.34 V, and the bootstrap edges reach about 1.37 V. In attempt
   1 a wider transfer switch, a weaker XMNCB and a slower cb_gate were each
   tried, and each helped one case and worsened another.

   A copy of sampler_stress that prints every device over 1.3 V (fast_hot)
   shows that the excess is spread over the whole sampler. The input node
   behind its 500 ohm source dips to -45 mV at the sampling edges,
   smp_bot_b rises to 1.335 V, the bootstrap capacitor reaches 1.379 V,
   and even the minimum inverters of the local delay show 1.34 V to
   1.35 V from the kick of their own edges. Attempt 2 drove bits 9 to 6
   as strongly as the MSB (scale 16) in a copy of the bench, which lifted
   their plates from -0.09 V and cut their gates from 1.41 V to 1.37 V,
   and gave 1.384 V in all (bit 1's gate). Attempt 3 added to it a
   twice wider XMNCB, which took the bootstrap capacitor to 1.372 V and
   left 1.384 V. Neither copy is in the design. At fast_hot vdd is itself
   1.32 V, so a limit of 1.32 V across any two terminals at any instant
   leaves no room for the edge overshoot of any rail-to-rail CMOS node.
   The row stays open with its figure of 1.411 V in the design and 1.384 V
   as the best of the three attempts.

5.5 Bootstrapped gates over the kit's bulk limit
   The NMOS with a gate or drain on boot (the eleven bit gates, XMNBC,
   XMNIN and XMNFL) had their bulk on vss while boot rises to vin + vdd.
   sampler_stress on the extracted sampler gave bulk_v = 2.115 V at
   fast_hot (run stress_fh), on XMNBC's drain, against the kit's 1.6 V on
   VGB, VDB and VSB. These devices now stand in one p-well on cap_bot,
   isolated by nBuLay whose NWell ring is tied to vdd. The well is at vin
   while the gates sample and at vss in hold, so VGB stays near the
   bootstrap voltage and the well's junctions stay reverse biased. The
   first redraw met every row, and the figures of the extracted layout
   are given in the table below.

   .. list-table::
      :header-rows: 1

      * - Corner
        - bulk_v
        - device_v
        - junction_forward_v
        - Run
      * - fast_hot
        - 1.408 V
        - 1.410 V
        - 0.235 V
        - stress_iso_fast_hot
      * - tt
        - 1.295 V
        - 1.295 V
        - 0.212 V
        - stress_iso_tt
      * - slow_cold
        - 1.194 V
        - 1.194 V
        - 0.177 V
        - stress_iso_slow_cold

   The worst bulk voltage is now that of a bit gate PMOS whose plate dips
   below vss in hold. With no body effect left on the bit gate NMOS, the
   MSB gate's time constant fell from 0.168 ns to 0.131 ns and its change
   over the range from 0.047 ns to 0.033 ns at slow_cold (run
   signoff_iso1, extracted). top_floor gives 8.02 mV at tt (run
   top_floor_tt).

   The kit's isolbox, which models the well's junctions (about 0.17 pF
   from cap_bot to vdd at zero bias), is not in the netlist, because the
   sign-off's layout match takes no isolbox. A copy of the extracted
   netlist with the isolbox added gave 1.408 V, 1.408 V and 0.238 V at
   fast_hot (run stress_isobox_fh), and 0.133 ns and 0.034 ns at
   slow_cold (run ron_isobox_sc), so the figures without it hold.

5.6 Deep n-well tie seen by no sign-off check (open)
   The isolated p-well of section 5.5 sits in nBuLay, whose NWell ring
   reaches vdd through one via at XMNBC. No device of the schematic has a
   terminal on the deep n-well, so the layout match cannot see that tie.
   With the via removed (planted fault sampler_ring_tie), Magic's
   extraction holds the deep n-well as a node of its own, yet the layout
   still matches the schematic. A floating deep n-well under a p-well that
   follows vin, while boot reaches 2.1 V, no longer isolates the well.

   The fix is the kit's isolbox in the schematic, with its recognition
   layer (Recog.diode over the NWell ring) and its text drawn, matched by
   the kit's KLayout deck and simulated from an extraction of the
   project's own. It is not in the sources, for two reasons. The
   sign-off's layout match stops on a schematic that holds an isolbox,
   with "XISO uses isolbox, which is neither a defined subcircuit nor a
   device of the kit". On a drawn copy, the kit's KLayout deck extracts
   the isolbox (255.44 um2 and 79.86 um of perimeter for the 31.93 um by
   8 um ring), but its deep n-well terminal is nBuLay alone, which the
   deck connects to no NWell, tap or metal. A match through the deck would
   therefore not see the tie either.

   sampler_stress now prints the forward bias of the well's own junctions
   (p-well to deep n-well, deep n-well to substrate) with that of the
   source and drain junctions. The p-well comes closest at slow_cold, where
   it stays 66 mV below the deep n-well (307 mV at fast_hot), so the
   sampler_junction_v figures are still set by the source and drain
   junctions.

   The project's layout rule script now stands in for the match. It
   follows every nBuLay through its NWell, n+ ties, contacts and metal
   stack to the cell's own labels, fails the sampler unless that net is
   vdd, and catches the planted fault with "NWell reaches no label", which
   the layout match still misses.

6 Logic supply
--------------

6.1 Operating point of the clamped logic
   logic_wake's operating point with the logic's rail clamped to 0 V did
   not converge at slow_cold, because the clamped cells and the tri-stated
   nodes with only a capacitor leave the matrix singular. The deck sets
   rshunt=1e12, which adds 1 Tohm from every node to ground.

7 Model and logic bench
-----------------------

7.1 Comparator delay turned by the drawn offset
   The model's delay run took the comparator_delay deck on the mismatch
   seed of the offset run. At slow_cold the drawn offset of about 3.1 mV
   exceeds the deck's 1 mV input, so the comparator decided the other way
   and the delay was not that of a 1 mV decision. The delay is now taken
   without mismatch, as in the delay row, and the offset comes from its
   own two-state search.

7.2 A kept trial bit inside the model's error bound
   With the ideal-code check alone, a trial bit 1 that is never cleared
   moves a code by less than the model's own error bound (about 4.9 LSB at
   tt with the drawn offset), so the planted fault passed. The logic bench
   therefore also checks dac_p, dac_n and cmp_en in every cycle against the
   comparator's own decisions, and each code against those decisions,
   which catches it (2945 failures in a run of the patched copy).

7.3 Unknown enable taken as high
   The model's en_logic took the else branch of a test on en when en was
   unknown, so an undriven en started the converter 10 ns later. en_logic
   is now unknown while en is, and the logic bench drives en low before it
   releases rst_n.

7.4 Full-scale codes that the model does not reproduce (open)
   model_match found a difference of 1 LSB at tt in fast mode (16 on the
   transistors against 15 on the model at -0.97 V) and at fast_hot in both
   modes (1007 against 1008 at +0.97 V). Each difference arises at the
   bit-4 trial, where the residue is half an LSB. The model takes
   its threshold from the comparator_offset search without mismatch on the
   extracted comparator at the corner (0.006 mV at tt and 0.238 mV at
   fast_hot in fast mode). That search gives the input (inp less inn) at
   which cmp turns to 1, and the converter connects inp to top_n, so the
   model compares top_n less top_p with it, which is the right sign. The
   top-plate voltages carry the attenuation, so the threshold needs no
   further scaling.

   Three causes were then measured at fast_hot, with the extracted
   comparator and top switch and the schematics of the other blocks. The
   figures are given in the table below.

   ================================  ==============================  ============
   Cause                             Run (copy of the script)        Figure
   ================================  ==============================  ============
   Threshold on the arrays, P all 1  mm_fh1, load_high_fast (97 s)   +0.551 mV
   Threshold on the arrays, P all 0  mm_fh1, load_low_fast (96 s)    -0.116 mV
   Top switch charge, each plate     mm_fh1, inject_* (5 s each)     -3.0 fC
   Delay at 1 mV and at 4 mV         mm_fh1, delay_fast (3 s each)   1.19, 1.09 ns
   ================================  ==============================  ============

   The kickback of the comparator reaches the bottom plates through the
   drivers, and the PMOS drivers from vref and the NMOS drivers to vss hold
   them differently. The threshold on the converter's own load therefore
   moves with the code, by +0.31 mV and -0.35 mV at the two ends of the DAC
   against the 3.8 pF plates of comparator_offset, which is about 0.3 LSB
   and is the main cause. The same search after a 3 ns reset gave a
   threshold about 0.4 mV towards the previous decision, and after a reset
   of half a fast-mode period no dependence on it (0.5515 mV after either
   decision at code 1023), so the search resets that long. Each top switch
   leaves about -3.0 fC on its plate (0.85 mV), and the two plates differ
   by at most 0.08 fC (22 uV). The delay grows by 0.06 ns for every factor
   e of less overdrive, and a half-LSB trial decides in about 1.24 ns
   (front-end probe fe_fh at code 1008, transistors), far inside the low
   half of the clock, so the delay moves no code in the synchronous modes.

   A copy of the parameter script took all three from block runs at the
   corner (the threshold on the arrays at both ends of the DAC, the charge
   of each opening switch and the delay slope), and a copy of the model
   carried them. model_match on those copies gave the results in the table
   below.

   ======  ========  =====  =======  ===========  =====  =============
   Run     Corner    Mode   Input    Transistors  Model  code_diff_lsb
   ======  ========  =====  =======  ===========  =====  =============
   mm_tt1  tt        fast   -0.97 V  16           15     1
   mm_fh1  fast_hot  fast   +0.97 V  1007         1008   1
   mm_fh0  fast_hot  slow   +0.97 V  1007         1008   1
   ======  ========  =====  =======  ===========  =====  =============

   Every other input matches. At fast_hot in fast mode the model's residue
   at the bit-4 trial is 0.564 mV against its threshold of 0.542 mV (model,
   parameters of mm_fh1). Without the 22 uV that the injection measurement
   gives between the plates, the two would be equal within 0.1 uV. The
   front-end probe fe_fh (transistors), which holds code 1008 and evaluates
   four times, found only 4.5 uV between the plates from the switches, so
   the injection run and the probe disagree by about 0.02 LSB, and that
   decides this case. At fast_hot in slow mode the kickback is half as
   large (+0.15 mV and -0.16 mV), so the model keeps bit 4 by 0.19 mV. At
   tt the model rejects bit 4 by 0.28 mV, and the transistors keep it only
   in the first conversion after reset (section 1.3), so the state that
   reset leaves in the comparator and the plates is the cause there. Net
   charge that large-input evaluations leave on the floating plates was not
   measured, and is the next candidate for the slow-mode case. The row, at
   most 1 LSB, is met.

   The load searches add about 460 s to every run of the parameter script
   (mm_fh1), so model_match took about 16 minutes per corner and mode (923 s
   to 981 s of simulation in mm_tt1, mm_fh1 and mm_fh0). CI runs the
   parameter script nine times (model_match, model_sndr, logic_bench and
   the planted fault that reruns model_sndr), so the copies would add about
   70 CPU minutes to CI and turn no code. The landed model therefore
   carries the systematic offset and not the kickback, the injected charge
   or the delay slope, and the three differences stay as recorded here.

8 Physical flow of the logic
----------------------------

8.1 Router passes at the die edge
   With the stock core margin of 17.5 um, the detailed router needed about
   17 passes to clear one Metal3 spacing error beside the die edge. A
   margin of 20 um routes in under 15 s with no violation.

8.2 Global placement spinning on eight threads
   With eight threads, global placement of the 113-cell block once ran for
   130 CPU seconds. The flow runs on one thread.
