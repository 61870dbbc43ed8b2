sampler_stress: device voltages of the sampler over sample and hold cycles
* ============================================================================
* sampler_stress.sp   sampler device and junction stress, full cycles
* ============================================================================

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param tclk   = {1/24meg}
.param tstart = 2n
.param ten    = {tstart + 0.75*tclk}
.param tfirst = {tstart + 3*tclk}
.param thold  = {10*tclk}
.param tconv  = {12*tclk}
.param tstep  = {tfirst + 5*tclk}
.param tstop  = {tfirst + 2*tconv + 7*tclk}
.param edge   = 200p
.param ramp   = 5n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* vddb feeds the bench's own buffers, so VDD carries the IP alone.
VDD   vdd      0 {vdd}
VDDB  vddb     0 {vdd}
VSS   vss      0 0
VREF  vref_src 0 {vref}
RREF  vref_src vref 10
VCM   vcm_src  0 {vcm}
RCM   vcm_src  vcm  200

* ----------------------------------------------------------------------------
* Clock, enable and sample through kit buffers
* ----------------------------------------------------------------------------
* sample follows the logic, two periods high and ten low, changing just
* after the clock edge. Before en rises the gates hold and the bootstrap
* capacitor charges, which gives a clean operating point.
VCLK  clk_src  0 pulse(0 {vdd} {tstart} {edge} {edge} {tclk/2-edge} {tclk})
XBCLK clk      clk_src  vddb 0 sg13g2_buf_4
VEN   en_src   0 pwl(0 0 {ten} 0 {ten+edge} {vdd})
XBEN  en       en_src   vddb 0 sg13g2_buf_2
VSMP  smp_src  0 pwl(0 {vdd}
+ {tfirst} {vdd} {tfirst+edge} 0
+ {tfirst+thold} 0 {tfirst+thold+edge} {vdd}
+ {tfirst+tconv} {vdd} {tfirst+tconv+edge} 0
+ {tfirst+tconv+thold} 0 {tfirst+tconv+thold+edge} {vdd}
+ {tfirst+2*tconv} {vdd} {tfirst+2*tconv+edge} 0)
XBSMP sample   smp_src  vddb 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Codes through kit buffers
* ----------------------------------------------------------------------------
* Each hold starts with the MSB trial, which drives the lower plates against
* a full-scale input, and then takes the code of the level just sampled,
* which leaves the top plates near vcm as a finished conversion does.
VMSB  msb_src  0 pwl(0 0
+ {tfirst} 0 {tfirst+edge} {vdd} {tfirst+tclk} {vdd} {tfirst+tclk+edge} 0
+ {tfirst+tconv} 0 {tfirst+tconv+edge} {vdd}
+ {tfirst+2*tconv+tclk} {vdd} {tfirst+2*tconv+tclk+edge} 0)
VLOW  low_src  0 pwl(0 0
+ {tfirst+tconv+tclk} 0 {tfirst+tconv+tclk+edge} {vdd}
+ {tfirst+2*tconv} {vdd} {tfirst+2*tconv+edge} 0)
XBMP  msb_p    msb_src  vddb 0 sg13g2_buf_4
XBLP  low_p    low_src  vddb 0 sg13g2_buf_4
XBMN  msb_n    msb_p    vddb 0 sg13g2_inv_4
XBLN  low_n    low_p    vddb 0 sg13g2_inv_4

* ----------------------------------------------------------------------------
* Inputs through the 500 ohm sources
* ----------------------------------------------------------------------------
* vinp is sampled at 0 V, 1.0 V and 0 V, and steps across the whole range
* in the middle of every hold, so each gate holds the full range across it
* and each sampling phase starts from plates at the other end.
VINP  vinp 0 pwl(0 0
+ {tstep} 0 {tstep+ramp} 1.0
+ {tstep+tconv} 1.0 {tstep+tconv+ramp} 0
+ {tstep+2*tconv} 0 {tstep+2*tconv+ramp} 1.0)
VINN  vinn 0 pwl(0 1.0
+ {tstep} 1.0 {tstep+ramp} 0
+ {tstep+tconv} 0 {tstep+tconv+ramp} 1.0
+ {tstep+2*tconv} 1.0 {tstep+2*tconv+ramp} 0)
RINP  vinp pin_p 500
RINN  vinn pin_n 500

* ----------------------------------------------------------------------------
* Phases, samplers, arrays and top switches
* ----------------------------------------------------------------------------
XPHASE clk en sample cmp_en clk_run clk_cmp smp_top smp_bot smp_bot_b
+ drv_en drv_en_b en_logic vdd vss phase_gen
VCMPEN cmp_en 0 0

XSMPP pin_p bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 smp_bot smp_bot_b vdd vss sampler
XSMPN pin_n bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 smp_bot smp_bot_b vdd vss sampler
XDACP top_p bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vss cdac
XDACN top_n bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vss cdac
XTOP  top_p top_n vcm smp_top vss top_switch

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------
XDP10 msb_p  drv_en drv_en_b bp10 vref vss dac_driver scale=16
XDP9  low_p  drv_en drv_en_b bp9  vref vss dac_driver scale=8
XDP8  low_p  drv_en drv_en_b bp8  vref vss dac_driver scale=4
XDP7  low_p  drv_en drv_en_b bp7  vref vss dac_driver scale=2
XDP6  low_p  drv_en drv_en_b bp6  vref vss dac_driver scale=1
XDP5  low_p  drv_en drv_en_b bp5  vref vss dac_driver scale=1
XDP4  low_p  drv_en drv_en_b bp4  vref vss dac_driver scale=1
XDP3  low_p  drv_en drv_en_b bp3  vref vss dac_driver scale=1
XDP2  low_p  drv_en drv_en_b bp2  vref vss dac_driver scale=1
XDP1  low_p  drv_en drv_en_b bp1  vref vss dac_driver scale=1
XDP0  vss    drv_en drv_en_b bp0  vref vss dac_driver scale=1

XDN10 msb_n  drv_en drv_en_b bn10 vref vss dac_driver scale=16
XDN9  low_n  drv_en drv_en_b bn9  vref vss dac_driver scale=8
XDN8  low_n  drv_en drv_en_b bn8  vref vss dac_driver scale=4
XDN7  low_n  drv_en drv_en_b bn7  vref vss dac_driver scale=2
XDN6  low_n  drv_en drv_en_b bn6  vref vss dac_driver scale=1
XDN5  low_n  drv_en drv_en_b bn5  vref vss dac_driver scale=1
XDN4  low_n  drv_en drv_en_b bn4  vref vss dac_driver scale=1
XDN3  low_n  drv_en drv_en_b bn3  vref vss dac_driver scale=1
XDN2  low_n  drv_en drv_en_b bn2  vref vss dac_driver scale=1
XDN1  low_n  drv_en drv_en_b bn1  vref vss dac_driver scale=1
XDN0  vdd    drv_en drv_en_b bn0  vref vss dac_driver scale=1

.ic v(bp10)=0 v(bp9)=0 v(bp8)=0 v(bp7)=0 v(bp6)=0 v(bp5)=0 v(bp4)=0 v(bp3)=0
+ v(bp2)=0 v(bp1)=0 v(bp0)=0
.ic v(bn10)={vref} v(bn9)={vref} v(bn8)={vref} v(bn7)={vref} v(bn6)={vref}
+ v(bn5)={vref} v(bn4)={vref} v(bn3)={vref} v(bn2)={vref} v(bn1)={vref} v(bn0)={vref}
.ic v(top_p)={vcm} v(top_n)={vcm}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.tran 20p {tstop} 0 200p
.csparam tjudge = {ten}

.control
* Sampler devices as drain, gate, source and bulk, P side, with polarity 1
* for NMOS and -1 for PMOS. Each bit gate is one NMOS on boot and one PMOS
* on smp_bot_b between pin_p and its plate. The NMOS on boot (the bit gates,
* XMNBC, XMNIN and XMNFL) stand in the isolated p-well on cap_bot.
set gate_a = ( pin_p pin_p pin_p pin_p pin_p pin_p pin_p pin_p pin_p pin_p pin_p )
set gate_b = ( bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 )

set drains   = ( xsmpp.cap_bot xsmpp.cap_top xsmpp.boot xsmpp.cas xsmpp.cas
+ xsmpp.pass_gate xsmpp.pass_gate xsmpp.boot xsmpp.cap_bot xsmpp.pass_gate
+ xsmpp.pass_gate
+ xsmpp.late_n1 xsmpp.late_n1 xsmpp.smp_late xsmpp.smp_late
+ xsmpp.cb_gate xsmpp.cb_gate xsmpp.cb_gate xsmpp.ncb_mid
+ xsmpp.ncs_mid xsmpp.cas_gate xsmpp.cas_gate xsmpp.cas_gate
+ xsmpp.pu_gate xsmpp.pu_gate )
set gates    = ( xsmpp.cb_gate xsmpp.boot vdd xsmpp.cas_gate xsmpp.cas_gate
+ xsmpp.pu_gate xsmpp.boot xsmpp.pass_gate xsmpp.boot smp_bot
+ xsmpp.boot
+ smp_bot smp_bot xsmpp.late_n1 xsmpp.late_n1
+ xsmpp.smp_late smp_bot xsmpp.smp_late smp_bot
+ smp_bot xsmpp.smp_late smp_bot xsmpp.smp_late
+ xsmpp.cas_gate xsmpp.cas_gate )
set sources  = ( vss vdd xsmpp.cas vss vdd
+ vdd xsmpp.cap_top xsmpp.cap_top pin_p xsmpp.cap_bot
+ xsmpp.cap_bot
+ vdd vss vdd vss
+ vdd vdd xsmpp.ncb_mid vss
+ vdd xsmpp.ncs_mid vss vss
+ vdd vss )
set bulks    = ( vss xsmpp.cap_top xsmpp.cap_bot vss vdd
+ vdd xsmpp.cap_top xsmpp.cap_top xsmpp.cap_bot vss
+ xsmpp.cap_bot
+ vdd vss vdd vss
+ vdd vdd vss vss
+ vdd vdd vss vss
+ vdd vss )
set polarity = ( 1 -1 1 1 -1
+ -1 -1 -1 1 1
+ 1
+ -1 1 -1 1
+ -1 -1 1 1
+ -1 -1 1 1
+ -1 1 )

let k = 1
while k <= $#gate_a
  set drains   = ( $drains $gate_a[$&k] $gate_a[$&k] )
  set gates    = ( $gates xsmpp.boot smp_bot_b )
  set sources  = ( $sources $gate_b[$&k] $gate_b[$&k] )
  set bulks    = ( $bulks xsmpp.cap_bot vdd )
  set polarity = ( $polarity 1 -1 )
  let k = k + 1
end

* The isolated well's own junctions as anode and cathode: p-well to deep
* n-well and deep n-well to substrate. The deep n-well is vdd through its
* NWell ring.
set well_anodes   = ( xsmpp.cap_bot vss )
set well_cathodes = ( vdd vdd )

save $drains $gates $sources $bulks $well_anodes $well_cathodes
run

* A node that the netlist lacks leaves the vector that reads it unchanged,
* so every probe is checked first, and a missing one ends the run with no
* figures.
let missing = 0
foreach node $drains $gates $sources $bulks $well_anodes $well_cathodes
  let probe = 0
  let probe = v($node)
  if length(probe) < 2
    echo "missing node: $node"
    let missing = missing + 1
  end
end
if missing > 0
  quit 1
end

* Worst of |vgs|, |vgd| and |vds| over every device, worst of |vgb|, |vdb|
* and |vsb|, which the kit's safe operating area also bounds, and the
* largest forward bias of any source, drain or well junction, from en onwards
let judge = time ge tjudge
let device_v = 0
let bulk_v = 0
let junction_forward_v = -1
let k = 1
while k <= $#drains
  let vd = v($drains[$&k])
  let vg = v($gates[$&k])
  let vs = v($sources[$&k])
  let vb = v($bulks[$&k])
  let sign = $polarity[$&k]

  let vgs_abs = abs(vg - vs)
  let vgd_abs = abs(vg - vd)
  let vds_abs = abs(vd - vs)
  let stress = vgs_abs*(vgs_abs ge vgd_abs) + vgd_abs*(vgs_abs lt vgd_abs)
  let stress = stress*(stress ge vds_abs) + vds_abs*(stress lt vds_abs)
  let peak = vecmax(judge*stress)
  if peak > device_v
    let device_v = peak
    set device_worst = "$drains[$&k] $gates[$&k] $sources[$&k]"
  end

  let vgb_abs = abs(vg - vb)
  let vdb_abs = abs(vd - vb)
  let vsb_abs = abs(vs - vb)
  let bulk = vgb_abs*(vgb_abs ge vdb_abs) + vdb_abs*(vgb_abs lt vdb_abs)
  let bulk = bulk*(bulk ge vsb_abs) + vsb_abs*(bulk lt vsb_abs)
  let peak = vecmax(judge*bulk)
  if peak > bulk_v
    let bulk_v = peak
    set bulk_worst = "$drains[$&k] $gates[$&k] $sources[$&k] $bulks[$&k]"
  end

  let drain_bias = sign*(vb - vd)
  let source_bias = sign*(vb - vs)
  let forward = drain_bias*(drain_bias ge source_bias) + source_bias*(drain_bias lt source_bias)
  let bias = vecmax(judge*forward)
  if bias > junction_forward_v
    let junction_forward_v = bias
    set junction_worst = "$drains[$&k] $sources[$&k] $bulks[$&k]"
  end
  let k = k + 1
end
let device_junction_v = junction_forward_v

let well_junction_v = -10
let k = 1
while k <= $#well_anodes
  let bias = vecmax(judge*(v($well_anodes[$&k]) - v($well_cathodes[$&k])) - 10*(1 - judge))
  if bias > well_junction_v
    let well_junction_v = bias
  end
  if bias > junction_forward_v
    let junction_forward_v = bias
    set junction_worst = "$well_anodes[$&k] $well_cathodes[$&k] well"
  end
  let k = k + 1
end

let cap_bot_min_v = vecmin(v(xsmpp.cap_bot) + 10*(1 - judge))
let boot_max_v = vecmax(judge*v(xsmpp.boot))

echo "worst device (d g s): $device_worst"
echo "worst junction (d s b, or anode cathode well): $junction_worst"
echo "largest source or drain junction bias: $&device_junction_v V"
echo "largest well junction bias: $&well_junction_v V"
echo "worst bulk voltage (d g s b): $bulk_worst"
echo "device_v = $&device_v"
echo "bulk_v = $&bulk_v"
echo "junction_forward_v = $&junction_forward_v"
echo "cap_bot_min_v = $&cap_bot_min_v"
echo "boot_max_v = $&boot_max_v"
quit
.endc
.end
