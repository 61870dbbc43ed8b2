adc_wake: first four conversions after power-down
* ============================================================================
* adc_wake.sp   four conversions after 2 us of power-down
* ============================================================================
* A +0.97 V conversion precedes the power-down, and the first input after it
* is -0.97 V, so the first sample reverses full scale and so does the second.

.include $ROOT/netlist/sar_logic_cosim.sp
.include $ROOT/netlist/sar_adc.sp
.include $ROOT/bench/adc_fixture.sp

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* en falls and rises in the low half of a clock period. 2 us is a whole
* number of periods in both modes, so the first sample phase after the wake
* starts at the third rising edge, 2.25 periods after en rises.
.param tdown = {tfirst + tconv + 1.75*tclk}
.param tup   = {tdown + 2u}
.param twake = {tup + 2.25*tclk}
.param ramp  = 10n

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
.param d0 =  0.969727
.param d1 = -0.969727
.param d2 =  0.969727
.param d3 = -0.432617
.param d4 =  0.208008

.param s1 = {tdown + 1u}
.param s2 = {twake + 6*tclk}
.param s3 = {s2 + tconv}
.param s4 = {s3 + tconv}

VINP vinp 0 pwl(0 {0.5+d0/2} {s1} {0.5+d0/2} {s1+ramp} {0.5+d1/2} {s2} {0.5+d1/2}
+ {s2+ramp} {0.5+d2/2} {s3} {0.5+d2/2} {s3+ramp} {0.5+d3/2} {s4} {0.5+d3/2}
+ {s4+ramp} {0.5+d4/2})
VINN vinn 0 pwl(0 {0.5-d0/2} {s1} {0.5-d0/2} {s1+ramp} {0.5-d1/2} {s2} {0.5-d1/2}
+ {s2+ramp} {0.5-d2/2} {s3} {0.5-d2/2} {s3+ramp} {0.5-d3/2} {s4} {0.5-d3/2}
+ {s4+ramp} {0.5-d4/2})
VEN  en_source 0 pwl(0 0 {ten} 0 {ten+200p} {vdd} {tdown} {vdd} {tdown+200p} 0
+ {tup} 0 {tup+200p} {vdd})

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.save v(vdd) v(vinp) v(vinn) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(xadc.sample) v(xadc.top_p) v(xadc.top_n)
.tran {tclk/40} {twake + 4*tconv + 1.5*tclk}
.csparam tjudge = {twake}

.control
run
set wr_singlescale
set wr_vecnames
let sample = v(xadc.sample)
wrdata adc_wake.txt vdd vinp vinn sample valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
meas tran top_p_min min v(xadc.top_p) from=$&tjudge
meas tran top_n_min min v(xadc.top_n) from=$&tjudge
let top_min_v = top_p_min*(top_p_min le top_n_min) + top_n_min*(top_p_min gt top_n_min)
echo "top_min_v = $&top_min_v"
quit
.endc
.end
