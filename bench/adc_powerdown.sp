adc_powerdown: supply current in power-down after full-scale conversions
* ============================================================================
* adc_powerdown.sp   power-down current after full-scale conversions
* ============================================================================
* Power-down is entered twice, from a +0.97 V and from a -0.97 V conversion,
* with clk running throughout, and the conversion between them follows a
* wake. Its code is judged by adc_wake, so only its valid is read here. The
* logic runs in d_cosim. Its kit cells sit on the clamped rail and leak a
* few nA, which logic_wake measures on the synthesised netlist.

.include $ROOT/netlist/sar_logic_cosim.sp
.include $ROOT/netlist/sar_adc.sp
.include $ROOT/bench/adc_fixture.sp

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* Each window is 2 us, and its current is averaged over its second
* microsecond, a whole number of periods in both modes.
.param full   = 0.969727
.param tdown1 = {tfirst + tconv + 1.75*tclk}
.param tup    = {tdown1 + 2u}
.param twake  = {tup + 2.25*tclk}
.param tdown2 = {twake + tconv + 1.75*tclk}
.param ramp   = 10n

VINP vinp 0 pwl(0 {0.5+full/2} {tdown1+0.5u} {0.5+full/2} {tdown1+0.5u+ramp} {0.5-full/2})
VINN vinn 0 pwl(0 {0.5-full/2} {tdown1+0.5u} {0.5-full/2} {tdown1+0.5u+ramp} {0.5+full/2})
VEN  en_source 0 pwl(0 0 {ten} 0 {ten+200p} {vdd} {tdown1} {vdd} {tdown1+200p} 0
+ {tup} 0 {tup+200p} {vdd} {tdown2} {vdd} {tdown2+200p} 0)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.save v(valid) i(VDD) i(VREF) i(VCM)
.tran {tclk/40} {tdown2 + 2u}
.csparam first_from  = {tdown1+1u}
.csparam first_to    = {tdown1+2u}
.csparam second_from = {tdown2+1u}
.csparam second_to   = {tdown2+2u}

.control
run
meas tran vdd_first   avg i(VDD)  from=$&first_from  to=$&first_to
meas tran vref_first  avg i(VREF) from=$&first_from  to=$&first_to
meas tran vcm_first   avg i(VCM)  from=$&first_from  to=$&first_to
meas tran vdd_second  avg i(VDD)  from=$&second_from to=$&second_to
meas tran vref_second avg i(VREF) from=$&second_from to=$&second_to
meas tran vcm_second  avg i(VCM)  from=$&second_from to=$&second_to
meas tran second_valid_s when v(valid)=0.6 rise=2
let current_first_ua  = 1e6*(abs(vdd_first) + abs(vref_first) + abs(vcm_first))
let current_second_ua = 1e6*(abs(vdd_second) + abs(vref_second) + abs(vcm_second))
let current_ua = current_first_ua*(current_first_ua ge current_second_ua) + current_second_ua*(current_first_ua lt current_second_ua)
let second_valid_us = second_valid_s*1e6
echo "second_valid_us = $&second_valid_us"
echo "current_first_ua = $&current_first_ua"
echo "current_second_ua = $&current_second_ua"
echo "current_ua = $&current_ua"
quit
.endc
.end
