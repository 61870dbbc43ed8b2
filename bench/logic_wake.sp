logic_wake: logic rail and first conversion after power-down
* ============================================================================
* logic_wake.sp   logic rail and sequence after a wake
* ============================================================================

.include $ROOT/netlist/sar_logic_gates.sp
.include $ROOT/bench/logic_fixture.sp

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* The run ends after the valid of the first conversion. The power-down
* current is averaged over the last 100 ns before en rises.
.param tend = {edge0 + 13.5*tclk}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.save v(vdd) v(vdd_logic) v(en) v(en_logic) v(clk_run) v(sample) v(cmp_en)
+ v(dac_p9) v(dac_p8) v(dac_p7) v(dac_p6) v(dac_p5) v(dac_p4) v(dac_p3) v(dac_p2)
+ v(dac_p1) v(dac_p0) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0) v(valid) i(VSW)
* The clamped logic's nodes have almost no conductance at slow_cold, so a
* 1 Tohm shunt on every node lets the operating point converge.
.option rshunt=1e12
.tran 200p {tend}
.csparam pd_from = {tup - 100n}
.csparam pd_to   = {tup}
.csparam up_from = {tup - 1n}
.csparam level   = {0.9*vdd}
.csparam half    = {vdd/2}
.csparam full    = {vdd}
.csparam code_pattern = {512*b9 + 256*b8 + 128*b7 + 64*b6 + 32*b5 + 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0}

.control
run

* power-down current
meas tran pd_switch avg i(VSW) from=$&pd_from to=$&pd_to
let pd_logic_ua = 1e6*abs(pd_switch)

* rail and enable
meas tran en_rise   when v(en)=$&half rise=1 from=$&up_from
meas tran rail_up   when v(vdd_logic)=$&level rise=1 from=$&up_from
meas tran logic_up  when v(en_logic)=$&half rise=1 from=$&up_from
let rail_ns   = 1e9*(rail_up - en_rise)
let margin_ns = 1e9*(logic_up - rail_up)
let logic_ns  = 1e9*(logic_up - en_rise)

* droop from en_logic on
meas tran rail_low min v(vdd_logic) from=$&logic_up
let droop_mv = 1e3*($&full - rail_low)

* inrush through the header until en_logic rises
meas tran wake_peak min i(VSW) from=$&up_from to=$&logic_up
meas tran wake_charge integ i(VSW) from=$&up_from to=$&logic_up
let wake_peak_ma = 1e3*abs(wake_peak)
let wake_charge_pc = 1e12*abs(wake_charge)

echo "rail_ns = $&rail_ns"
echo "logic_ns = $&logic_ns"
echo "margin_ns = $&margin_ns"
echo "droop_mv = $&droop_mv"
echo "pd_logic_ua = $&pd_logic_ua"
echo "wake_peak_ma = $&wake_peak_ma"
echo "wake_charge_pc = $&wake_charge_pc"

set wr_singlescale
set wr_vecnames
let pattern = 0*v(vdd) + $&code_pattern
let en_logic = v(en_logic)
let clk_run = v(clk_run)
let sample = v(sample)
let cmp_en = v(cmp_en)
wrdata logic_wake.txt vdd pattern en_logic clk_run sample cmp_en dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
quit
.endc
.end
