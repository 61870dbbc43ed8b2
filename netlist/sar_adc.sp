* ============================================================================
* sar_adc.sp   top level of the 10-bit SAR ADC
* ============================================================================
* The benches include this file and, ahead of it, one of the two netlists of
* sar_logic_io (netlist/sar_logic_cosim.sp or netlist/sar_logic_gates.sp).

.subckt sar_adc vinp vinn vref vcm clk en speed rst_n
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdd vss

* ----------------------------------------------------------------------------
* Logic supply
* ----------------------------------------------------------------------------
XIENB en_b en vdd vss sg13g2_inv_1
XSW   en en_b vdd vdd_logic vss logic_switch

* ----------------------------------------------------------------------------
* Logic and phases
* ----------------------------------------------------------------------------
XLOGIC clk_run rst_n en_logic cmp sample cmp_en
+ dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ raw_code9 raw_code8 raw_code7 raw_code6 raw_code5 raw_code4 raw_code3 raw_code2
+ raw_code1 raw_code0 raw_valid vdd_logic vss
+ sar_logic_io

XPHASE clk en sample cmp_en clk_run clk_cmp smp_top smp_bot smp_bot_b
+ drv_en drv_en_b en_logic vdd vss phase_gen

* ----------------------------------------------------------------------------
* Output gates
* ----------------------------------------------------------------------------
* Always on, so code and valid are driven low while the logic is off.
XOC9  code9 raw_code9 en_logic vdd vss sg13g2_and2_1
XOC8  code8 raw_code8 en_logic vdd vss sg13g2_and2_1
XOC7  code7 raw_code7 en_logic vdd vss sg13g2_and2_1
XOC6  code6 raw_code6 en_logic vdd vss sg13g2_and2_1
XOC5  code5 raw_code5 en_logic vdd vss sg13g2_and2_1
XOC4  code4 raw_code4 en_logic vdd vss sg13g2_and2_1
XOC3  code3 raw_code3 en_logic vdd vss sg13g2_and2_1
XOC2  code2 raw_code2 en_logic vdd vss sg13g2_and2_1
XOC1  code1 raw_code1 en_logic vdd vss sg13g2_and2_1
XOC0  code0 raw_code0 en_logic vdd vss sg13g2_and2_1
XOVLD valid raw_valid en_logic vdd vss sg13g2_and2_1

* ----------------------------------------------------------------------------
* Sampling
* ----------------------------------------------------------------------------
XSMPP vinp bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 smp_bot smp_bot_b vdd vss sampler
XSMPN vinn bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 smp_bot smp_bot_b vdd vss sampler
XTOP  top_p top_n vcm smp_top vss top_switch

* ----------------------------------------------------------------------------
* DAC arrays
* ----------------------------------------------------------------------------
XDACP top_p bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vss cdac
XDACN top_n bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vss cdac

* ----------------------------------------------------------------------------
* DAC drivers, P side takes the trial code
* ----------------------------------------------------------------------------
XDP10 dac_p9 drv_en drv_en_b bp10 vref vss dac_driver scale=16
XDP9  dac_p8 drv_en drv_en_b bp9  vref vss dac_driver scale=8
XDP8  dac_p7 drv_en drv_en_b bp8  vref vss dac_driver scale=4
XDP7  dac_p6 drv_en drv_en_b bp7  vref vss dac_driver scale=2
XDP6  dac_p5 drv_en drv_en_b bp6  vref vss dac_driver scale=1
XDP5  dac_p4 drv_en drv_en_b bp5  vref vss dac_driver scale=1
XDP4  dac_p3 drv_en drv_en_b bp4  vref vss dac_driver scale=1
XDP3  dac_p2 drv_en drv_en_b bp3  vref vss dac_driver scale=1
XDP2  dac_p1 drv_en drv_en_b bp2  vref vss dac_driver scale=1
XDP1  dac_p0 drv_en drv_en_b bp1  vref vss dac_driver scale=1
* The dummy units go to 0 on the P side and to vref on the N side, which puts
* the transitions at whole LSBs with mid-scale between codes 511 and 512.
XDP0  vss    drv_en drv_en_b bp0  vref vss dac_driver scale=1

* ----------------------------------------------------------------------------
* DAC drivers, N side takes the complement
* ----------------------------------------------------------------------------
XDN10 dac_n9 drv_en drv_en_b bn10 vref vss dac_driver scale=16
XDN9  dac_n8 drv_en drv_en_b bn9  vref vss dac_driver scale=8
XDN8  dac_n7 drv_en drv_en_b bn8  vref vss dac_driver scale=4
XDN7  dac_n6 drv_en drv_en_b bn7  vref vss dac_driver scale=2
XDN6  dac_n5 drv_en drv_en_b bn6  vref vss dac_driver scale=1
XDN5  dac_n4 drv_en drv_en_b bn5  vref vss dac_driver scale=1
XDN4  dac_n3 drv_en drv_en_b bn4  vref vss dac_driver scale=1
XDN3  dac_n2 drv_en drv_en_b bn3  vref vss dac_driver scale=1
XDN2  dac_n1 drv_en drv_en_b bn2  vref vss dac_driver scale=1
XDN1  dac_n0 drv_en drv_en_b bn1  vref vss dac_driver scale=1
XDN0  vdd    drv_en drv_en_b bn0  vref vss dac_driver scale=1

* ----------------------------------------------------------------------------
* Comparator and decision latch
* ----------------------------------------------------------------------------
* cmp is 1 when top_n is above top_p, that is when the input is above the
* trial level and the trial bit is kept.
XCMP  clk_cmp top_n top_p speed cmp_outp cmp_outn vdd vss comparator
XDL   cmp_outn cmp_outp cmp cmp_b vdd vss decision_latch
.ends sar_adc
