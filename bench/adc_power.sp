adc_power: analog power over full-scale conversions of both signs
* ============================================================================
* adc_power.sp   vdd, vref and vcm power at full-scale inputs
* ============================================================================
* Inputs alternate between -0.97 V and +0.97 V, the most that the DAC and
* the sampler draw. The first conversion after enable is left out, and the
* mean is taken over one conversion of each sign, because further pairs
* repeat the same two operating points.

.include $ROOT/netlist/sar_logic_cosim.sp
.include $ROOT/netlist/sar_adc.sp
.include $ROOT/bench/adc_fixture.sp

.param full = 0.969727
.param s1 = {tfirst + 6*tclk}
.param s2 = {s1 + tconv}
.param ramp = 10n
.param tfrom = {tfirst + tconv}
.param tto   = {tfirst + 3*tconv}

VINP vinp 0 pwl(0 {0.5-full/2} {s1} {0.5-full/2} {s1+ramp} {0.5+full/2} {s2} {0.5+full/2}
+ {s2+ramp} {0.5-full/2})
VINN vinn 0 pwl(0 {0.5+full/2} {s1} {0.5+full/2} {s1+ramp} {0.5-full/2} {s2} {0.5-full/2}
+ {s2+ramp} {0.5+full/2})
VEN  en_source 0 pwl(0 0 {ten} 0 {ten+200p} {vdd})

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.save v(vdd) v(vref_src) v(vcm_src) i(VDD) i(VREF) i(VCM)
.tran {tclk/40} {tto}
.csparam tfrom = {tfrom}
.csparam tto = {tto}

.control
run
meas tran current_vdd  avg i(VDD)      from=$&tfrom to=$&tto
meas tran current_vref avg i(VREF)     from=$&tfrom to=$&tto
meas tran current_vcm  avg i(VCM)      from=$&tfrom to=$&tto
meas tran level_vdd    avg v(vdd)      from=$&tfrom to=$&tto
meas tran level_vref   avg v(vref_src) from=$&tfrom to=$&tto
meas tran level_vcm    avg v(vcm_src)  from=$&tfrom to=$&tto
let power_vdd_uw  = 1e6*abs(current_vdd*level_vdd)
let power_vref_uw = 1e6*abs(current_vref*level_vref)
let power_vcm_uw  = 1e6*abs(current_vcm*level_vcm)
let power_uw = power_vdd_uw + power_vref_uw + power_vcm_uw
echo "power_vdd_uw = $&power_vdd_uw"
echo "power_vref_uw = $&power_vref_uw"
echo "power_vcm_uw = $&power_vcm_uw"
echo "power_uw = $&power_uw"
quit
.endc
.end
