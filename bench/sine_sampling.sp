sine_sampling: sampler, cdac and top switch on a near-Nyquist sine
* ============================================================================
* sine_sampling.sp   tracking error of the sampled sine, transistors
* ============================================================================
* The sampling front end alone, clocked by phase_gen as in the converter, in
* fast mode. No driver switches the bottom plates, so each sampling phase
* starts from the last sample rather than from a trial code. The tracking
* takes 2 periods, over ten time constants, so the start barely shows.

* ----------------------------------------------------------------------------
* Timing and tone
* ----------------------------------------------------------------------------
* 441 cycles in 1024 samples (0.43 fs) moves the phase by 0.44 rad a
* sample, so twenty samples cover the whole sine.
.param tclk    = 1/24meg
.param tconv   = {12*tclk}
.param tstart  = 2n
.param tfirst  = {tstart + 3*tclk}
.param samples = 20
.param fin     = {441/1024/tconv}
.param amp     = 0.944
.param phase   = 0.7

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
VDD   vdd      0 {vdd}
VDDB  vddb     0 {vdd}
VCM   vcm_src  0 {vcm}
RCM   vcm_src  vcm  200

VCLK  clk_src  0 pulse(0 {vdd} {tstart} 200p 200p {tclk/2-200p} {tclk})
RCLK  clk_src  clk_in 100
XBCLK clk      clk_in vddb 0 sg13g2_buf_4

* sample is high over cycles 0 and 1, and changes 0.3 ns after a rising
* edge as the logic's flip-flops would
VSMP  smp_src  0 pulse({vdd} 0 {tfirst+2*tclk+0.3n} 100p 100p {10*tclk-100p} {tconv})
XBSMP sample   smp_src vddb 0 sg13g2_buf_1
XICMP cmp_en   sample  vddb 0 sg13g2_inv_1

XPHASE clk vdd sample cmp_en clk_run clk_cmp smp_top smp_bot smp_bot_b
+ drv_en drv_en_b en_logic vdd 0 phase_gen

* ----------------------------------------------------------------------------
* Inputs through the 500 ohm source of the baseband filter
* ----------------------------------------------------------------------------
VINP  src_p 0 sin(0.5 {amp/2}  {fin} 0 0 {phase*180/3.14159265})
VINN  src_n 0 sin(0.5 {-amp/2} {fin} 0 0 {phase*180/3.14159265})
RINP  src_p vinp 500
RINN  src_n vinn 500

* ----------------------------------------------------------------------------
* Front end
* ----------------------------------------------------------------------------
XSMPP vinp bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 smp_bot smp_bot_b vdd 0 sampler
XSMPN vinn bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 smp_bot smp_bot_b vdd 0 sampler
XTOP  top_p top_n vcm smp_top 0 top_switch
XDACP top_p bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 0 cdac
XDACN top_n bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 cdac

.ic v(bp10)=0.5 v(bp9)=0.5 v(bp8)=0.5 v(bp7)=0.5 v(bp6)=0.5 v(bp5)=0.5
+ v(bp4)=0.5 v(bp3)=0.5 v(bp2)=0.5 v(bp1)=0.5 v(bp0)=0.5
.ic v(bn10)=0.5 v(bn9)=0.5 v(bn8)=0.5 v(bn7)=0.5 v(bn6)=0.5 v(bn5)=0.5
+ v(bn4)=0.5 v(bn3)=0.5 v(bn2)=0.5 v(bn1)=0.5 v(bn0)=0.5

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.save v(smp_top) v(src_p) v(src_n) v(bp10) v(bp9) v(bp8) v(bp7) v(bp6) v(bp5)
+ v(bp4) v(bp3) v(bp2) v(bp1) v(bp0) v(bn10) v(bn9) v(bn8) v(bn7) v(bn6) v(bn5)
+ v(bn4) v(bn3) v(bn2) v(bn1) v(bn0)
.tran 20p {tfirst + samples*tconv + 3*tclk} 0 500p
.csparam samples = {samples}
.csparam half = {vdd/2}

.control
run

* Unit weights of the bits; the dummy unit (b0) samples like bit 0. The
* value held is the weighted mean of the bottom plates at the instant that
* smp_top falls through half the supply.
let held = (512*(v(bp10)-v(bn10)) + 256*(v(bp9)-v(bn9)) + 128*(v(bp8)-v(bn8))
+ + 64*(v(bp7)-v(bn7)) + 32*(v(bp6)-v(bn6)) + 16*(v(bp5)-v(bn5))
+ + 8*(v(bp4)-v(bn4)) + 4*(v(bp3)-v(bn3)) + 2*(v(bp2)-v(bn2))
+ + (v(bp1)-v(bn1)) + (v(bp0)-v(bn0)))/1024
let source = v(src_p) - v(src_n)

let k = 1
while k <= samples
  meas tran t_open when v(smp_top)=$&half fall=$&k
  meas tran v_held find held at=$&t_open
  meas tran v_source find source at=$&t_open
  echo "sample $&k time $&t_open held $&v_held source $&v_source"
  let k = k + 1
end
quit
.endc
.end
