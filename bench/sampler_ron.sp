sampler_ron: MSB gate resistance and time constant over the input range
* ============================================================================
* sampler_ron.sp   MSB gate resistance and time constant against level
* ============================================================================
* Both samplers stay in their sampling phase while vin steps through eleven
* levels. The first has a 1 mV source across its MSB gate, and the second
* samples onto a DAC array whose top plate is held at vcm.

* ----------------------------------------------------------------------------
* Timing and levels
* ----------------------------------------------------------------------------
.param tsmp   = 20n
.param tfirst = {tsmp + 10n}
.param tlevel = 30n
.param ramp   = 1n
.param rdelta = 1m
.param sdelta = 20m
.param tstep  = 15n
.param sedge  = 10p

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
* Each sampler has its own supply, so the second one's hold current can be
* read alone.
VDDR  vdd_r  0 {vdd}
VDDT  vdd_t  0 {vdd}
VTOP  top    0 {vcm}
VSMP  smp    0 pwl(0 0 {tsmp} 0 {tsmp+100p} {vdd})
VSMPB smp_b  0 pwl(0 {vdd} {tsmp} {vdd} {tsmp+100p} 0)

* ----------------------------------------------------------------------------
* Input, eleven levels with a small step in each
* ----------------------------------------------------------------------------
VIN vin 0 pwl(0 0
+ {tfirst+0*tlevel+tstep} 0.0 {tfirst+0*tlevel+tstep+sedge} {0.0+sdelta}
+ {tfirst+1*tlevel-ramp} {0.0+sdelta} {tfirst+1*tlevel} 0.1
+ {tfirst+1*tlevel+tstep} 0.1 {tfirst+1*tlevel+tstep+sedge} {0.1+sdelta}
+ {tfirst+2*tlevel-ramp} {0.1+sdelta} {tfirst+2*tlevel} 0.2
+ {tfirst+2*tlevel+tstep} 0.2 {tfirst+2*tlevel+tstep+sedge} {0.2+sdelta}
+ {tfirst+3*tlevel-ramp} {0.2+sdelta} {tfirst+3*tlevel} 0.3
+ {tfirst+3*tlevel+tstep} 0.3 {tfirst+3*tlevel+tstep+sedge} {0.3+sdelta}
+ {tfirst+4*tlevel-ramp} {0.3+sdelta} {tfirst+4*tlevel} 0.4
+ {tfirst+4*tlevel+tstep} 0.4 {tfirst+4*tlevel+tstep+sedge} {0.4+sdelta}
+ {tfirst+5*tlevel-ramp} {0.4+sdelta} {tfirst+5*tlevel} 0.5
+ {tfirst+5*tlevel+tstep} 0.5 {tfirst+5*tlevel+tstep+sedge} {0.5+sdelta}
+ {tfirst+6*tlevel-ramp} {0.5+sdelta} {tfirst+6*tlevel} 0.6
+ {tfirst+6*tlevel+tstep} 0.6 {tfirst+6*tlevel+tstep+sedge} {0.6+sdelta}
+ {tfirst+7*tlevel-ramp} {0.6+sdelta} {tfirst+7*tlevel} 0.7
+ {tfirst+7*tlevel+tstep} 0.7 {tfirst+7*tlevel+tstep+sedge} {0.7+sdelta}
+ {tfirst+8*tlevel-ramp} {0.7+sdelta} {tfirst+8*tlevel} 0.8
+ {tfirst+8*tlevel+tstep} 0.8 {tfirst+8*tlevel+tstep+sedge} {0.8+sdelta}
+ {tfirst+9*tlevel-ramp} {0.8+sdelta} {tfirst+9*tlevel} 0.9
+ {tfirst+9*tlevel+tstep} 0.9 {tfirst+9*tlevel+tstep+sedge} {0.9+sdelta}
+ {tfirst+10*tlevel-ramp} {0.9+sdelta} {tfirst+10*tlevel} 1.0
+ {tfirst+10*tlevel+tstep} 1.0 {tfirst+10*tlevel+tstep+sedge} {1.0+sdelta})

* ----------------------------------------------------------------------------
* Resistance, 1 mV across the MSB gate
* ----------------------------------------------------------------------------
XRON vin ron10 ron9 ron8 ron7 ron6 ron5 ron4 ron3 ron2 ron1 ron0 smp smp_b vdd_r 0 sampler
VDELTA vin ron10 {rdelta}
CR9 ron9 0 537.6f
CR8 ron8 0 268.8f
CR7 ron7 0 134.4f
CR6 ron6 0 67.2f
CR5 ron5 0 33.6f
CR4 ron4 0 16.8f
CR3 ron3 0 8.4f
CR2 ron2 0 4.2f
CR1 ron1 0 2.1f
CR0 ron0 0 2.1f

* ----------------------------------------------------------------------------
* Time constant, DAC array as the load
* ----------------------------------------------------------------------------
XTAU vin tau10 tau9 tau8 tau7 tau6 tau5 tau4 tau3 tau2 tau1 tau0 smp smp_b vdd_t 0 sampler
XDAC top tau10 tau9 tau8 tau7 tau6 tau5 tau4 tau3 tau2 tau1 tau0 0 cdac

* The plates are floating until smp rises, so they start at vss.
.ic v(ron9)=0 v(ron8)=0 v(ron7)=0 v(ron6)=0 v(ron5)=0 v(ron4)=0 v(ron3)=0
+ v(ron2)=0 v(ron1)=0 v(ron0)=0
.ic v(tau10)=0 v(tau9)=0 v(tau8)=0 v(tau7)=0 v(tau6)=0 v(tau5)=0 v(tau4)=0
+ v(tau3)=0 v(tau2)=0 v(tau1)=0 v(tau0)=0

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.save v(vin) v(tau10) i(VDELTA) i(VDDT) v(xtau.boot)
.tran 10p {tfirst+11*tlevel-ramp} 0 20p
.csparam tsmp = {tsmp}
.csparam tfirst = {tfirst}
.csparam tlevel = {tlevel}
.csparam tstep = {tstep}
.csparam rdelta = {rdelta}
.csparam sdelta = {sdelta}
.csparam sedge = {sedge}

.control
run
let gap = v(vin) - v(tau10)
let drive = v(xtau.boot) - v(vin)

* hold current before smp rises
let t_from = tsmp - 15n
let t_to = tsmp - 1n
meas tran hold_current avg i(VDDT) from=$&t_from to=$&t_to

* Each level: resistance from the current through VDELTA, then the time
* constant as the area under the gap after the step, less the area of any
* residual gap before it.
let resistance = vector(11)
let tau = vector(11)
let level = 0
while level < 11
  let t_level = tfirst + level*tlevel
  let t_from = t_level + tstep - 5n
  let t_edge = t_level + tstep
  let t_to = t_level + tlevel - 2n
  meas tran current avg i(VDELTA) from=$&t_from to=$&t_edge
  meas tran offset avg gap from=$&t_from to=$&t_edge
  meas tran area integ gap from=$&t_edge to=$&t_to
  let resistance[level] = -rdelta/current
  let tau[level] = (area - offset*(t_to - t_edge))/sdelta - sedge/2
  let level = level + 1
end

let t_from = tfirst + 5*tlevel + tstep - 5n
let t_edge = tfirst + 5*tlevel + tstep
meas tran boot_drive avg drive from=$&t_from to=$&t_edge

let r_gate_0v0_ohm = resistance[0]
let r_gate_0v1_ohm = resistance[1]
let r_gate_0v2_ohm = resistance[2]
let r_gate_0v3_ohm = resistance[3]
let r_gate_0v4_ohm = resistance[4]
let r_gate_0v5_ohm = resistance[5]
let r_gate_0v6_ohm = resistance[6]
let r_gate_0v7_ohm = resistance[7]
let r_gate_0v8_ohm = resistance[8]
let r_gate_0v9_ohm = resistance[9]
let r_gate_1v0_ohm = resistance[10]
let r_gate_change_ohm = vecmax(resistance) - vecmin(resistance)
let tau_gate_ns = tau[5]*1e9
let tau_change_ns = (vecmax(tau) - vecmin(tau))*1e9
let tau_max_ns = vecmax(tau)*1e9
let c_bit_pf = tau[5]/resistance[5]*1e12
let boot_drive_v = boot_drive
let hold_current_na = -hold_current*1e9

echo "r_gate_0v0_ohm = $&r_gate_0v0_ohm"
echo "r_gate_0v1_ohm = $&r_gate_0v1_ohm"
echo "r_gate_0v2_ohm = $&r_gate_0v2_ohm"
echo "r_gate_0v3_ohm = $&r_gate_0v3_ohm"
echo "r_gate_0v4_ohm = $&r_gate_0v4_ohm"
echo "r_gate_0v5_ohm = $&r_gate_0v5_ohm"
echo "r_gate_0v6_ohm = $&r_gate_0v6_ohm"
echo "r_gate_0v7_ohm = $&r_gate_0v7_ohm"
echo "r_gate_0v8_ohm = $&r_gate_0v8_ohm"
echo "r_gate_0v9_ohm = $&r_gate_0v9_ohm"
echo "r_gate_1v0_ohm = $&r_gate_1v0_ohm"
echo "r_gate_change_ohm = $&r_gate_change_ohm"
echo "tau_gate_ns = $&tau_gate_ns"
echo "tau_change_ns = $&tau_change_ns"
echo "tau_max_ns = $&tau_max_ns"
echo "c_bit_pf = $&c_bit_pf"
echo "boot_drive_v = $&boot_drive_v"
echo "hold_current_na = $&hold_current_na"
quit
.endc
.end
