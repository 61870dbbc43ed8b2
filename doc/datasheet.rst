.. ============================================================================
.. datasheet.rst   datasheet of the 10-bit SAR ADC
.. ============================================================================

tactailsar: 10-bit differential SAR ADC on IHP SG13G2
=====================================================

1 Description
-------------

tactailsar is a 10-bit differential successive-approximation ADC for the
baseband of a duty-cycled radio receiver. It converts at 2 MS/s from a
24 MHz clock or at 250 kS/s from a 3 MHz clock, always in 12 clock cycles.
After power-down its first conversion is valid, because no block has a bias
current that must settle. Every analog block is hand-written SPICE on the
kit's 1.2 V sg13_lv devices, and the SAR logic is synthesisable
SystemVerilog.

The input is sampled on the bottom plates of two binary-weighted arrays of
cap_cmim units through CMOS transmission gates whose NMOS is bootstrapped
to a constant gate drive. NMOS switches hold the top plates at vcm (0.3 V)
while the input is tracked, and open first, so the sampled charge does not
depend on the signal. Inverter-chain drivers supplied from vref then switch
the bottom plates, the P array with the trial code and the N array with its
complement. An attenuation capacitor from each top plate to vss sets
alpha = 0.555, which keeps the top plates at or above 0 V at full scale. A
Schinkel double-tail comparator with a PMOS input pair decides each bit,
and a NAND latch holds its decision for the logic. The speed input selects
the wide tails of the comparator for fast mode.

The logic runs from its own rail vdd_logic, which a PMOS header connects to
vdd while en is high and an NMOS clamp holds at vss in power-down. The
outputs code[9:0] and valid pass through always-on AND cells, which hold
them low in power-down.

The block diagram below shows the P side. The N side mirrors it.

.. code-block:: text

    vinp ── sampler P ──┬── b_p[10:0] ── cdac P ── top_p ──┬── comparator ── decision_latch ── cmp ──┐
                        │                                   │     (speed)                            │
    vref ── dac_driver ×11                          top_switch ── vcm                                │
                                                                                                     │
    clk, en ── phase_gen ── clk_run, clk_cmp, smp_top, smp_bot, drv_en, en_logic                     │
                    ▲                      │                                                         │
                    │           en ── logic_switch ── vdd_logic                                      │
                    │                                     │                                          │
                    └── sample, cmp_en ── sar_logic (on vdd_logic) ── dac_p[9:0], dac_n[9:0] ◄───────┘
                                             └── AND cells (on vdd) ── code[9:0], valid

2 Pins
------

The IP's pins are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Pin
     - Direction
     - Range and use
   * - vinp, vinn
     - input
     - 0 V to 1.0 V each, common mode 0.5 V, differential full scale
       ±1.0 V, driven through up to 500 Ω a side
   * - vref
     - input
     - 1.0 V, supply of the DAC drivers
   * - vcm
     - input
     - 0.3 V, top-plate and comparator common mode
   * - clk
     - input
     - 24 MHz in fast mode, 3 MHz in slow mode
   * - en
     - input
     - 1 converts, 0 powers down, asynchronous
   * - speed
     - input
     - 1 selects fast mode, static during a conversion
   * - rst_n
     - input
     - asynchronous reset of the logic, active low
   * - code[9:0]
     - output
     - offset binary result, 0 in power-down and until the first valid
       after a wake
   * - valid
     - output
     - high for one clock period when a new code is on code[9:0]
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V, ground

3 Operating conditions
----------------------

Every figure of this datasheet holds over the conditions below, at the
three corners of section 4.1 unless a row names fewer.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd (V)
     - 1.08
     - 1.2
     - 1.32
   * - Temperature (°C)
     - -25
     - 27
     - 85
   * - Reference vref (V)
     -
     - 1.0
     -
   * - Common mode vcm (V)
     -
     - 0.3
     -
   * - Source resistance, each input (Ω)
     -
     - 500
     -
   * - Clock, fast mode (MHz)
     -
     - 24
     -
   * - Clock, slow mode (MHz)
     -
     - 3
     -

4 Performance
-------------

4.1 Corners
~~~~~~~~~~~

Every row is judged at the three corners below unless it names fewer. The
temperature and supply of each corner are the worst ends of section 3 for
the devices it takes.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Devices
     - Passives
     - vdd (V)
     - Temperature (°C)
   * - tt
     - typical
     - typical
     - 1.20
     - 27
   * - slow_cold
     - ss
     - wcs
     - 1.08
     - -25
   * - fast_hot
     - ff
     - bcs
     - 1.32
     - 85

4.2 Results
~~~~~~~~~~~

Every figure below comes from the CI run at 6e6c472 (``.ci/run`` on a
clean clone, ``signoff run`` on each configuration in signoff/), which
gave every figure of the run at 24e1aa0 again. The
comparator, the sampler and the top switch are simulated from their
extracted layouts (Magic, wiring capacitance) in every transistor bench,
and every other analog block from its schematic with junction areas and
estimated wire loads. The whole converter runs its logic in Icarus through
d_cosim, and logic_wake and logic_rail run the synthesised logic on the
kit's cells. The model rows run the timed real-number model of section 8
with parameters from transistor runs of the blocks at the same corner,
and the logic bench runs it on ideal parameters (section 9.1). Rows whose text is
not the specification's are the project's own. The noise row is an
estimate from .noise over the preamp's integration window, because ngspice
has no periodic noise analysis.

.. include:: results_table.rst

The table above is written by doc/results.py, and the figures of sections
4.2 and 8 by doc/plots.py, both from the records of the CI run.

The sampler's device voltage misses the project's own aim of 1.32 V at
fast_hot (1.41 V) and is printed as unmet after three recorded attempts
(Design failures, section 5.4). The rows at the kit's safe operating
limit of 1.6 V are met at every corner. Every other row is met.

The figure below shows the code error of the eight DC inputs at tt in both
modes (adc_dc, the CI run). The first input (-0.97 V) reads 1 LSB from
ideal in both modes, and -0.71 V and -0.43 V do in fast mode, each within
the 2 LSB of the row. The redrawn comparator's threshold without mismatch
is -0.35 mV at tt in fast mode, about 0.3 LSB at the input (Design
failures, sections 1.3 and 3.7).

.. image:: dc_code_error.png

The figure below shows the comparator's delay at 1 mV and its noise
estimate at the three corners (comparator_delay and comparator_noise,
the CI run, extracted).

.. image:: comparator_corners.png

5 Timing
--------

5.1 Conversion
~~~~~~~~~~~~~~

A conversion lasts 12 periods T of clk (41.67 ns in fast mode, 333.3 ns in
slow mode). Every logic output changes just after a rising edge of the
gated clock clk_run. The sequence is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cycle
     - Action
   * - 0 and 1
     - sample is high. The bottom plates track the inputs, the top plates
       are held at vcm, the drivers are tri-stated and the comparator is
       held in reset.
   * - start of 2
     - sample falls. smp_top opens the top switches, smp_bot opens the
       gates 0.3 ns to 1 ns later, and drv_en then drives the MSB trial.
   * - 2 to 11
     - One bit a cycle, MSB first. The DAC settles while clk is high and
       the comparator evaluates while clk is low. The decision is
       registered at the next rising edge, which also sets the next trial
       bit.
   * - start of 0
     - Bit 0 is registered, code[9:0] is updated and valid is high for one
       period. The next sampling phase begins.

The input is sampled at the falling edge of sample, 2 periods after the
conversion starts, and its code appears 10 periods later. A host reads the
code while valid is high, or at any time before en falls.

5.2 Enable and wake-up
~~~~~~~~~~~~~~~~~~~~~~

en is asynchronous. While it is low the clock of the logic and of the
analog part is stopped, the logic's rail is off and clamped, the logic is
cleared, and code and valid read 0. A conversion that en interrupts gives
no valid. After en rises, en_logic follows once vdd_logic is within 10% of
vdd, and the first sampling phase starts at the third rising edge of clk
after en_logic. The first conversion after a wake is valid.

The wake latency from en rising to the first valid depends on where en
rises within the clock period, as given in the table below. t_logic is the
delay from en to en_logic, about 8 ns. Both measured values come from
adc_wake at tt (the CI run, schematic with the comparator extracted), where
en rises a quarter period ahead of a rising clock edge.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Mode
     - Least (en at least t_logic ahead of a rising edge)
     - Most (en less than t_logic ahead)
     - Measured
   * - fast, 24 MHz
     - 14 T + t_logic, about 591 ns
     - 15 T + t_logic, about 633 ns
     - 594 ns
   * - slow, 3 MHz
     - 14 T + t_logic, about 4.67 us
     - 15 T + t_logic, about 5.01 us
     - 4.75 us

At a wake the header of logic_switch turns on and charges vdd_logic with
its decoupling from vdd within a few nanoseconds, before en_logic rises and
before the logic takes any clock, so the inrush is the same in both modes.
The peak current and the charge drawn from vdd over that time are given in
the table below, from logic_wake in fast mode at each corner (the CI run,
schematic, logic as synthesised kit cells). The supply's decoupling must
deliver this charge with the droop that the rest of the chip allows.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Corner
     - Peak current from vdd
     - Charge from vdd
   * - tt
     - 12.7 mA
     - 33.3 pC
   * - slow_cold
     - 9.1 mA
     - 26.5 pC
   * - fast_hot
     - 16.4 mA
     - 40.8 pC

6 Power
-------

No block has a bias current, so the power follows the conversion rate and
the leakage is what remains in power-down. The figures below for fast
and slow mode are analog power: the sum of the magnitudes of the mean
vdd, vref and vcm powers over two conversions at full-scale inputs of
opposite sign after the first (adc_power). adc_power runs the logic as
its d_cosim view, whose core draws no current, so the power of the
synthesised logic, which the IP draws from vdd in addition, is not
included. The power-down figures are the sum of the three currents with
en low and clk running, averaged over the second microsecond after en
falls, after conversions of both signs (adc_powerdown).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Result
     - Limit
     - Corner
   * - Analog power, fast mode, 2 MS/s
     - 26.06 µW
     - 45 µW
     - tt
   * - Analog power, slow mode, 250 kS/s
     - 3.69 µW
     - 8 µW (stretch)
     - tt
   * - Power-down, fast mode clock running
     - 0.502 µA
     - 1 µA
     - fast_hot
   * - Power-down, slow mode clock running
     - 0.398 µA
     - 1 µA
     - fast_hot

In power-down the logic runs as its d_cosim view, which draws no current.
The clamped logic and its switch, as kit cells in logic_wake at fast_hot,
draw 0.082 µA, almost all of it the header's own leakage, which the
figure above already contains because the header is a transistor in both
benches.

7 Layout
--------

Three blocks are drawn in Magic from the kit's device generators, each by
one script in layout/ with the procedures for placing a device and wiring
a channel in layout/draw.tcl. Every transistor bench simulates their
extraction with wiring capacitance. Each drawn block has its own sign-off
configuration, which runs DRC in the kit's KLayout deck, LVS with Magic
and Netgen, the extraction and one row on that block alone, and
layout/rules.py measures LU.b and the wide-metal spacing of every cell. The
figures below are drawn from the GDS by layout/plot.py.

7.1 Comparator
~~~~~~~~~~~~~~

The comparator core with both tails is drawn by layout/comparator.tcl. The
input pair is a common-centroid quad of four fingers a side, the tails lie
on the axis of symmetry, and a substrate tie ring surrounds the core. The
cell is 24.3 µm by 59.1 µm (1438 µm²), with 217 fF of wiring capacitance in its extraction.

.. image:: comparator_layout.png

The checks of the drawn comparator are given in the table below, from the
run of signoff/comparator.toml and from layout/rules.py in the CI run.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Check
     - Result
   * - DRC, the kit's KLayout deck
     - 0 errors
   * - LVS, Magic extraction against the schematic in Netgen
     - match
   * - Delay at 1 mV, fast mode, extracted, worst corner
     - 1.83 ns at slow_hot, 1.58 ns at slow_cold (at most 3 ns)
   * - N+ outside a well within 20 µm of a substrate tie (LU.b)
     - RULES PASS
   * - Wide-metal spacing (Metal1 to Metal5, TopMetal2)
     - no violation
   * - Centroids of the inp and inn fingers
     - 0 µm apart

7.2 Sampler
~~~~~~~~~~~

One sampler cell of one side is drawn by layout/sampler.tcl and instanced
on each side. The eleven gates lie in bit order along the vin line, and
the bootstrap circuit with its 16 µm capacitor sits at the b10 end. The
NMOS whose gate or drain is on the boosted node (the eleven bit gates,
XMNBC, XMNIN and XMNFL) stand in one p-well on cap_bot, isolated from the
substrate by a deep n-well whose ring is tied to vdd, so their bulk
follows vin while they sample and VGB stays near the bootstrap voltage.
The cell is 78.0 µm by 20.7 µm (1615 µm²).

.. image:: sampler_layout.png

The checks of the drawn sampler are given in the table below, from the run
of signoff/sampler.toml and from layout/rules.py in the CI run. The tracking
time constant is that of the MSB gate into its array at slow_cold.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Check
     - Result
   * - DRC, the kit's KLayout deck
     - 0 errors
   * - LVS, Magic extraction against the schematic in Netgen
     - match
   * - Tracking time constant at mid-scale, slow_cold, extracted
     - 0.131 ns (at most 0.8 ns)
   * - Its change over 0 V to 1.0 V, slow_cold, extracted
     - 0.033 ns (at most 0.3 ns)
   * - N+ outside a well within 20 µm of a substrate tie (LU.b)
     - RULES PASS
   * - Deep n-well reaching vdd through its NWell ring, layout rule script
     - NWell on vdd

The kit's model of the isolated well's junctions (isolbox, about 0.17 pF
from cap_bot to vdd) is not in the schematic. The sign-off's layout match
stops on a schematic that holds one ("XISO uses isolbox, which is neither
a defined subcircuit nor a device of the kit"), and the kit's KLayout deck
extracts its deep n-well terminal on nBuLay alone. The layout rule script
therefore follows the deep n-well through its NWell ring, ties, contacts
and metal to the vdd label, and catches the planted fault that drops the
ring's tie, which the layout match misses. A copy of the sampler with the
isolbox, run by hand, moved sampler_stress and the tracking time constant
by at most 2% (Design failures, sections 5.5 and 5.6). sampler_stress
gives the forward bias of the well's own junctions with the others, and
the p-well stays at least 66 mV below the deep n-well (slow_cold). The
item stays in signoff/pending.

7.3 Top switch
~~~~~~~~~~~~~~

The two top switches are drawn by layout/top_switch.tcl, mirrored about
one vcm line inside a substrate tie ring. The cell is 6.1 µm by 7.5 µm.

.. image:: top_switch_layout.png

The checks of the drawn top switch are given in the table below, from the
run of signoff/top_switch.toml in the CI run.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Check
     - Result
   * - DRC, the kit's KLayout deck
     - 0 errors
   * - LVS, Magic extraction against the schematic in Netgen
     - match
   * - Top-plate error at the end of sampling after a -0.97 V to +0.97 V
       reversal, worst corner (at most 0.25 LSB)
     - 4.0e-05 LSB at slow_cold

8 Model
-------

model/sar_adc_model.sv is a timed real-number model of the converter for
the chip's simulations. It has the IP's ports, with vinp, vinn, vref and
vcm as real values, and contains sar_logic unchanged. Each bottom plate
tracks its input through the source resistance and the gate resistance at
the plate's level, in steps of 10 ps. The top-plate voltage follows from
charge conservation over each bit's capacitance, the attenuation capacitor
and the top-plate parasitic. The comparator decides on the top plates with
its offset, a threshold that depends on its previous decision, a seeded
Gaussian noise and its delay in each mode, and a decision that is not
ready by the next rising edge is lost.

Every parameter comes from transistor runs of the blocks at the corner
(model/params.tcl, through the command benches): the comparator's
threshold from both latch states on one fixed mismatch seed, its noise
estimate and its delay, all in the mode that the run converts in, the
gate resistance at eleven input
levels, and each bit's capacitance, the attenuation capacitor and the
top-plate parasitic on one fixed mismatch seed of the arrays. The model's
results are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - SNDR, fast mode, 509 cycles in 1024 samples at -0.5 dBFS (dB)
     - 58.07
     - 58.75
     - 57.41
   * - SFDR, same run (dB)
     - 76.82
     - 76.26
     - 75.82
   * - Largest code difference from the transistors on the eight DC inputs,
       fast and slow mode (LSB)
     - 1 and 1
     - 1 and 0
     - 1 and 1

The SNDR and SFDR at slow_cold and every code difference come from the CI
run. The SNDR and SFDR at tt and fast_hot come from ``signoff sim
signoff/adc.toml model_sndr`` on an earlier revision, before the
comparator and the sampler were redrawn, because the locked row judges
slow_cold alone, and were not run again. model_sndr takes its comparator and array parameters on mismatch
seed 1 and runs the model with its noise. adc_dc takes them without
mismatch, for the mode of its run, and runs the model without noise,
because its transistor run has neither. The differences of 1 LSB at full scale are described
in Design failures, section 7.4.

The model's spectrum at slow_cold in fast mode is shown below (model_sndr,
the CI run).

.. image:: model_spectrum.png

The code density of the model at slow_cold in fast mode, on a ramp from
4 LSB below to 4 LSB above full scale with 20 steps a code (``make
density``, configuration records/adc.toml, outside CI, on the sources of
the CI run at e1e87dc, parameters on mismatch seed 1 with noise), is given
in the table below. With 20 hits a
code the DNL is resolved to 0.05 LSB, and the comparator's noise spreads
it further.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Result
     - At code
   * - Largest DNL (LSB)
     - +0.40
     - 48
   * - Smallest DNL (LSB)
     - -0.35
     - 403
   * - Largest INL (LSB)
     - +0.40
     - 354
   * - Smallest INL (LSB)
     - -0.30
     - 581
   * - Missing codes
     - none
     -

A short transistor run of both samplers, both arrays, the top switch and
phase_gen on a near-Nyquist sine (441 cycles in 1024 samples at 2 MS/s,
0.944 V peak, 20 samples) at slow_cold was compared with the model's held
values on the same tone (``make sine-run``, outside CI, on the sources of
the CI run at e1e87dc, sampler and top switch extracted). The effective
tracking time constant, fitted to the error against the input's slope, is
1.361 ns on the transistors and 1.339 ns in the model. What the fit leaves
is 0.058 LSB rms on the transistors and 0.020 LSB rms in the model, and
the held values differ by at most 0.063 LSB from the second sample on (the first starts from other plate voltages in the two runs).

9 Logic
-------

sar_logic holds the enable clear and its two-flop release, a 12-state
sequencer, the trial and result registers and the output register, and it
drives dac_p[9:0] and dac_n[9:0]. It runs from vdd_logic, so its supply pin
in the physical flow is vdd_logic.

9.1 Logic bench and reset test
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

bench/logic_bench.sv is a self-checking testbench around the model in
Icarus. The model takes the ideal parameters of model/ideal.params (no
comparator offset or noise, binary capacitor weights, and the budgeted
delays and gate resistance), so no block is simulated and the model's error
bound is the half LSB of quantisation. The bench checks every code against
the ideal code of the held input within that bound, the trial and decision
registers bit for bit against the comparator's decisions, valid exactly
once a conversion, en dropped in each of the twelve cycles and as a pulse
shorter than a period (no valid on an interrupted conversion, and the next
conversion correct), rst_n asserted on both clock edges of every cycle,
code at 0 from a wake until the first valid, and changes of speed and
clock period between conversions. The reset test starts with every input
unknown and counts the output bits that are X or Z once rst_n has been
asserted. The results of the CI run are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Result
     - Limit
   * - Failed checks of the logic bench
     - 0
     - 0
   * - Outputs unknown after reset
     - 0
     - 0

9.2 Physical flow
~~~~~~~~~~~~~~~~~

flow/logic_flow.tcl takes sar_logic through the kit's stock OpenROAD flow
(ORFS, platform ihp-sg13g2) at the 24 MHz clock with the slow (1.08 V,
125 °C) and fast (1.32 V, -40 °C) Liberty of sg13g2_stdcell and a 5%
derate, and times the routed block with one corner's Liberty loaded at a
time and the flow's extracted parasitics. Its supply pins are vdd_logic and
vss. The constraints give cmp up to 3 ns after the falling edge of clk_run,
and require sample, cmp_en, dac_p and dac_n within 3 ns of the rising
edge, because the DAC needs 15 ns of the 20.8 ns high phase. The results
of the CI run are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Result
     - Limit
   * - Routing and antenna violations
     - 0
     - 0
   * - Setup slack, slow corner (ns)
     - 1.373
     - at least 0
   * - Setup slack, fast corner (ns)
     - 2.200
     - at least 0
   * - Hold slack, slow corner (ns)
     - 0.363
     - at least 0
   * - Hold slack, fast corner (ns)
     - 0.124
     - at least 0

The flow's own synthesis at the slow corner gives 113 cells (29 flip-flops
and 84 gates), and the routed block has 172 cells without fill, in a die of
116.8 µm by 116.8 µm with a core utilisation of 51%. The transistor
benches use the separate synthesis at the typical corner of
flow/synth.tcl (115 cells).

10 Crossings and mismatch
-------------------------

10.1 Crossings
~~~~~~~~~~~~~~

The shortest bench of each block was run once at the four crossings that
the ranges of section 3 allow, with ``make crossings`` (configuration
crossings/adc.toml, outside CI) on the sources of the CI run at e1e87dc,
with the comparator, the sampler and the top switch extracted and the
other blocks as schematics. The crossings are given in the first table
below, and every judged figure, in fast mode unless named, in the second.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Crossing
     - Devices
     - Temperature (°C)
     - vdd (V)
     - Passives
   * - ss_cold_high
     - ss
     - -25
     - 1.32
     - typical
   * - ff_hot_low
     - ff
     - 85
     - 1.08
     - typical
   * - ss_cold_low_bcs
     - ss
     - -25
     - 1.08
     - bcs
   * - ff_hot_high_wcs
     - ff
     - 85
     - 1.32
     - wcs

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure (limit)
     - ss_cold_high
     - ff_hot_low
     - ss_cold_low_bcs
     - ff_hot_high_wcs
   * - comparator_delay, ns (at most 3)
     - 0.998
     - 1.294
     - 1.579
     - 0.965
   * - comparator_hysteresis, mV, slow and fast (at most 0.108)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - comparator_noise, mV (estimate, at most 0.5)
     - 0.298
     - 0.380
     - 0.279
     - 0.392
   * - top_settle, LSB (at most 0.25)
     - 1.4e-8
     - 2.3e-5
     - 5.2e-7
     - 2.7e-5
   * - sampler_stress device voltage, V (at most 1.32)
     - 1.427 (missed)
     - 1.167
     - 1.197
     - 1.411 (missed)
   * - sampler_stress junction forward bias, V (at most 0.3)
     - 0.230
     - 0.185
     - 0.205
     - 0.211
   * - top_floor, mV (at least 0)
     - 2.96
     - 16.10
     - 7.78
     - 13.23
   * - logic_wake margin, ns (at least 0)
     - 2.11
     - 3.38
     - 3.17
     - 2.88
   * - logic_wake droop, mV (at most 30)
     - 16.1
     - 15.8
     - 12.0
     - 22.1
   * - logic_wake mismatches (at most 0)
     - 0
     - 0
     - 0
     - 0
   * - adc_wake code error, LSB (at most 3)
     - 1
     - 1
     - 1
     - 1

10.2 Mismatch
~~~~~~~~~~~~~

``make mismatch`` runs adc_dc at tt in fast mode on five fixed mismatch
samples (configuration mismatch/adc.toml, outside CI). The figures below
come from an earlier revision's netlists, with the comparator drawn before
its offset fix and the other blocks as schematics, and were not run
again. The offset is the mean code
error of the eight inputs, and the rest is the largest error once that
offset is removed. The results are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Sample
     - Offset at the input (LSB)
     - Largest error without the offset (LSB)
   * - 1
     - -4.750
     - 0.750
   * - 2
     - -3.625
     - 0.625
   * - 3
     - -2.250
     - 0.750
   * - 4
     - -1.875
     - 0.875
   * - 5
     - +3.750
     - 0.750

The offsets have a sigma of 3.28 LSB, within the 5.5 LSB that the
comparator's 6 mV limit gives at the input through alpha = 0.555. No trim
is provided, so every offset stays in the codes.

11 Open items
-------------

The items that stay open after the CI run at 6e6c472 are given in the
table below. Each is printed by CI from signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Status
   * - Sampler device voltage, project aim
     - 1.41 V at fast_hot against the project's own aim of 1.32 V, printed
       as unmet after three recorded attempts, the best with 1.384 V in a
       copy of the bench (Design failures, section 5.4). The rows at the
       kit's 1.6 V limit are met at every corner.
   * - Planted fault latch_tail_clk
     - Missed. The patch changes the schematic, and the delay row simulates
       the unchanged extraction. Only the layout-versus-schematic match
       shows the change.
   * - Planted fault sampler_ring_tie, against the layout match
     - Missed, because no device of the schematic reaches the deep n-well.
       The layout rule script catches the same patch.
   * - Junctions and tie of the sampler's isolated well
     - The sign-off's layout match refuses the kit's isolbox in a
       schematic, and the kit's KLayout deck extracts its deep n-well
       terminal on nBuLay alone. The junctions are not in the signed-off
       netlists (a copy with them moved the sampler's figures by at most
       2%), and the layout rule script checks the tie.
   * - CI time
     - 215.5 CPU minutes and 1928 s of wall time on 8 cores in the CI run
       at 6e6c472, whose benches are those of 24e1aa0 but for one comment
       (149.8 CPU minutes and 1360 s there), against 140 CPU minutes and
       25 minutes (Design failures, section 1.5).
   * - Model agreement at 0 LSB
     - 1 LSB in five of six cases, the row of 1 LSB met (Design failures,
       section 7.4).
   * - Analog power budget, fast mode
     - 26.06 µW at tt against the architecture's 26 µW, within the
       specification's 45 µW.
   * - Parts not built
     - The capacitor arrays, the five DAC driver cells and the decision
       latch are not drawn, and the self-timed mode is not built.

``signoff run --release`` was not run on this revision, and no release is
cut.
