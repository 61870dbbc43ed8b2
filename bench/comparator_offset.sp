comparator_offset: input offset of one mismatch sample by binary search
* ============================================================================
* comparator_offset.sp   offset of one mismatch sample, binary search
* ============================================================================
* offset_mv is the differential input (top_p minus top_n) at which the
* decision changes sign.

.param speed = 1
.param tfirst = 2n
.param teval  = 10n
.param tstop  = {tfirst + teval}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDD   vdd  0 {vdd}
VDDB  vddb 0 {vdd}

* ----------------------------------------------------------------------------
* Clock and mode through kit buffers
* ----------------------------------------------------------------------------
VCLK  clk_src 0 pulse(0 {vdd} {tfirst} 100p 100p {2*teval} {4*teval})
RCLK  clk_src clk_in 100
XBCLK clk     clk_in  vddb 0 sg13g2_buf_4
CWCLK clk     0 10f
VSPD  spd_src 0 {speed*vdd}
XBSPD speed   spd_src vddb 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Top plates
* ----------------------------------------------------------------------------
* VHALFP and VHALFN each carry half of the input, and the search alters both.
VCM    src_cm 0 {vcm}
VHALFP src_p src_cm dc 0
VHALFN src_cm src_n dc 0
.model plate_switch sw vt={vdd/2} vh=0 ron=100 roff=1e12
SPLP   top_p src_p vddb clk_src plate_switch
SPLN   top_n src_n vddb clk_src plate_switch
CPLP   top_p 0 3.8p
CPLN   top_n 0 3.8p

* ----------------------------------------------------------------------------
* Comparator and decision latch
* ----------------------------------------------------------------------------
XCMP  clk top_p top_n speed outp outn vdd 0 comparator
XDL   outn outp cmp cmp_b vdd 0 decision_latch
.ic v(cmp)=0 v(cmp_b)={vdd}

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------
* Only alter changes the input between runs. A reset would parse the deck
* again, and the search could then see a new mismatch sample at every step.
.csparam tstop = {tstop}

.control
set tstop = $&tstop

* bracket, positive decision means outn fell
set low = -25e-3
set high = 25e-3
let half = $high/2
alter vhalfp dc = half
alter vhalfn dc = half
tran 10p $tstop
let last = length(v(outp)) - 1
let decision = v(outp)[last] - v(outn)[last]
set decision_high = $&decision
destroy all
let half = $low/2
alter vhalfp dc = half
alter vhalfn dc = half
tran 10p $tstop
let last = length(v(outp)) - 1
let decision = v(outp)[last] - v(outn)[last]
set decision_low = $&decision
destroy all
if ($decision_high le 0) or ($decision_low ge 0)
  echo "Error: the offset lies outside +-25 mV"
  quit 1
end

* halve the bracket to below 0.05 mV
let step = 0
repeat 10
  let middle = ($low + $high)/2
  let half = middle/2
  alter vhalfp dc = half
  alter vhalfn dc = half
  tran 10p $tstop
  let last = length(v(outp)) - 1
  let decision = v(outp)[last] - v(outn)[last]
  if decision gt 0
    set high = $&middle
  else
    set low = $&middle
  end
  destroy all
end
let offset = ($low + $high)/2
set offset = $&offset

* check the same sample on both sides of the result
let half = ($offset + 0.2e-3)/2
alter vhalfp dc = half
alter vhalfn dc = half
tran 10p $tstop
let last = length(v(outp)) - 1
let decision = v(outp)[last] - v(outn)[last]
set decision_above = $&decision
destroy all
let half = ($offset - 0.2e-3)/2
alter vhalfp dc = half
alter vhalfn dc = half
tran 10p $tstop
let last = length(v(outp)) - 1
let decision = v(outp)[last] - v(outn)[last]
set decision_below = $&decision
if ($decision_above le 0) or ($decision_below ge 0)
  echo "Error: the decisions at the offset plus and minus 0.2 mV do not differ"
  quit 1
end

let offset_mv = 1e3*$offset
echo "offset_mv = $&offset_mv"
quit
.endc
.end
