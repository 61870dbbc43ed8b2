adc_dc: eight DC inputs on the whole converter
* ============================================================================
* adc_dc.sp   eight DC inputs, codes against the ideal transfer
* ============================================================================
* Every input lies mid-code, half an LSB from both transitions. The order
* alternates in sign, so each conversion starts from a large step.

.include $ROOT/netlist/sar_logic_cosim.sp
.include $ROOT/netlist/sar_adc.sp
.include $ROOT/bench/adc_fixture.sp

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
.param d1 = -0.969727
.param d2 =  0.700195
.param d3 = -0.432617
.param d4 =  0.969727
.param d5 = -0.129883
.param d6 =  0.426758
.param d7 = -0.706055
.param d8 =  0.133789

* each input changes in mid-conversion, far from both sampling phases
.param s1 = {tfirst + 6*tclk}
.param s2 = {s1 + tconv}
.param s3 = {s2 + tconv}
.param s4 = {s3 + tconv}
.param s5 = {s4 + tconv}
.param s6 = {s5 + tconv}
.param s7 = {s6 + tconv}
.param ramp = 10n

VINP vinp 0 pwl(0 {0.5+d1/2} {s1} {0.5+d1/2} {s1+ramp} {0.5+d2/2} {s2} {0.5+d2/2}
+ {s2+ramp} {0.5+d3/2} {s3} {0.5+d3/2} {s3+ramp} {0.5+d4/2} {s4} {0.5+d4/2}
+ {s4+ramp} {0.5+d5/2} {s5} {0.5+d5/2} {s5+ramp} {0.5+d6/2} {s6} {0.5+d6/2}
+ {s6+ramp} {0.5+d7/2} {s7} {0.5+d7/2} {s7+ramp} {0.5+d8/2})
VINN vinn 0 pwl(0 {0.5-d1/2} {s1} {0.5-d1/2} {s1+ramp} {0.5-d2/2} {s2} {0.5-d2/2}
+ {s2+ramp} {0.5-d3/2} {s3} {0.5-d3/2} {s3+ramp} {0.5-d4/2} {s4} {0.5-d4/2}
+ {s4+ramp} {0.5-d5/2} {s5} {0.5-d5/2} {s5+ramp} {0.5-d6/2} {s6} {0.5-d6/2}
+ {s6+ramp} {0.5-d7/2} {s7} {0.5-d7/2} {s7+ramp} {0.5-d8/2})
VEN  en_source 0 pwl(0 0 {ten} 0 {ten+200p} {vdd})

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.save v(vdd) v(vinp) v(vinn) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(xadc.sample) v(xadc.top_p) v(xadc.top_n)
.tran {tclk/40} {tfirst + 8*tconv + 1.5*tclk}
.csparam tjudge = {tfirst+2*tclk}

.control
run
set wr_singlescale
set wr_vecnames
let sample = v(xadc.sample)
wrdata adc_dc.txt vdd vinp vinn sample valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
meas tran top_p_min min v(xadc.top_p) from=$&tjudge
meas tran top_n_min min v(xadc.top_n) from=$&tjudge
let top_min_v = top_p_min*(top_p_min le top_n_min) + top_n_min*(top_p_min gt top_n_min)
echo "top_min_v = $&top_min_v"
quit
.endc
.end
