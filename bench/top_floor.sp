top_floor: lowest top-plate voltage through the MSB trial at full scale
* ============================================================================
* top_floor.sp   top-plate floor at +-1.0 V and the attenuation
* ============================================================================

* ----------------------------------------------------------------------------
* Timing and levels
* ----------------------------------------------------------------------------
.param tclk   = {speed > 0.5 ? 1/24meg : 1/3meg}
.param tstart = 2n
.param ten    = {tstart + 0.75*tclk}
.param edge1  = {tstart + 3*tclk}
.param edge2  = {edge1 + tclk}
.param edge3  = {edge2 + tclk}
.param edge5  = {edge3 + 2*tclk}
.param edge6  = {edge5 + tclk}
.param tstop  = {edge6 + tclk}
.param edge   = 200p
.param ramp   = 5n
.param full   = 1.0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* vddb feeds the bench's own buffers, so VDD carries the IP alone.
VDD   vdd      0 {vdd}
VDDB  vddb     0 {vdd}
VREF  vref_src 0 {vref}
RREF  vref_src vref 10
VCM   vcm_src  0 {vcm}
RCM   vcm_src  vcm  200

* ----------------------------------------------------------------------------
* Clock, controls and phases
* ----------------------------------------------------------------------------
* Two shortened conversions, +1.0 V then -1.0 V, each sampled for two
* periods and stopped after the second trial. sample and the codes change
* just after the clock edge, as the logic's do.
VCLK  clk_src  0 pulse(0 {vdd} {tstart} {edge} {edge} {tclk/2-edge} {tclk})
XBCLK clk      clk_src  vddb 0 sg13g2_buf_4
VEN   en_src   0 pwl(0 0 {ten} 0 {ten+edge} {vdd})
XBEN  en       en_src   vddb 0 sg13g2_buf_2
VSPD  spd_src  0 {speed*vdd}
XBSPD speed    spd_src  vddb 0 sg13g2_buf_1
VSMP  smp_src  0 pwl(0 {vdd} {edge1} {vdd} {edge1+edge} 0
+ {edge3} 0 {edge3+edge} {vdd} {edge5} {vdd} {edge5+edge} 0)
XBSMP sample   smp_src  vddb 0 sg13g2_buf_1
XICE  cmp_en   sample   vddb 0 sg13g2_inv_1

XPHASE clk en sample cmp_en clk_run clk_cmp smp_top smp_bot smp_bot_b
+ drv_en drv_en_b en_logic vdd 0 phase_gen

* ----------------------------------------------------------------------------
* Trial codes
* ----------------------------------------------------------------------------
* The MSB is kept in the first conversion and dropped in the second. The N
* side takes the complement while sample is low, and the lower bits stay
* at 0 on the P side.
VP9   p9_src   0 pwl(0 0 {edge1} 0 {edge1+edge} {vdd} {edge3} {vdd} {edge3+edge} 0
+ {edge5} 0 {edge5+edge} {vdd} {edge6} {vdd} {edge6+edge} 0)
VP8   p8_src   0 pwl(0 0 {edge2} 0 {edge2+edge} {vdd} {edge3} {vdd} {edge3+edge} 0
+ {edge6} 0 {edge6+edge} {vdd})
VN9   n9_src   0 pwl(0 0 {edge6} 0 {edge6+edge} {vdd} {edge6+tclk} {vdd})
VN8   n8_src   0 pwl(0 0 {edge1} 0 {edge1+edge} {vdd} {edge2} {vdd} {edge2+edge} 0
+ {edge3} 0 {edge5} 0 {edge5+edge} {vdd} {edge6} {vdd} {edge6+edge} 0)
VNL   nl_src   0 pwl(0 0 {edge1} 0 {edge1+edge} {vdd} {edge3} {vdd} {edge3+edge} 0
+ {edge5} 0 {edge5+edge} {vdd})
XBP9  dac_p9   p9_src   vddb 0 sg13g2_buf_1
XBP8  dac_p8   p8_src   vddb 0 sg13g2_buf_1
XBN9  dac_n9   n9_src   vddb 0 sg13g2_buf_1
XBN8  dac_n8   n8_src   vddb 0 sg13g2_buf_1
XBNL  dac_nl   nl_src   vddb 0 sg13g2_buf_4

* ----------------------------------------------------------------------------
* Inputs through the 500 ohm sources
* ----------------------------------------------------------------------------
* The input reverses half a period into the second trial, while the gates
* are open.
VINP  vinp 0 pwl(0 {0.5+full/2} {edge2+tclk/2} {0.5+full/2} {edge2+tclk/2+ramp} {0.5-full/2})
VINN  vinn 0 pwl(0 {0.5-full/2} {edge2+tclk/2} {0.5-full/2} {edge2+tclk/2+ramp} {0.5+full/2})
RINP  vinp pin_p 500
RINN  vinn pin_n 500

* ----------------------------------------------------------------------------
* Sampling network, arrays, comparator and decision latch
* ----------------------------------------------------------------------------
XSMPP pin_p bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 smp_bot smp_bot_b vdd 0 sampler
XSMPN pin_n bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 smp_bot smp_bot_b vdd 0 sampler
XDACP top_p bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 0 cdac
XDACN top_n bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 cdac
XTOP  top_p top_n vcm smp_top 0 top_switch
XCMP  clk_cmp top_n top_p speed cmp_outp cmp_outn vdd 0 comparator
XDL   cmp_outn cmp_outp cmp cmp_b vdd 0 decision_latch

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------
XDP10 dac_p9 drv_en drv_en_b bp10 vref 0 dac_driver scale=16
XDP9  dac_p8 drv_en drv_en_b bp9  vref 0 dac_driver scale=8
XDP8  0      drv_en drv_en_b bp8  vref 0 dac_driver scale=4
XDP7  0      drv_en drv_en_b bp7  vref 0 dac_driver scale=2
XDP6  0      drv_en drv_en_b bp6  vref 0 dac_driver scale=1
XDP5  0      drv_en drv_en_b bp5  vref 0 dac_driver scale=1
XDP4  0      drv_en drv_en_b bp4  vref 0 dac_driver scale=1
XDP3  0      drv_en drv_en_b bp3  vref 0 dac_driver scale=1
XDP2  0      drv_en drv_en_b bp2  vref 0 dac_driver scale=1
XDP1  0      drv_en drv_en_b bp1  vref 0 dac_driver scale=1
XDP0  0      drv_en drv_en_b bp0  vref 0 dac_driver scale=1

XDN10 dac_n9 drv_en drv_en_b bn10 vref 0 dac_driver scale=16
XDN9  dac_n8 drv_en drv_en_b bn9  vref 0 dac_driver scale=8
XDN8  dac_nl drv_en drv_en_b bn8  vref 0 dac_driver scale=4
XDN7  dac_nl drv_en drv_en_b bn7  vref 0 dac_driver scale=2
XDN6  dac_nl drv_en drv_en_b bn6  vref 0 dac_driver scale=1
XDN5  dac_nl drv_en drv_en_b bn5  vref 0 dac_driver scale=1
XDN4  dac_nl drv_en drv_en_b bn4  vref 0 dac_driver scale=1
XDN3  dac_nl drv_en drv_en_b bn3  vref 0 dac_driver scale=1
XDN2  dac_nl drv_en drv_en_b bn2  vref 0 dac_driver scale=1
XDN1  dac_nl drv_en drv_en_b bn1  vref 0 dac_driver scale=1
XDN0  vdd    drv_en drv_en_b bn0  vref 0 dac_driver scale=1

.ic v(bp10)=0 v(bp9)=0 v(bp8)=0 v(bp7)=0 v(bp6)=0 v(bp5)=0 v(bp4)=0 v(bp3)=0
+ v(bp2)=0 v(bp1)=0 v(bp0)=0
.ic v(bn10)=0 v(bn9)=0 v(bn8)=0 v(bn7)=0 v(bn6)=0 v(bn5)=0 v(bn4)=0 v(bn3)=0
+ v(bn2)=0 v(bn1)=0 v(bn0)=0
.ic v(top_p)={vcm} v(top_n)={vcm}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.save v(top_p) v(top_n) v(smp_top) v(bp10) v(bn10) v(cmp)
.tran {tclk/400} {tstop} 0 {tclk/200}
.csparam edge1 = {edge1}
.csparam edge2 = {edge2}
.csparam edge5 = {edge5}
.csparam edge6 = {edge6}
.csparam tclk = {tclk}
.csparam full = {full}

.control
run

* Each window runs from the opening of the top switches to the middle of
* the second trial, through the MSB decision.
let t_from = edge1
let t_to = edge2 + tclk/2
meas tran p_low_1 min v(top_p) from=$&t_from to=$&t_to
meas tran n_low_1 min v(top_n) from=$&t_from to=$&t_to
let t_from = edge5
let t_to = edge6 + tclk/2
meas tran p_low_2 min v(top_p) from=$&t_from to=$&t_to
meas tran n_low_2 min v(top_n) from=$&t_from to=$&t_to

* Gain from the bottom plates to the top plates, from the settled MSB
* trials of the two conversions, before the comparator fires. The P
* bottom plates move by -0.5 vref and +0.5 vref from the sampled input.
let t_1 = edge1 + 0.45*tclk
let t_2 = edge5 + 0.45*tclk
meas tran p_trial_1 find v(top_p) at=$&t_1
meas tran n_trial_1 find v(top_n) at=$&t_1
meas tran p_trial_2 find v(top_p) at=$&t_2
meas tran n_trial_2 find v(top_n) at=$&t_2

let lows = vector(4)
let lows[0] = p_low_1
let lows[1] = n_low_1
let lows[2] = p_low_2
let lows[3] = n_low_2
let top_min_mv = vecmin(lows)*1e3
let alpha = ((p_trial_2 - p_trial_1) + (n_trial_1 - n_trial_2))/(2*full)
let msb_level_mv = (p_trial_1 + n_trial_2)/2*1e3

echo "top_min_mv = $&top_min_mv"
echo "msb_level_mv = $&msb_level_mv"
echo "alpha = $&alpha"
quit
.endc
.end
