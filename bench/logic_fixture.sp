* ============================================================================
* logic_fixture.sp   sources, logic and loads of the logic supply benches
* ============================================================================
* The including deck reads netlist/sar_logic_gates.sp first, and signoff
* sets speed.

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* en rises a quarter period before a rising edge of clk, as in adc_wake, so
* cycle 0 begins at the third rising edge after it and each bit is decided
* at a known edge.
.param tclk   = {speed > 0.5 ? 1/24meg : 1/3meg}
.param tstart = 2n
.param tup    = {tstart + 4.75*tclk}
.param edge0  = {tup + 2.25*tclk}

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
