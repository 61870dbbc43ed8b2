* ============================================================================
* comparator.sp   double-tail latch comparator with two tail widths
* ============================================================================

.subckt comparator clk inp inn speed outp outn vdd vss

* ----------------------------------------------------------------------------
* Local clock and mode inverters
* ----------------------------------------------------------------------------
* sized to switch the 2.5 um preamp tail within 50 ps
XMPCK  clk_b      clk      vdd        vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMNCK  clk_b      clk      vss        vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
* static during a conversion, minimum
XMPSP  speed_b    speed    vdd        vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMNSP  speed_b    speed    vss        vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ----------------------------------------------------------------------------
* Preamp tail
* ----------------------------------------------------------------------------
* The narrow tail alone serves slow mode. Long L keeps its current low and
* steady against supply, which sets the integration time and the noise.
XMPT0  pre_tail   clk_b    vdd        vdd  sg13_lv_pmos w=0.5u  l=0.5u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
* fast mode adds four times the narrow tail
XMPS1  pre_wide   speed_b  vdd        vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMPT1  pre_tail   clk_b    pre_wide   vdd  sg13_lv_pmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* Four fingers a side of 2 um by 0.5 um, so W*L is 4 um2 a side and the
* offset sigma stays near 2 mV. The fingers are separate instances for the
* common-centroid quad and for independent mismatch draws.
XMPIP1 di_p       inp      pre_tail   vdd  sg13_lv_pmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMPIP2 di_p       inp      pre_tail   vdd  sg13_lv_pmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMPIP3 di_p       inp      pre_tail   vdd  sg13_lv_pmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMPIP4 di_p       inp      pre_tail   vdd  sg13_lv_pmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMPIN1 di_n       inn      pre_tail   vdd  sg13_lv_pmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMPIN2 di_n       inn      pre_tail   vdd  sg13_lv_pmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMPIN3 di_n       inn      pre_tail   vdd  sg13_lv_pmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMPIN4 di_n       inn      pre_tail   vdd  sg13_lv_pmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Preamp reset
* ----------------------------------------------------------------------------
* clears di within the reset half period, minimum L for low kickback
XMNRP  di_p       clk_b    vss        vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMNRN  di_n       clk_b    vss        vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Output reset, driven by di
* ----------------------------------------------------------------------------
* Holds the outputs high until di rises. Equal to the latch PMOS, so the
* side whose di rises first releases its output first.
XMPRP  outp       di_p     vdd        vdd  sg13_lv_pmos w=2u    l=0.25u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMPRN  outn       di_n     vdd        vdd  sg13_lv_pmos w=2u    l=0.25u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* W*L of 0.5 um2 (PMOS) and 1 um2 (NMOS) keeps the latch offset small
* against the preamp gain.
XMPLP  outp       outn     vdd        vdd  sg13_lv_pmos w=2u    l=0.25u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMPLN  outn       outp     vdd        vdd  sg13_lv_pmos w=2u    l=0.25u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMNLP  outp       outn     latch_tail vss  sg13_lv_nmos w=4u    l=0.25u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
XMNLN  outn       outp     latch_tail vss  sg13_lv_nmos w=4u    l=0.25u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* Latch tail
* ----------------------------------------------------------------------------
* narrow tail, enough for the slow-mode delay
XMNT0  latch_tail clk      vss        vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
* fast mode adds four times the narrow tail
XMNT1  latch_tail clk      latch_wide vss  sg13_lv_nmos w=4u    l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
XMNS1  latch_wide speed    vss        vss  sg13_lv_nmos w=4u    l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* Wiring estimates
* ----------------------------------------------------------------------------
CWDIP  di_p       vss 2f
CWDIN  di_n       vss 2f
CWOP   outp       vss 3f
CWON   outn       vss 3f
CWPT   pre_tail   vss 2f
CWLT   latch_tail vss 2f
.ends comparator
