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
are held at 0 by always-on AND cells. A timed real-number SystemVerilog
model with parameters from each corner's block runs serves the chip's
simulations, and the SAR logic goes through the kit's stock OpenROAD flow.
The datasheet is doc/datasheet.rst.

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

Three blocks are drawn in Magic from the kit's device generators, one
short script each in layout/ with the shared procedures in layout/draw.tcl,
and every bench simulates their extraction with wiring capacitance: the
comparator, the sampler and the top switch. The capacitor arrays, the DAC
drivers, the decision latch, phase_gen and logic_switch are simulated as
their schematics. The pictures below are written by layout/plot.py from
the GDS (`make plot`).

The comparator (24.4 um by 52.6 um) has a common-centroid quad of four
input fingers a side, the tails on the axis and a substrate tie ring.

![Drawn comparator](doc/comparator_layout.png)

The sampler of one side (78.0 um by 20.7 um, instanced on both sides)
places the eleven gates in bit order along the vin line and the bootstrap
circuit with its capacitor at the b10 end. The NMOS on the boosted gate
node stand in one isolated p-well on cap_bot, inside a deep n-well whose
NWell ring is tied to vdd. The sign-off's layout match takes no isolbox,
so no device of the schematic reaches the deep n-well, and the layout rule
script checks that tie instead (Design failures, section 5.6).

![Drawn sampler](doc/sampler_layout.png)

The top switch (6.1 um by 7.5 um) holds the two switches mirrored about
one vcm line inside a substrate tie ring.

![Drawn top switch](doc/top_switch_layout.png)

## 2 Results

Every figure below comes from the CI run at 6e6c472 (`.ci/run` on a clean
clone with an empty HOME and the usual PATH, with the project's
virtual environment made from python3 3.11, `signoff run` on every
configuration in signoff/), which exited 0 in 1928 s (32.1 minutes) of
wall time on 8 cores and took 215.5 CPU minutes (user and system time of
.ci/run and all its children). Its benches differ from those of the run
at 24e1aa0 by one comment, and it gave every figure of that run again;
its time is in section 2.4. The comparator, the sampler and the top
switch are simulated from their extracted layouts (Magic, wiring
capacitance) in every converter bench, and every other analog block from
its schematic. The whole converter runs its logic in Icarus through
d_cosim, and logic_wake and logic_rail run the synthesised logic on the
kit's cells. The model rows run the timed real-number model with
parameters from transistor runs of the blocks at the same corner, except
the logic bench, which runs it on ideal parameters (section 2.2). The
limits are the specification's, and rows whose text is not are the
project's own, in signoff/adc.toml. The table below is written by
doc/results.py from the run's records (report.json and spec/values.csv).
signoff labels every netlist of a models configuration as a schematic, and
the View column names the netlists that were actually run.

<!-- written by doc/results.py from the CI run at 6e6c472 -->
| Row | Limit | Result | Worst at | View | Status |
| --- | --- | --- | --- | --- | --- |
| Comparator delay at 1 mV, fast mode, worst corner, extracted | at most 3 ns | 1.58 ns (0.965 to 1.58) | slow_cold speed=1 | extracted | met |
| Comparator offset sigma, fixed-seed mismatch, extracted | at most 6 mV | 3.09 mV | tt, sigma of 30 samples | extracted | met |
| Comparator input-referred noise, rms, estimate from .noise over the preamp integration window | at most 0.5 mV | 0.392 mV (0.221 to 0.392) | fast_hot speed=1 | extracted | met (stretch) |
| Transistors at typical, both modes, 8 DC inputs across the range, worst code error | at most 2 LSB | 1 LSB (1 to 1) | tt speed=0 | comparator, top_switch, sampler extracted, other blocks schematic | met |
| Transistors at every corner, both modes, worst error of the first four conversions after enable | at most 3 LSB | 1 LSB (0 to 1) | tt speed=0 | comparator, top_switch, sampler extracted, other blocks schematic | met |
| Analog power including reference current, fast mode at 2 MS/s, schematic | at most 45 uW | 26.1 uW | tt speed=1 | comparator, top_switch, sampler extracted, other blocks schematic | met |
| Analog power including reference current, slow mode at 250 kS/s, schematic | at most 8 uW | 3.69 uW | tt speed=0 | comparator, top_switch, sampler extracted, other blocks schematic | met (stretch) |
| Power-down current of the whole IP, logic included, clock running, fast corner, 1.32 V, 85 C, schematic | at most 1 uA | 0.502 uA (0.398 to 0.502) | fast_hot speed=1 | comparator, top_switch, sampler extracted, other blocks schematic | met |
| Model SNDR, fast mode, near-Nyquist sine, slow corner, parameters from that corner's block runs | at least 55 dB | 58.8 dB | slow_cold speed=1 | model, parameters from transistor runs | met |
| Largest code difference between the model and the transistors on the 8 DC inputs | at most 1 LSB | 1 LSB (0 to 1) | tt speed=0 | model and transistors | met |
| Failed checks of the self-checking bench around the model | at most 0 | 0 | no corner | model on ideal parameters and RTL in Icarus | met |
| Outputs unknown after reset in the Icarus reset test | at most 0 | 0 | no corner | RTL in Icarus | met |
| Violations of the routed SAR logic in the sg13g2_stdcell OpenROAD flow | at most 0 | 0 | routed block | routed layout | met |
| Setup slack of the routed SAR logic at the slow corner with a 5% derate | at least 0 ns | 1.37 ns | slow Liberty | routed layout | met |
| Setup slack of the routed SAR logic at the fast corner with a 5% derate | at least 0 ns | 2.2 ns | fast Liberty | routed layout | met |
| Hold slack of the routed SAR logic at the slow corner with a 5% derate | at least 0 ns | 0.363 ns | slow Liberty | routed layout | met |
| Hold slack of the routed SAR logic at the fast corner with a 5% derate | at least 0 ns | 0.124 ns | fast Liberty | routed layout | met |
| Time from vdd_logic within 10% of vdd to en_logic rising, after a wake | at least 0 ns | 2.61 ns (2.61 to 3.17) | tt speed=1 | schematic, logic on kit cells | met |
| Largest droop of vdd_logic below vdd from en_logic rising to the first valid | at most 30 mV | 22.1 mV (12 to 22.1) | fast_hot speed=1 | schematic, logic on kit cells | met |
| Bits of sample, cmp_en, dac_p, code and valid that differ from the expected first conversion after a wake | at most 0 | 0 (0 to 0) | tt speed=1 | schematic, logic on kit cells | met |
| Half the threshold shift between the two starting states of the decision latch, 0.1 LSB at the comparator (alpha 0.555) | at most 0.108 mV | 0 mV (0 to 0) | tt speed=0 | extracted | met |
| Top-plate error after a -0.97 V to +0.97 V reversal, end of a fast-mode sampling phase | at most 0.25 LSB | 8.1e-05 LSB (5.2e-09 to 8.1e-05) | fast_hot | comparator, top_switch, sampler extracted, other blocks schematic | met |
| Largest \|vgs\|, \|vgd\| or \|vds\| of any sampler device over sample and hold cycles, 0 V and 1.0 V inputs | at most 1.32 V | 1.41 V (1.19 to 1.41) | fast_hot | sampler extracted | missed |
| Largest \|vgs\|, \|vgd\| or \|vds\| of any sampler device over sample and hold cycles, against the kit's safe operating limit | at most 1.6 V | 1.41 V (1.19 to 1.41) | fast_hot | sampler extracted | met |
| Largest \|vgb\|, \|vdb\| or \|vsb\| of any sampler device over sample and hold cycles, against the kit's safe operating limit | at most 1.6 V | 1.41 V (1.19 to 1.41) | fast_hot | sampler extracted | met |
| Largest forward bias of any sampler source, drain or well junction over sample and hold cycles | at most 0.3 V | 0.235 V (0.177 to 0.235) | fast_hot | sampler extracted | met |
| Lowest top-plate voltage from the opening of the top switches through the MSB decision, +-1.0 V inputs | at least 0 mV | 7.98 mV (7.98 to 12.3) | tt speed=0 | comparator, top_switch, sampler extracted, other blocks schematic | met |

sampler_device_v is the project's own row in signoff/adc.toml, not a
locked one. It stays printed as unmet with 1.41 V at fast_hot, against the
best of its three recorded attempts, 1.384 V (Design failures, section
5.4). The rows at the kit's safe operating limit of 1.6 V (SG13G2_dev model
library, PSP 103.6 model cards, SOA parameters) are met at every corner.
The junction row now also covers the isolated p-well's own junctions,
which stay reverse-biased by at least 66 mV (slow_cold).

The drawn blocks' own configurations gave the results in the table below,
in the same CI run. Each ran DRC in the kit's KLayout deck, LVS with Magic
and Netgen, the extraction and its rows on the extracted cell.

| Configuration | DRC | LVS | Row | Result | Verdict |
| --- | --- | --- | --- | --- | --- |
| comparator.toml | 0 errors | match | comparator_delay, fast mode, at most 3 ns | 1.58 ns at slow_cold, 1.83 ns at slow_hot, 1.14 ns at tt, 0.96 ns at fast_hot | SIGNOFF OPEN (fault latch_tail_clk missed) |
| sampler.toml | 0 errors | match | sampler_tau at most 0.8 ns, sampler_tau_change at most 0.3 ns, slow_cold | 0.131 ns, 0.033 ns | SIGNOFF OPEN (fault sampler_ring_tie missed by the layout match, caught by the layout rule script) |
| top_switch.toml | 0 errors | match | top_settle, at most 0.25 LSB | 4.0e-05 LSB at slow_cold | SIGNOFF PASS |

adc.toml ended SIGNOFF OPEN with 24 of 25 rows passed (the item above).
Every planted fault was caught except the two listed misses: a shortened
en_logic delay (logic_rail_margin, on the short deck of the wake), a trial
bit that is never cleared (logic_bench), a bootstrap capacitor ten times
too small, drawn and in the schematic (model_sndr), the AABB input pair of
the comparator (layout rule script), the sampler's bootstrap capacitor
top plate on boot (LVS of sampler.toml), the isolated well's ring without
its tie to vdd (layout rule script) and a top switch whose source is on
the wrong net (LVS of top_switch.toml). The ring's missing tie is missed
by the layout match, because no device of the schematic reaches the deep
n-well (section 1 and Design failures, section 5.6), and latch_tail_clk
changes only the schematic while the delay row simulates the extraction.

The comparator's offset sigma is 3.09 mV on its extraction (30 samples,
tt), within the budget of 4 mV, searched from one latch state, because
the hysteresis row bounds the other. On the same 30 seeds the search from
both states gave 3.0902 mV and the search from one 3.0898 mV (Design
failures, section 1.5). The power in fast mode (analog power, the
synthesised logic's own power not included) is 26.06 uW, 0.06 uW
over the architecture's budget of 26 uW and within the specification's
45 uW. It is now the mean of one conversion of each sign after the first,
since further pairs repeat the same two operating points (26.13 uW over
two pairs in the CI run at 4da6d9c, with the same netlists). The power-down row runs the logic as its
d_cosim view, which draws no current. The clamped logic and its switch
draw 0.082 uA in logic_wake at fast_hot, which the 0.502 uA already holds
because the header is a transistor in both benches.

### 2.1 Model

model_sndr converts a coherent sine of 509 cycles in 1024 samples at
-0.5 dBFS in fast mode, with the comparator and array parameters on
mismatch seed 1 and the model's noise. The locked row judges slow_cold,
where the CI run gave 58.75 dB. The other two corners were run with
`signoff sim signoff/adc.toml model_sndr --corner CORNER --at speed=1` on
an earlier revision (58.07 dB at tt, 57.41 dB at fast_hot, before the
comparator and the sampler were redrawn) and were not run again.

adc_dc runs its eight inputs on the transistors (the plain deck
bench/adc_dc.sp, which a designer can run alone) and then on the model,
with the block runs of the same corner and mode, in one run at every
corner in both modes. Neither side has mismatch or noise. Each run
characterises the comparator in its own mode only, and the model stops if
it is asked to convert in a mode whose figures its parameter file lacks.
The model carries the threshold of the extracted comparator without
mismatch at its corner, from both latch states, and the hysteresis row
reads that same search. The largest code differences in the CI run are
given below, with the time of each run from the file times of its run
folder.

| Corner | Fast mode (LSB) | Slow mode (LSB) | adc_dc run, fast and slow (s) |
| --- | --- | --- | --- |
| tt | 1 | 1 | 506, 547 |
| slow_cold | 1 | 0 | 614, 656 |
| fast_hot | 1 | 1 | 581, 608 |

The row (at most 1 LSB) is met, and the aim of 0 LSB is not. Kickback
through the drivers, the charge of the opening top switches and the
input-dependent delay were measured and carried in a copy of the model,
which still differed by 1 LSB in the cases it was run on and added about
70 CPU minutes to CI, so it did not land (Design failures, section 7.4).
The redrawn comparator's threshold without mismatch is -0.35 mV at tt in
fast mode (0.01 mV before), which the model carries.

`make density` (configuration records/adc.toml, outside CI) runs the model
at slow_cold in fast mode on a ramp from 4 LSB below to 4 LSB above full
scale with 20 steps a code. On the sources of the CI run at e1e87dc, after
that run, it gave a DNL of +0.40 and -0.35 LSB, an INL of +0.40 and
-0.30 LSB and no missing codes. `make sine-run` (same configuration)
compares the front end on the transistors with the model on a near-Nyquist
sine at slow_cold. On the same sources it gave an effective tracking time constant of
1.361 ns on the transistors (drawn sampler and top switch extracted)
against 1.339 ns in the model, with the held values within 0.063 LSB from
the second sample on. Neither record was run again on this revision.

### 2.2 Logic

logic_bench ran 1997 conversions with 240 drops of en or rst_n, including
en dropped in each of the twelve cycles and as pulses shorter than a
period, with no failure and no unknown output after reset. It runs the
model on ideal parameters written in the project (model/ideal.params): no
comparator offset, hysteresis or noise, binary capacitor weights, the
budgeted comparator delays and one gate resistance at every level. The
bench judges the logic, on which no analog figure bears, so it needs no
block run and no corner. Its codes must equal the ideal code within half
an LSB, and its register checks follow the comparator's decisions bit for
bit. The whole bench took 7 s in the CI run, against 350 s with block
runs at tt before. Of the 256 s that Icarus took on the ideal parameters
with the earlier model, the leakage loop, which steps every 0.5 ns through
each hold, took 215 s and the tracking at 0.1 ns 38 s. The model now skips
that loop when the file gives no leakage, and the bench tracks at 1 ns,
which with one gate resistance at every level is the exact response to a
held input. The stock OpenROAD flow of sar_logic (flow/logic_flow.tcl, ORFS, slow and fast
Liberty, 5% derate) routed 172 cells without fill in a die of 116.8 um by
116.8 um with no violation.

### 2.3 Release

`signoff run --release` was not run on this revision. It would fail on
comparator.toml and sampler.toml, whose planted faults latch_tail_clk and
sampler_ring_tie are listed misses, and no release is cut.

### 2.4 Run times

Each run of a bench is one ngspice thread. The table below gives the time
of each bench in the CI run at 24e1aa0, from the file times of its run
folders (the deck or command written, its log last written), which for a
single-threaded run on its own core is close to its CPU time. The whole CI
took 149.8 CPU minutes (user and system time of .ci/run and all its
children) and 1360 s of wall time on 8 cores. The wall time is within the
aim of 25 minutes, and the CPU time misses the aim of 140 minutes, so it
stays in signoff/pending.

| Bench | Runs | Time (s) | Longest run (s) | Change in this revision |
| --- | --- | --- | --- | --- |
| adc_dc | 6 | 3512 | 656 | transistors and model in one run, at every corner in both modes (was adc_dc 864 s and model_match 3270 s) |
| adc_wake | 6 | 2161 | 400 | none |
| logic_wake | 3 | 920 | 317 | no longer judges the rail margin |
| adc_powerdown | 2 | 424 | 275 | 2 us windows, no wake code (was 482 s) |
| comparator_offset | 30 | 343 | 19 | one latch state, 5 ns evaluation in fast mode (was 722 s) |
| adc_power | 2 | 331 | 172 | one conversion of each sign after the first (was 533 s) |
| sampler_stress | 3 | 232 | 83 | the well's own junctions printed |
| logic_rail | 3 | 211 | 77 | new, the rail margin on the wake alone |
| top_floor | 6 | 198 | 37 | none |
| model_sndr | 1 | 121 | 121 | the comparator in its own mode only (was 199 s) |
| logic_flow | 1 | 56 | 56 | none |
| comparator_delay | 3 | 30 | 10 | none |
| comparator_noise | 6 | 20 | 4 | none |
| top_settle | 3 | 9 | 3 | none |
| logic_bench | 1 | 7 | 7 | ideal parameters, no block run (was 350 s) |

comparator_hysteresis (159 s before) no longer runs in CI, because its row
reads the same search in adc_dc's block runs. The planted faults of
adc.toml took 140 s of wall time (short_logic_delay reruns logic_rail at
three corners, small_bootstrap_cap reruns model_sndr, trial_bit_kept
reruns logic_bench), against 530 s before. The configurations run side
by side, so the drawn blocks' configurations (DRC, LVS, extraction, their
rows and faults, under a minute each) share the first minutes with the
converter's runs. The build, the tests (109 pytest cases, about 51 s) and
the layout rule script take about 2 minutes before signoff starts.

The CI run at 6e6c472, whose benches differ from those of 24e1aa0 by
one comment, took 215.5 CPU minutes and 1928 s of wall time on the same
8 cores: the same work took 44% more CPU time (the 109 pytest cases 76 s
against 51 s), and the file times of its run folders add up to 362
minutes, so its runs shared cores and their file times are no measure of
their CPU time. Both aims were missed in that run, and so were CI's
limits of 30 minutes on 8 cores and 150 CPU minutes. The table above keeps
the run at 24e1aa0. What slowed the machine was not found: no other
process of the project's ran beside it.

A CI run at 4da6d9c, which differed from 24e1aa0 only by adc_power's
five conversions and a 10 ns evaluation window in the fast-mode threshold
searches, took 146.1 CPU minutes and 1303 s. The run at 24e1aa0 did less
work but took more CPU time, because the machine ran slower: the unchanged
benches took 10 to 20% longer (logic_wake 264 to 276 s a run
against 301 to 317 s, sampler_stress 64 to 68 s against 73 to 83 s). The
same deck took 7.5 s alone and 8.0 to 8.4 s as one of eight at once, so
a full machine adds about 9% to every run. The speed-ups tried on the
converter decks are recorded in Design failures, sections 1.4 and 1.5.
The benches are listed longest first, which keeps long runs from starting
late.

## 3 Crossings

The shortest bench of each block was run once at the four crossings that
the specification's ranges allow, with `make crossings` on the sources of
the CI run at e1e87dc (configuration crossings/adc.toml, outside CI),
after that run, and was not run again on this revision. The rail margin
now has its own short deck (logic_rail), which gave the same margins as
logic_wake at the three corners, and `make crossings` runs both. The
comparator, the sampler and the top switch are their extractions, and the
other blocks are schematics. The corners are named as in that
configuration.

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
| comparator_delay, ns (at most 3) | 0.998 | 1.294 | 1.579 | 0.965 |
| comparator_hysteresis, mV, slow and fast (at most 0.108) | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| comparator_noise, mV (estimate, at most 0.5) | 0.298 | 0.380 | 0.279 | 0.392 |
| top_settle, LSB (at most 0.25) | 1.4e-8 | 2.3e-5 | 5.2e-7 | 2.7e-5 |
| sampler_stress device_v, V (at most 1.32) | **1.427** | 1.167 | 1.197 | **1.411** |
| sampler_stress junction_forward_v, V (at most 0.3) | 0.230 | 0.185 | 0.205 | 0.211 |
| top_floor top_min_mv, mV (at least 0) | 2.96 | 16.10 | 7.78 | 13.23 |
| logic_wake margin_ns, ns (at least 0) | 2.11 | 3.38 | 3.17 | 2.88 |
| logic_wake droop_mv, mV (at most 30) | 16.1 | 15.8 | 12.0 | 22.1 |
| logic_wake mismatches (at most 0) | 0 | 0 | 0 | 0 |
| adc_wake code_error_lsb, LSB (at most 3) | 1 | 1 | 1 | 1 |

The sampler's device voltage misses the project's aim of 1.32 V at both
crossings at 1.32 V, as it does at fast_hot, and meets the kit's 1.6 V at
every crossing. Every other figure meets its row. adc_wake reads 1 LSB at
every crossing. The hysteresis of the extracted comparator reads 0 mV at
the crossings, because both searches end on the same step, and its
threshold without mismatch lies between -0.41 mV and -0.14 mV there.

## 4 Mismatch

`make mismatch` runs adc_dc at tt in fast mode on five fixed mismatch
samples (configuration mismatch/adc.toml, outside CI). The figures below
come from a run on an earlier revision, with the comparator drawn before
its offset fix and the other blocks as schematics, and were not run again
on this one. adc_dc is now the command bench of section 2.1, which prints
the same offset and residual figures from the same deck, and `make
mismatch` has not been run with it. The offset is the mean code
error of the eight inputs, and the rest is the largest error once that
offset is removed. The text of that run gave the comparator's offset as
about 3.2 mV sigma; the CI row of this revision gives 3.09 mV, about
2.9 LSB at the input through the attenuation of 0.555.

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
slow_cold on a later sampler gave a time constant of 0.161 ns and a change
of 0.042 ns, and the drawn sampler with its isolated p-well gives 0.131 ns
and 0.033 ns (sampler.toml, CI run at 24e1aa0), within the budgets of
0.8 ns and 0.3 ns; the table was not run again.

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
run at +-0.97 V (finding R1), from the CI run at e1e87dc, with the
attenuation of 0.555. The floor at +-1.0 V is the row top_floor of section 2.

| Bench | Corner | Fast mode (mV) | Slow mode (mV) |
| --- | --- | --- | --- |
| adc_dc | tt | 15.93 | 15.93 |
| adc_wake | tt | 16.00 | 15.96 |
| adc_wake | slow_cold | 16.77 | 16.73 |
| adc_wake | fast_hot | 20.26 | 20.32 |

Every finding of the reviews, with its fix and the run that covers it, is
in the Design review, sections 2 to 6.

## 6 Use

The project needs `signoff`, the tool that signs it off, with ngspice 45
and its Icarus shim for d_cosim, Icarus Verilog 13, Yosys with read_slang,
tclsh, Magic, Netgen, KLayout with its Python module, OpenROAD with the
OpenROAD flow scripts for the kit under FLOW_HOME, python3 with its venv
module, and the IHP SG13G2 kit under PDK_ROOT. flow/tool_versions.tcl
checks each tool and its version before every build and test (`make
tools`, which `make all` and `make test` run first, and .ci/run) and stops
with the tool, the version found and the one needed, because an older
Icarus on PATH fails deep inside the model (with /usr/bin first on PATH,
`make venv test` stops there on the distribution's Icarus 12). `make
venv` puts NumPy and
pytest into build/venv with whichever python3 comes first on PATH, the
distribution's own (which refuses pip, PEP 668) or another, and every
recipe of the Makefile runs with that environment first on PATH. The last
line of each `signoff run` is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is on the list in
signoff/pending, which CI prints.

One conversion run at typical (adc_dc, eight DC inputs, fast mode):

    make conversion

The tests, the layouts and their rule script, and the whole sign-off of
every configuration in signoff/ (adc, comparator, sampler and top_switch,
side by side, each one's output printed whole as it ends), as CI runs
them:

    make check

`make sim BENCH=comparator_delay CORNER=slow_cold SPEED=1` runs one bench at
one corner while designing. `make crossings`, `make mismatch`, `make
density` and `make sine-run` run the records of sections 2.1, 3 and 4
outside CI, `make pnr` runs the logic's physical flow alone, and `python3
doc/plots.py build/signoff/adc` and `python3 doc/results.py build/signoff/adc
--name RUN` redraw the datasheet's figures and results table from a
sign-off run (the plots need matplotlib).

## 7 Sources

The table below gives the folders. doc/datasheet.rst is the IP's datasheet.

| Folder | Contents |
| --- | --- |
| netlist/ | one hand-written subcircuit a leaf block, the top level sar_adc.sp, and the two views of the logic for the benches |
| netlist/cdac.sp | generated by netlist/cdac.tcl (1024 unit capacitors a side) |
| layout/ | comparator.tcl, sampler.tcl and top_switch.tcl (Magic), draw.tcl (their shared procedures for placing a kit device and wiring a channel), rules.py (LU.b, wide-metal spacing, input-pair centroids and deep n-well ties, KLayout Python), plot.py |
| rtl/ | sar_logic.sv and its d_cosim wrapper |
| model/ | sar_adc_model.sv (timed real-number model), params.tcl (the block runs that give its parameters), ideal.params (the logic bench's ideal parameters, hand-written), the model_sndr and sine_sampling scripts and their testbenches |
| flow/ | synth.tcl (Yosys onto sg13g2_stdcell for the transistor benches), logic_flow.tcl with its ORFS configuration and SDC (place and route and timing), tool_versions.tcl (the tools and versions that the build reads) |
| bench/ | ngspice decks, one a bench, with the fixtures that several include, adc_dc.tcl (the eight DC inputs on the transistors and the model), and the logic and density testbenches with their script |
| measure/ | code, sequence, SNDR and code-density measurements in Python |
| tests/ | pytest tests of measure/, the model and layout/rules.py, the generator of the rule cases (make_layout_cases.py, writing into tests/cases/layout/), and the planted faults in tests/faults/ |
| signoff/ | adc.toml, comparator.toml, sampler.toml, top_switch.toml, the locked limits and the pending list |
| crossings/, mismatch/, records/ | configurations of the runs outside CI |
| doc/ | datasheet, design review, design failures, the figures, plots.py and results.py, and results_table.rst (written by results.py) |
