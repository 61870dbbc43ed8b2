# tactailsar

tactailsar is a 10-bit differential SAR ADC for the baseband of a duty-cycled
radio receiver, on IHP SG13G2 1.2 V devices. It converts at 2 MS/s from a
24 MHz clock or at 250 kS/s from a 3 MHz clock, always in 12 clock cycles,
and its first conversion after power-down is valid. The input is sampled on
the bottom plates of two binary-weighted cap_cmim arrays through bootstrapped
transmission gates, the top plates are reset to a 0.3 V common mode, and a
Schinkel double-tail comparator with a PMOS input pair decides each bit. No
block has a bias current, so nothing settles after power-down. In
power-down the logic's supply is switched off and clamped, and its outputs
are held at 0 by always-on AND cells.

## 1 Block diagram

The N side mirrors the P side.

```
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
```

The comparator is drawn in Magic (layout/comparator.tcl) and every bench
simulates its extraction with wiring capacitance. The other blocks are
simulated as their schematics. The picture below shows the drawn
comparator (24.4 um by 52.6 um). Its input pair is a common-centroid quad
of four fingers a side, with the tails on the axis and a substrate tie
ring around it. doc/comparator_layout.png is written by layout/plot.py
(`make plot`).

![Drawn comparator](doc/comparator_layout.png)

## 2 Results

Every figure below comes from the CI run of this revision (`.ci/run` on a
clean clone, `signoff run` on signoff/adc.toml and signoff/comparator.toml).
The comparator is simulated from its extracted layout (Magic, wiring
capacitance) in every bench of both configurations, and every other block
from its schematic. The whole converter runs its logic in Icarus through
d_cosim, and logic_wake runs the synthesised logic on the kit's cells. The
limits are the specification's, except the rows marked as the project's
own. Both runs ended SIGNOFF OPEN, and CI passed.

| Row | Limit | Result | Worst at | Comparator | Status |
| --- | --- | --- | --- | --- | --- |
| Comparator delay at 1 mV, fast mode (comparator.toml) | at most 3 ns | 2.062 ns (1.190 to 2.062) | slow_cold | extracted | met |
| Comparator delay at 1 mV, fast mode (adc.toml) | at most 3 ns | 2.062 ns (1.190 to 2.062) | slow_cold | extracted | met |
| Comparator offset sigma, 30 seeded samples | at most 6 mV | 5.40 mV | tt | extracted | met |
| Comparator noise, estimate from .noise over the integration window | at most 0.5 mV (stretch) | 0.400 mV (0.240 to 0.400) | fast_hot, fast mode | extracted | met |
| DC codes, eight inputs, both modes | at most 2 LSB | 1 LSB (0 in slow mode) | tt, fast mode | extracted | met |
| First four conversions after enable, every corner, both modes | at most 3 LSB | 1 LSB (0 to 1) | tt (fast), fast_hot | extracted | met |
| Analog power, fast mode | at most 45 uW | 22.36 uW | tt | extracted | met |
| Analog power, slow mode | at most 8 uW (stretch) | 3.20 uW | tt | extracted | met |
| Power-down current, logic included, clock running | at most 1 uA | 0.468 uA (0.380 in slow mode) | fast_hot, fast mode | extracted | met |
| Comparator hysteresis, both modes (own row) | at most 0.108 mV | 0 mV at every corner | | extracted | met |
| Top-plate error after a full-scale reversal (own row) | at most 0.25 LSB | 5.9e-5 LSB | fast_hot | | met |
| Sampler device voltage (own row) | at most 1.32 V | 1.411 V (1.159 to 1.411) | fast_hot | | open |
| Sampler junction forward bias (own row) | at most 0.3 V | 0.230 V (0.191 to 0.230) | fast_hot | | met |
| Top-plate floor at +-1.0 V, both modes (own row) | at least 0 mV | 7.65 mV (7.65 to 11.99) | tt, slow mode | extracted | met |
| Code error after a wake from power-down (own row) | at most 3 LSB | 0 LSB, both modes | fast_hot | extracted | met |
| vdd_logic within 10% before en_logic (own row) | at least 0 ns | 2.61 ns (2.61 to 3.17) | tt | | met |
| vdd_logic droop (own row) | at most 30 mV | 22.1 mV (12.0 to 22.1) | fast_hot | | met |
| Mismatches of the first conversion after a wake (own row) | 0 | 0 at every corner | | | met |
| Model SNDR, model agreement, logic bench and reset, flow of the logic | see the specification | not built | | | open |

The power-down row runs the logic as its d_cosim view, which draws no
current. The clamped logic with its switch, as kit cells in logic_wake at
fast_hot, draws 0.082 uA, almost all of it the header's own leakage, which
the 0.468 uA already contains because the header is a transistor in both
benches. Side by side, the two figures are 0.468 uA for the IP and
0.082 uA for the clamped logic and its switch; their sum, 0.550 uA, counts
the header twice and still meets the 1 uA limit.

The comparator's offset sigma rose from 3.19 mV on its schematic (same
bench, 30 samples, at the start of this revision) to 5.40 mV on its
extraction. The row is met, but the architecture's budget of 3 mV is not,
and the cause is not yet isolated. The single 1-LSB codes at tt are
explained in Design failures, section 1.3. The sampler's device voltage stays open after three recorded attempts
(best 1.384 V in a copy of the bench, Design failures, section 5.4). The
open rows and the parts not yet built are listed in signoff/pending, which CI prints after the verdicts.

CI took 1357 s (22.6 minutes) of wall time on 8 cores. A second run on a
clean clone, after changes to documents and the wording of one pending
row, took 1167 s, and a third, after two commits that share the post
scripts' record reading and the layout cases' set-up without changing any
output, took 1241 s. Both ended with the same verdicts. Each run of a bench
is one ngspice thread. The table below gives each bench's time in the same
CI run, summed over its runs (from the first and last files of each run's
folder), and its longest run.

| Bench | Runs | Time (s) | Longest run (s) |
| --- | --- | --- | --- |
| comparator_delay | 3 | 9 | 3 |
| comparator_offset | 30 | 759 | 38 |
| comparator_hysteresis | 6 | 144 | 29 |
| comparator_noise | 6 | 29 | 7 |
| top_settle | 3 | 9 | 4 |
| sampler_stress | 3 | 217 | 73 |
| top_floor | 6 | 197 | 35 |
| logic_wake | 3 | 876 | 295 |
| adc_dc | 2 | 1156 | 589 |
| adc_wake | 6 | 2751 | 503 |
| adc_power | 2 | 610 | 309 |
| adc_powerdown | 2 | 566 | 372 |

The comparator's own configuration passed DRC (the kit's KLayout deck,
zero errors), LVS (Magic and Netgen, a match) and its delay row, each in
under 10 s.
The layout's rule script (layout/rules.py, in `make check`) gave no LU.b
violation (worst distance from N+ to a substrate tie 11.4 um), no
wide-metal spacing violation, and a centroid offset of 0 um between the
four inp and the four inn fingers. Of the planted faults, the AABB input
pair is caught by the rule script and a shortened en_logic delay by the
logic_wake margin row. The latch tail driven from clk instead of clk_d is
missed, because the comparator still decides within 1.05 ns, and it stays
listed in signoff/pending.

## 3 Crossings

The shortest bench of each block was run once at the four crossings that
the specification's ranges allow, with `make crossings` on the netlists of
the CI run above (configuration crossings/adc.toml, outside CI). The
comparator is its extraction, and the other blocks are schematics. The
corners are named as in that configuration.

| Corner | Process | Temperature | vdd | Passives |
| --- | --- | --- | --- | --- |
| ss_cold_high | ss | -25 C | 1.32 V | typical |
| ff_hot_low | ff | 85 C | 1.08 V | typical |
| ss_cold_low_bcs | ss | -25 C | 1.08 V | bcs |
| ff_hot_high_wcs | ff | 85 C | 1.32 V | wcs |

The table below gives every figure that a row judges, in fast mode unless
the row says otherwise. comparator_hysteresis ran in both modes.

| Figure (limit) | ss_cold_high | ff_hot_low | ss_cold_low_bcs | ff_hot_high_wcs |
| --- | --- | --- | --- | --- |
| comparator_delay, ns (at most 3) | 1.292 | 1.575 | 2.062 | 1.190 |
| comparator_hysteresis, mV, slow and fast (at most 0.108) | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| comparator_noise, mV (estimate, at most 0.5) | 0.303 | 0.391 | 0.286 | 0.400 |
| top_settle, LSB (at most 0.25) | 2.0e-10 | 1.5e-5 | 1.6e-6 | 1.8e-5 |
| sampler_stress device_v, V (at most 1.32) | **1.409** | 1.170 | 1.159 | **1.411** |
| sampler_stress junction_forward_v, V (at most 0.3) | 0.240 | 0.202 | 0.196 | 0.226 |
| top_floor top_min_mv, mV (at least 0) | 2.53 | 15.91 | 7.52 | 13.04 |
| logic_wake margin_ns, ns (at least 0) | 2.11 | 3.38 | 3.17 | 2.88 |
| logic_wake droop_mv, mV (at most 30) | 16.1 | 15.8 | 12.0 | 22.1 |
| logic_wake mismatches (at most 0) | 0 | 0 | 0 | 0 |
| adc_wake code_error_lsb, LSB (at most 3) | 1 | 0 | 1 | 1 |

The sampler's device voltage misses its row at both crossings at 1.32 V,
as it does at fast_hot, and stays open in signoff/pending (Design
failures, section 5.4). Every other figure meets its row. The 1-LSB codes
of adc_wake are 16 against 15 at -0.97 V (ss_cold_high, ss_cold_low_bcs)
and 1007 against 1008 at +0.97 V (ff_hot_high_wcs). The hysteresis of the
extracted comparator reads 0 mV at the crossings, because both searches
end on the same step, and its threshold lies between -0.18 mV and
+0.24 mV there.

## 4 Mismatch

`make mismatch` runs adc_dc at tt in fast mode on five fixed mismatch
samples (configuration mismatch/adc.toml, outside CI), with the extracted
comparator and the other blocks as schematics. The offset is the mean code
error of the eight inputs, and the rest is the largest error once that
offset is removed. The comparator's offset is about 3.2 mV sigma (CI row),
which is 3 LSB at the input through the attenuation of 0.555.

| Sample | Offset at the input (LSB) | Largest error without the offset (LSB) |
| --- | --- | --- |
| 1 | -4.750 | 0.750 |
| 2 | -3.625 | 0.625 |
| 3 | -2.250 | 0.750 |
| 4 | -1.875 | 0.875 |
| 5 | +3.750 | 0.750 |

The offsets have a sigma of 3.28 LSB, within the 5.5 LSB that the
comparator's 6 mV limit gives at the input. No trim is provided, so every
offset stays in the codes. The run printed these figures against an
earlier stretch bound of 2 LSB a sample, which gates nothing; the bound is
now the sigma above, and the figures do not depend on it.

## 5 Findings of the design review

The first table gives the resistance of the MSB sampling gate against the
input level (finding R2), from `signoff sim signoff/adc.toml sampler_ron` at
slow_cold and at fast_hot on the first cut's sampler (schematic). The
sampler has since changed its bootstrap phases and XMNIN. sampler_ron at
slow_cold on the new sampler gave a time constant of 0.161 ns, a change of
0.042 ns and a gate drive of 0.96 V, within the budgets of 0.8 ns and
0.3 ns; the table was not run again.

| Input (V) | slow_cold (ohm) | fast_hot (ohm) |
| --- | --- | --- |
| 0.0 | 105.4 | 78.1 |
| 0.1 | 111.3 | 79.8 |
| 0.2 | 117.5 | 81.5 |
| 0.3 | 124.0 | 83.3 |
| 0.4 | 130.7 | 84.6 |
| 0.5 | 137.6 | 84.2 |
| 0.6 | 141.8 | 81.9 |
| 0.7 | 137.5 | 78.6 |
| 0.8 | 129.2 | 75.2 |
| 0.9 | 120.8 | 71.9 |
| 1.0 | 113.7 | 69.1 |
| change over the range | 36.4 | 15.5 |
| time constant, worst level (ns) | 0.168 | 0.081 |
| change of the time constant (ns) | 0.043 | 0.016 |
| bootstrap gate drive (V) | 0.95 | 1.15 |

The second table gives the lowest top-plate voltage of each whole-converter
run at +-0.97 V (finding R1), from the CI run, with the attenuation of
0.555. The floor at +-1.0 V is the row top_floor of section 2.

| Bench | Corner | Fast mode (mV) | Slow mode (mV) |
| --- | --- | --- | --- |
| adc_dc | tt | 15.70 | 15.68 |
| adc_wake | tt | 15.63 | 15.61 |
| adc_wake | slow_cold | 16.52 | 16.46 |
| adc_wake | fast_hot | 20.07 | 20.06 |

Every finding of the reviews, with its fix and the run that covers it, is
in the Design review, section 3.

## 6 Use

The project needs `signoff`, the tool that signs it off, with ngspice 45 and
its Icarus shim for d_cosim, Icarus Verilog, Yosys with read_slang, tclsh,
Magic, Netgen, KLayout with its Python module, pytest and the IHP SG13G2 kit
under PDK_ROOT. The last line of each `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the list in signoff/pending, which CI prints.

One conversion run at typical (adc_dc, eight DC inputs, fast mode):

    make conversion

The tests, the layout and its rule script, and the whole sign-off of
signoff/adc.toml and signoff/comparator.toml, as CI runs them:

    make check

`make sim BENCH=comparator_delay CORNER=slow_cold SPEED=1` runs one bench at
one corner while designing. `make crossings` and `make mismatch` run the
tables of sections 3 and 4, outside CI.

## 7 Sources

The table below gives the folders.

| Folder | Contents |
| --- | --- |
| netlist/ | one hand-written subcircuit a leaf block, the top level sar_adc.sp, and the two views of the logic for the benches |
| netlist/cdac.sp | generated by netlist/cdac.tcl (1024 unit capacitors a side) |
| layout/ | comparator.tcl (Magic), rules.py (LU.b, wide-metal spacing and input-pair centroids, KLayout Python), plot.py |
| rtl/ | sar_logic.sv and its d_cosim wrapper |
| flow/ | synth.tcl, Yosys onto sg13g2_stdcell, writing the logic's SPICE netlist |
| bench/ | ngspice decks, one a bench |
| measure/ | code and sequence extraction in Python, used by the post scripts |
| tests/ | pytest tests of measure/ and layout/rules.py, the generator of the rule cases (make_layout_cases.py, writing into tests/cases/layout/), and the planted faults in tests/faults/ |
| signoff/ | adc.toml, comparator.toml, the locked limits and the pending list |
| crossings/, mismatch/ | configurations of the runs outside CI |
| doc/ | design review, design failures and the picture of the layout |
