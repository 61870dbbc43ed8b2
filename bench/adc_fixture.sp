* ============================================================================
* adc_fixture.sp   sources, loads and the converter for the benches
* ============================================================================
* The including deck sets speed (or has signoff set it), and defines the
* sources VINP, VINN (nodes vinp, vinn) and VEN (node en_source).

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param tclk   = {speed > 0.5 ? 1/24meg : 1/3meg}
.param tstart = 2n
.param ten    = {tstart + 0.75*tclk}
.param tfirst = {tstart + 3*tclk}
.param tconv  = {12*tclk}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* vddb feeds the bench's own buffers and loads, so VDD carries the IP alone.
VDD   vdd      0 {vdd}
VDDB  vddb     0 {vdd}
VREF  vref_src 0 {vref}
RREF  vref_src vref 10
VCM   vcm_src  0 {vcm}
RCM   vcm_src  vcm  200

* ----------------------------------------------------------------------------
* Clock and controls through kit buffers
* ----------------------------------------------------------------------------
VCLK  clk_src  0 pulse(0 {vdd} {tstart} 200p 200p {tclk/2-200p} {tclk})
RCLK  clk_src  clk_in 100
XBCLK clk      clk_in    vddb 0 sg13g2_buf_4
RENS  en_source en_in 100
XBEN  en       en_in     vddb 0 sg13g2_buf_2
VRST  rst_src  0 pwl(0 0 {ten/2} 0 {ten/2+200p} {vdd})
XBRST rst_n    rst_src   vddb 0 sg13g2_buf_1
VSPD  spd_src  0 {speed*vdd}
XBSPD speed    spd_src   vddb 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Inputs through the 500 ohm source of the baseband filter
* ----------------------------------------------------------------------------
RINP  vinp pin_p 500
RINN  vinn pin_n 500

* ----------------------------------------------------------------------------
* Converter and its loads
* ----------------------------------------------------------------------------
XADC  pin_p pin_n vref vcm clk en speed rst_n
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdd 0 sar_adc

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
