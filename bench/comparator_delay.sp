comparator_delay: decision delay at 1 mV, both signs
* ============================================================================
* comparator_delay.sp   decision delay at 1 mV with the latch load
* ============================================================================

.param speed = 1
.param vdiff = 1m
.param tfirst = 5n
.param teval  = 20n
.param treset = 5n
.param period = {teval + treset}
.param tstop  = {tfirst + 2*period - 1n}
.param tcheck1 = {tfirst + teval - 0.5n}
.param thold   = {tfirst + period - 0.1n}
.param tcheck2 = {tfirst + period + teval - 0.5n}
.param tswap   = {tfirst + teval + 1n}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* vddb feeds the bench's buffers, so VDD carries the comparator and latch alone.
VDD   vdd  0 {vdd}
VDDB  vddb 0 {vdd}

* ----------------------------------------------------------------------------
* Clock and mode through kit buffers
* ----------------------------------------------------------------------------
VCLK  clk_src 0 pulse(0 {vdd} {tfirst} 100p 100p {teval-100p} {period})
RCLK  clk_src clk_in 100
XBCLK clk     clk_in  vddb 0 sg13g2_buf_4
CWCLK clk     0 10f
VSPD  spd_src 0 {speed*vdd}
XBSPD speed   spd_src vddb 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Top plates
* ----------------------------------------------------------------------------
* The plates are driven while clk is low and float at 3.8 pF while it is
* high, as in a conversion. The sign of the input is swapped for cycle two.
VINP  src_p 0 pwl(0 {vcm+vdiff/2} {tswap} {vcm+vdiff/2} {tswap+100p} {vcm-vdiff/2})
VINN  src_n 0 pwl(0 {vcm-vdiff/2} {tswap} {vcm-vdiff/2} {tswap+100p} {vcm+vdiff/2})
.model plate_switch sw vt={vdd/2} vh=0 ron=100 roff=1e12
SPLP  top_p src_p vddb clk_src plate_switch
SPLN  top_n src_n vddb clk_src plate_switch
CPLP  top_p 0 3.8p
CPLN  top_n 0 3.8p

* ----------------------------------------------------------------------------
* Comparator and decision latch
* ----------------------------------------------------------------------------
XCMP  clk top_p top_n speed outp outn vdd 0 comparator
XDL   outn outp cmp cmp_b vdd 0 decision_latch
* The latch starts in the state opposite to the first decision.
.ic v(cmp)=0 v(cmp_b)={vdd}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.tran 10p {tstop}
.csparam tcheck1 = {tcheck1}
.csparam thold   = {thold}
.csparam tcheck2 = {tcheck2}
.csparam vhalf   = {vdd/2}
.csparam tsecond = {tfirst + period}

.control
run

* polarity: cycle one has inp above inn, so outn falls and cmp is 1
meas tran outp_first  find v(outp) at=$&tcheck1
meas tran outn_first  find v(outn) at=$&tcheck1
meas tran cmp_first   find v(cmp)  at=$&tcheck1
meas tran cmp_held    find v(cmp)  at=$&thold
meas tran outp_second find v(outp) at=$&tcheck2
meas tran outn_second find v(outn) at=$&tcheck2
meas tran cmp_second  find v(cmp)  at=$&tcheck2
let good = (outp_first gt vhalf) and (outn_first lt vhalf) and (cmp_first gt vhalf) and (cmp_held gt vhalf)
let good = good and (outp_second lt vhalf) and (outn_second gt vhalf) and (cmp_second lt vhalf)
if good = 0
  echo "Error: the comparator or the latch took the wrong decision"
  quit 1
end

* delays
meas tran delay_positive trig v(clk) val=$&vhalf rise=1 targ v(outn) val=$&vhalf fall=1
* the target of cycle two is searched from its clock edge on
meas tran delay_negative trig v(clk) val=$&vhalf rise=2 targ v(outp) val=$&vhalf td=$&tsecond fall=1
let delay_ns = 1e9*max(delay_positive, delay_negative)
echo "delay_ns = $&delay_ns"
quit
.endc
.end
