comparator_noise: input-referred noise estimate over the preamp integration window
* ============================================================================
* comparator_noise.sp   input-referred noise, estimate from .noise
* ============================================================================
* ngspice has no periodic noise analysis, so this is an estimate. A clocked
* copy of the comparator (XCMP) gives the integration window T: from the
* fall of the preamp clock clk_b to the rise of di to vdd/2, at 1 mV. A
* second copy (XNS) is frozen in that window: its clock is high and its di
* nodes are held at vdd/4, the middle of their rise. .noise gives the
* input-referred density S(f) of the preamp's differential di current, and
* an integrator of length T weights it with sinc(pi f T)^2:
*   noise_mv = sqrt( integral S(f) sinc(pi f T)^2 df ),  1 kHz to 100 GHz.

.param speed = 1
.param vdiff = 1m
.param tfirst = 5n
.param teval  = 20n
.param tstop  = {tfirst + teval}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDD   vdd  0 {vdd}
VDDB  vddb 0 {vdd}

* ----------------------------------------------------------------------------
* Clock and mode through kit buffers
* ----------------------------------------------------------------------------
VCLK  clk_src 0 pulse(0 {vdd} {tfirst} 100p 100p {teval} {2*teval})
RCLK  clk_src clk_in 100
XBCLK clk     clk_in  vddb 0 sg13g2_buf_4
CWCLK clk     0 10f
VSPD  spd_src 0 {speed*vdd}
XBSPD speed   spd_src vddb 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Clocked copy: the integration window
* ----------------------------------------------------------------------------
VINP  src_p 0 {vcm+vdiff/2}
VINN  src_n 0 {vcm-vdiff/2}
.model plate_switch sw vt={vdd/2} vh=0 ron=100 roff=1e12
SPLP  top_p src_p vddb clk_src plate_switch
SPLN  top_n src_n vddb clk_src plate_switch
CPLP  top_p 0 3.8p
CPLN  top_n 0 3.8p
XCMP  clk top_p top_n speed outp outn vdd 0 comparator
XDL   outn outp cmp cmp_b vdd 0 decision_latch
.ic v(cmp)=0 v(cmp_b)={vdd}

* ----------------------------------------------------------------------------
* Frozen copy: the preamp at its operating point in the window
* ----------------------------------------------------------------------------
* Its clock is held high through a kit buffer. Its di nodes are held at
* vdd/4 by VHDP and VHDN, whose currents the noiseless HDP and HDN turn
* into the output voltage (1 V per mA).
VCKH  ckh_src 0 {vdd}
XBCKH ckh     ckh_src vddb 0 sg13g2_buf_4
VCMN  ns_n 0 {vcm}
VIN   ns_p ns_n dc 0 ac 1
XNS   ckh ns_p ns_n speed ns_outp ns_outn vdd 0 comparator
XNDL  ns_outn ns_outp ns_q ns_q_b vdd 0 decision_latch
VHDP  xns.di_p hold_p 0
VHDN  xns.di_n hold_n 0
VHOLD hold_p 0 {vdd/4}
RHOLD hold_p hold_n 1m
HDP   out_p 0 VHDP 1k
HDN   out_n 0 VHDN 1k
RLP   out_p 0 1meg
RLN   out_n 0 1meg

.csparam tstop = {tstop}
.csparam vhalf = {vdd/2}
.csparam tfirst = {tfirst}

.control
set tstop = $&tstop

* .noise of the frozen preamp, input-referred, run first since the save
* list of the transient would leave it no vectors
noise v(out_p, out_n) VIN dec 20 1k 100G

* the window, measured from the clk edge on
save v(xcmp.clk_b) v(xcmp.di_p) v(xcmp.di_n)
tran 10p $tstop
* a failed measure keeps no value, so the window starts at zero and the
* check below catches it
let window = 0
meas tran t_start when v(xcmp.clk_b)=$&vhalf fall=1 td=$&tfirst
meas tran t_end_p when v(xcmp.di_p)=$&vhalf rise=1 td=$&tfirst
meas tran t_end_n when v(xcmp.di_n)=$&vhalf rise=1 td=$&tfirst
let window = (t_end_p + t_end_n)/2 - t_start
if window le 0
  echo "Error: no integration window was found"
  quit 1
end
let window_ns = 1e9*window
echo "window_ns = $&window_ns"
set window = $&window

* noise1 holds the spectra of the one noise analysis
setplot noise1
let points = 0
let points = length(inoise_spectrum)
if points ne 161
  echo "Error: the noise analysis gave no spectrum"
  quit 1
end
let x = pi*frequency*$window
let weight = (sin(x)/x)^2
let weighted = weight*inoise_spectrum^2
let total = integ(weighted)
let last = length(total) - 1
let noise_mv = 1e3*sqrt(total[last])
* the density at 10 MHz (point 80 of 161), where the pair's white noise
* dominates
let density_nv = 1e9*inoise_spectrum[80]
echo "density_10mhz_nv = $&density_nv"
echo "noise_mv = $&noise_mv"
quit
.endc
.end
