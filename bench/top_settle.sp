top_settle: top-plate settling after a full-scale input reversal
* ============================================================================
* top_settle.sp   top-plate error after a full-scale reversal, fast mode
* ============================================================================
* The bottom plates start where a -0.97 V conversion leaves them, and the
* input reverses to +0.97 V as the sampling phase starts. The error is read
* as the top switches open and is referred to the input through alpha.

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param tclk    = {1/24meg}
.param tsample = 5n
.param tend    = {tsample + 2*tclk}
.param tgate   = 0.5n
.param edge    = 200p
.param full    = 0.969727
.param alpha   = 0.555
.param lsb     = {2*vref/1024}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* vddb feeds the bench's own buffers, so VDD carries the IP alone.
VDD   vdd     0 {vdd}
VDDB  vddb    0 {vdd}
VCM   vcm_src 0 {vcm}
RCM   vcm_src vcm 200

* ----------------------------------------------------------------------------
* Phases through kit buffers
* ----------------------------------------------------------------------------
* The gates open tgate after the top switches and close tgate after them.
VTOP  top_src  0 pwl(0 0 {tsample} 0 {tsample+edge} {vdd}
+ {tend} {vdd} {tend+edge} 0)
VBOT  bot_src  0 pwl(0 0 {tsample+tgate} 0 {tsample+tgate+edge} {vdd}
+ {tend+tgate} {vdd} {tend+tgate+edge} 0)
VBOTB botb_src 0 pwl(0 {vdd} {tsample+tgate} {vdd} {tsample+tgate+edge} 0
+ {tend+tgate} 0 {tend+tgate+edge} {vdd})
XBTOP smp_top  top_src  vddb 0 sg13g2_buf_4
XBBOT smp      bot_src  vddb 0 sg13g2_buf_4
XBBTB smp_b    botb_src vddb 0 sg13g2_buf_4

* ----------------------------------------------------------------------------
* Inputs through the 500 ohm sources
* ----------------------------------------------------------------------------
VINP vinp 0 pwl(0 {0.5-full/2} {tsample} {0.5-full/2} {tsample+edge} {0.5+full/2})
VINN vinn 0 pwl(0 {0.5+full/2} {tsample} {0.5+full/2} {tsample+edge} {0.5-full/2})
RINP vinp pin_p 500
RINN vinn pin_n 500

* ----------------------------------------------------------------------------
* Sampling network of both sides
* ----------------------------------------------------------------------------
XSMPP pin_p bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 smp smp_b vdd 0 sampler
XSMPN pin_n bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 smp smp_b vdd 0 sampler
XDACP top_p bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 0 cdac
XDACN top_n bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 cdac
XTOP  top_p top_n vcm smp_top 0 top_switch

* Code 0 leaves every P plate at vss and every N plate at vref, and the
* top plates near vcm. All of them float until the phase starts.
.ic v(bp10)=0 v(bp9)=0 v(bp8)=0 v(bp7)=0 v(bp6)=0 v(bp5)=0 v(bp4)=0 v(bp3)=0
+ v(bp2)=0 v(bp1)=0 v(bp0)=0
.ic v(bn10)={vref} v(bn9)={vref} v(bn8)={vref} v(bn7)={vref} v(bn6)={vref}
+ v(bn5)={vref} v(bn4)={vref} v(bn3)={vref} v(bn2)={vref} v(bn1)={vref} v(bn0)={vref}
.ic v(top_p)={vcm} v(top_n)={vcm}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.save v(vinp) v(vinn) v(top_p) v(top_n) v(bp10) v(bn10) v(vcm) i(VDD)
.tran 20p {tend + 2n} 0 100p
.csparam tsample = {tsample}
.csparam tend = {tend}
.csparam alpha = {alpha}
.csparam lsb = {lsb}

.control
run
let top_error = (v(top_p) - v(top_n))/alpha
let bottom_error = (v(vinp) - v(bp10)) - (v(vinn) - v(bn10))

let t_20 = tsample + 20n
let t_40 = tsample + 40n
let t_60 = tsample + 60n
meas tran top_peak max v(top_p) from=$&tsample to=$&tend
meas tran error_20 find top_error at=$&t_20
meas tran error_40 find top_error at=$&t_40
meas tran error_60 find top_error at=$&t_60
meas tran error_end find top_error at=$&tend
meas tran bottom_end find bottom_error at=$&tend
meas tran charge integ i(VDD) from=$&tsample to=$&tend

let top_peak_v = top_peak
let settle_20ns_lsb = abs(error_20)/lsb
let settle_40ns_lsb = abs(error_40)/lsb
let settle_60ns_lsb = abs(error_60)/lsb
let settle_mv = error_end*1e3
let settle_lsb = abs(error_end)/lsb
let bottom_lsb = abs(bottom_end)/lsb
let vdd_charge_pc = -charge*1e12

echo "top_peak_v = $&top_peak_v"
echo "settle_20ns_lsb = $&settle_20ns_lsb"
echo "settle_40ns_lsb = $&settle_40ns_lsb"
echo "settle_60ns_lsb = $&settle_60ns_lsb"
echo "settle_mv = $&settle_mv"
echo "settle_lsb = $&settle_lsb"
echo "bottom_lsb = $&bottom_lsb"
echo "vdd_charge_pc = $&vdd_charge_pc"
quit
.endc
.end
