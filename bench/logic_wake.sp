logic_wake: logic rail and first conversion after power-down
* ============================================================================
* logic_wake.sp   logic rail and sequence after a wake
* ============================================================================

.include $ROOT/netlist/sar_logic_gates.sp

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* en rises a quarter period before a rising edge of clk, as in adc_wake, so
* cycle 0 begins at the third rising edge after it and each bit is decided
* at a known edge. The power-down current is averaged over the last 100 ns
* before en rises.
.param tclk   = {speed > 0.5 ? 1/24meg : 1/3meg}
.param tstart = 2n
.param tup    = {tstart + 4.75*tclk}
.param edge0  = {tup + 2.25*tclk}
.param tend   = {edge0 + 13.5*tclk}

* ----------------------------------------------------------------------------
* Comparator pattern
* ----------------------------------------------------------------------------
* Bit i is decided at the rising edge that ends cycle 11 - i, so cmp takes
* its value from the middle of that cycle to the middle of the next.
.param b9 = 1
.param b8 = 0
.param b7 = 0
.param b6 = 1
.param b5 = 1
.param b4 = 0
.param b3 = 1
.param b2 = 0
.param b1 = 1
.param b0 = 1
.param slew = 200p

.func tbit(k) {edge0 + (k + 0.5)*tclk}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The switch has its own source, so its power-down current and that of the
* clamped logic behind it are measured alone.
VDD   vdd    0 {vdd}
VSW   vdd_sw 0 {vdd}
VDDB  vddb   0 {vdd}
VREF  vref   0 {vref}

* ----------------------------------------------------------------------------
* Clock and controls through kit buffers
* ----------------------------------------------------------------------------
VCLK  clk_src 0 pulse(0 {vdd} {tstart} 200p 200p {tclk/2-200p} {tclk})
RCLK  clk_src clk_in 100
XBCLK clk     clk_in  vddb 0 sg13g2_buf_4
VEN   en_src  0 pwl(0 0 {tup} 0 {tup+200p} {vdd})
XBEN  en      en_src  vddb 0 sg13g2_buf_2
VRST  rst_src 0 pwl(0 0 1n 0 {1n+200p} {vdd})
XBRST rst_n   rst_src vddb 0 sg13g2_buf_1
VCMP  cmp_src 0 pwl(0 0
+ {tbit(2)}  0 {tbit(2)+slew}  {b9*vdd}
+ {tbit(3)}  {b9*vdd} {tbit(3)+slew}  {b8*vdd}
+ {tbit(4)}  {b8*vdd} {tbit(4)+slew}  {b7*vdd}
+ {tbit(5)}  {b7*vdd} {tbit(5)+slew}  {b6*vdd}
+ {tbit(6)}  {b6*vdd} {tbit(6)+slew}  {b5*vdd}
+ {tbit(7)}  {b5*vdd} {tbit(7)+slew}  {b4*vdd}
+ {tbit(8)}  {b4*vdd} {tbit(8)+slew}  {b3*vdd}
+ {tbit(9)}  {b3*vdd} {tbit(9)+slew}  {b2*vdd}
+ {tbit(10)} {b2*vdd} {tbit(10)+slew} {b1*vdd}
+ {tbit(11)} {b1*vdd} {tbit(11)+slew} {b0*vdd}
+ {tbit(12)} {b0*vdd} {tbit(12)+slew} 0)
XBCMP cmp     cmp_src vddb 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Switch, phases and logic
* ----------------------------------------------------------------------------
* Wired as in netlist/sar_adc.sp.
XIENB en_b en vdd 0 sg13g2_inv_1
XSW   en en_b vdd_sw vdd_logic 0 logic_switch

XLOGIC clk_run rst_n en_logic cmp sample cmp_en
+ dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ raw_code9 raw_code8 raw_code7 raw_code6 raw_code5 raw_code4 raw_code3 raw_code2
+ raw_code1 raw_code0 raw_valid vdd_logic 0
+ sar_logic_io

XPHASE clk en sample cmp_en clk_run clk_cmp smp_top smp_bot smp_bot_b
+ drv_en drv_en_b en_logic vdd 0 phase_gen

XOC9  code9 raw_code9 en_logic vdd 0 sg13g2_and2_1
XOC8  code8 raw_code8 en_logic vdd 0 sg13g2_and2_1
XOC7  code7 raw_code7 en_logic vdd 0 sg13g2_and2_1
XOC6  code6 raw_code6 en_logic vdd 0 sg13g2_and2_1
XOC5  code5 raw_code5 en_logic vdd 0 sg13g2_and2_1
XOC4  code4 raw_code4 en_logic vdd 0 sg13g2_and2_1
XOC3  code3 raw_code3 en_logic vdd 0 sg13g2_and2_1
XOC2  code2 raw_code2 en_logic vdd 0 sg13g2_and2_1
XOC1  code1 raw_code1 en_logic vdd 0 sg13g2_and2_1
XOC0  code0 raw_code0 en_logic vdd 0 sg13g2_and2_1
XOVLD valid raw_valid en_logic vdd 0 sg13g2_and2_1

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* The DAC drivers load dac_p and dac_n as in the converter. A resistor on
* each output keeps the tri-stated node defined at the operating point.
XDP9 dac_p9 drv_en drv_en_b bp9 vref 0 dac_driver scale=16
XDP8 dac_p8 drv_en drv_en_b bp8 vref 0 dac_driver scale=8
XDP7 dac_p7 drv_en drv_en_b bp7 vref 0 dac_driver scale=4
XDP6 dac_p6 drv_en drv_en_b bp6 vref 0 dac_driver scale=2
XDP5 dac_p5 drv_en drv_en_b bp5 vref 0 dac_driver scale=1
XDP4 dac_p4 drv_en drv_en_b bp4 vref 0 dac_driver scale=1
XDP3 dac_p3 drv_en drv_en_b bp3 vref 0 dac_driver scale=1
XDP2 dac_p2 drv_en drv_en_b bp2 vref 0 dac_driver scale=1
XDP1 dac_p1 drv_en drv_en_b bp1 vref 0 dac_driver scale=1
XDP0 dac_p0 drv_en drv_en_b bp0 vref 0 dac_driver scale=1
XDN9 dac_n9 drv_en drv_en_b bn9 vref 0 dac_driver scale=16
XDN8 dac_n8 drv_en drv_en_b bn8 vref 0 dac_driver scale=8
XDN7 dac_n7 drv_en drv_en_b bn7 vref 0 dac_driver scale=4
XDN6 dac_n6 drv_en drv_en_b bn6 vref 0 dac_driver scale=2
XDN5 dac_n5 drv_en drv_en_b bn5 vref 0 dac_driver scale=1
XDN4 dac_n4 drv_en drv_en_b bn4 vref 0 dac_driver scale=1
XDN3 dac_n3 drv_en drv_en_b bn3 vref 0 dac_driver scale=1
XDN2 dac_n2 drv_en drv_en_b bn2 vref 0 dac_driver scale=1
XDN1 dac_n1 drv_en drv_en_b bn1 vref 0 dac_driver scale=1
XDN0 dac_n0 drv_en drv_en_b bn0 vref 0 dac_driver scale=1
RBP9 bp9 0 1meg
RBP8 bp8 0 1meg
RBP7 bp7 0 1meg
RBP6 bp6 0 1meg
RBP5 bp5 0 1meg
RBP4 bp4 0 1meg
RBP3 bp3 0 1meg
RBP2 bp2 0 1meg
RBP1 bp1 0 1meg
RBP0 bp0 0 1meg
RBN9 bn9 0 1meg
RBN8 bn8 0 1meg
RBN7 bn7 0 1meg
RBN6 bn6 0 1meg
RBN5 bn5 0 1meg
RBN4 bn4 0 1meg
RBN3 bn3 0 1meg
RBN2 bn2 0 1meg
RBN1 bn1 0 1meg
RBN0 bn0 0 1meg

XLV   load_v  valid vddb 0 sg13g2_buf_1
XLC9  load_c9 code9 vddb 0 sg13g2_buf_1
XLC8  load_c8 code8 vddb 0 sg13g2_buf_1
XLC7  load_c7 code7 vddb 0 sg13g2_buf_1
XLC6  load_c6 code6 vddb 0 sg13g2_buf_1
XLC5  load_c5 code5 vddb 0 sg13g2_buf_1
XLC4  load_c4 code4 vddb 0 sg13g2_buf_1
XLC3  load_c3 code3 vddb 0 sg13g2_buf_1
XLC2  load_c2 code2 vddb 0 sg13g2_buf_1
XLC1  load_c1 code1 vddb 0 sg13g2_buf_1
XLC0  load_c0 code0 vddb 0 sg13g2_buf_1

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
