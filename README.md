# tactailsar

tactailsar is a 10-bit differential SAR ADC for the baseband of a duty-cycled
radio receiver, on IHP SG13G2 1.2 V devices. It converts at 2 MS/s from a
24 MHz clock or at 250 kS/s from a 3 MHz clock, always in 12 clock cycles,
and its first conversion after power-down is valid. The input is sampled on
the bottom plates of two binary-weighted cap_cmim arrays through bootstrapped
transmission gates, the top plates are reset to a 0.3 V common mode, and a
Schinkel double-tail comparator with a PMOS input pair decides each bit. No
block has a bias current, so nothing settles after power-down.

## 1 Block diagram

The N side mirrors the P side.

```
 vinp ── sampler P ──┬── b_p[10:0] ── cdac P ── top_p ──┬── comparator ── decision_latch ── cmp ──┐
                     │                                   │     (speed)                            │
 vref ── dac_driver ×11                          top_switch ── vcm                                │
                                                                                                  │
 clk, en ── phase_gen ── clk_run, clk_cmp, smp_top, smp_bot, drv_en                               │
                 ▲                                                                                │
                 └── sample, cmp_en ── sar_logic ── dac_p[9:0], dac_n[9:0] ◄──────────────────────┘
                                          └── code[9:0], valid
```

## 2 Results

Every figure below comes from the schematic (no block is drawn yet), in the
`signoff run signoff/adc.toml` of the CI run, with the whole converter's
logic in Icarus through d_cosim except in adc_powerdown, which simulates the
synthesised logic on the kit's cells. The limits are the specification's,
and the verdict of that run was SIGNOFF OPEN.

| Row | Limit | Result | Worst at | Status |
| --- | --- | --- | --- | --- |
| Comparator delay at 1 mV, fast mode | at most 3 ns | 0.85 ns (0.64 to 0.85) | slow_cold | met |
| Comparator offset sigma, 30 seeded samples | at most 6 mV | 3.21 mV | tt | met |
| Comparator input-referred noise (estimate from .noise over the integration window) | at most 0.5 mV (stretch) | 0.44 mV (0.27 to 0.44) | fast_hot, fast mode | met |
| DC codes, eight inputs, both modes | at most 2 LSB | 1 LSB (0 in slow mode) | tt, fast mode | met |
| First four conversions after enable, every corner, both modes | at most 3 LSB | 1 LSB (0 to 1) | tt and fast_hot | met |
| Analog power, fast mode | at most 45 µW | 18.35 µW | tt | met |
| Analog power, slow mode | at most 8 µW (stretch) | 2.39 µW | tt | met |
| Power-down current, logic included, clock running | at most 1 µA | 1.26 µA (1.20 in slow mode) | fast_hot, fast mode | open |
| Top-plate error after a full-scale reversal (the project's own row) | at most 0.25 LSB | 8.7e-5 LSB | fast_hot | met |
| Model SNDR, model agreement, logic bench and reset, flow of the logic | see the specification | not built | | open |

The specification asks for the comparator delay and offset on the extracted
layout. The comparator is not drawn yet, so those two results stand for the
schematic only. The open rows and the parts not yet built are listed in
signoff/pending, which CI prints after the verdict.

Each run of a bench is one ngspice thread. The table below gives the time
of each bench in the same CI run, summed over its runs (from the start and
end of each run's files).

| Bench | Runs | Time (s) |
| --- | --- | --- |
| comparator_delay | 3 | 6 |
| comparator_offset | 30 | 229 |
| comparator_noise | 6 | 16 |
| top_settle | 3 | 10 |
| adc_dc | 2 | 916 |
| adc_wake | 6 | 2121 |
| adc_power | 2 | 551 |
| adc_powerdown | 2 | 1937 |

## 3 Findings of the design review

The review of the plan asked for two figures that no row judges. Both come
from the schematic.

The first table gives the resistance of the MSB sampling gate (bootstrapped
NMOS with its PMOS) against the input level, and the time constant of the
MSB gate with its capacitors (finding R2), from `signoff sim signoff/adc.toml
sampler_ron` at slow_cold and at fast_hot.

| Input (V) | slow_cold (Ω) | fast_hot (Ω) |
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
run at ±0.97 V (finding R1), from the same CI run. It must stay at or above
0 V, so that the off top switch never conducts.

| Bench | Corner | Fast mode (mV) | Slow mode (mV) |
| --- | --- | --- | --- |
| adc_dc | tt | 6.96 | 6.97 |
| adc_wake | tt | 6.90 | 6.90 |
| adc_wake | slow_cold | 7.69 | 7.69 |
| adc_wake | fast_hot | 11.77 | 11.78 |

## 4 Use

The project needs `signoff`, the tool that signs it off, with ngspice 45 and
its Icarus shim for d_cosim, Icarus Verilog, Yosys with read_slang, tclsh,
pytest and the IHP SG13G2 kit under PDK_ROOT. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the list in signoff/pending, which CI prints.

One conversion run at typical (adc_dc, eight DC inputs, fast mode):

    make conversion

The tests of the code extraction and the whole sign-off, as CI runs them:

    make check

`make sim BENCH=comparator_delay CORNER=slow_cold SPEED=1` runs one bench at
one corner while designing.

## 5 Sources

The table below gives the folders.

| Folder | Contents |
| --- | --- |
| netlist/ | one hand-written subcircuit a leaf block, the top level sar_adc.sp, and the two views of the logic for the benches |
| netlist/cdac.sp | generated by netlist/cdac.tcl (1024 unit capacitors a side) |
| rtl/ | sar_logic.sv and its d_cosim wrapper |
| flow/ | synth.tcl, Yosys onto sg13g2_stdcell, writing the logic's SPICE netlist |
| bench/ | ngspice decks, one a bench |
| measure/ | code extraction in Python, used by the post scripts of adc_dc and adc_wake |
| tests/ | pytest tests of measure/, with their records in tests/cases/ |
| signoff/ | adc.toml, the locked adc.limits.toml, and the pending list |
| doc/ | design review and design failures |
