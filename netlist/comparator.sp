* ============================================================================
* comparator.sp   double-tail latch comparator with two tail widths
* ============================================================================

.subckt comparator clk inp inn speed outp outn vdd vss

* ----------------------------------------------------------------------------
* Local clock and mode inverters
* ----------------------------------------------------------------------------
* The falling edge of clk_b starts the preamp. Its NMOS drives the 50 fF
* of the drawn clk_b line as well as the preamp tail.
XMPCK  clk_b      clk      vdd        vdd  sg13_lv_pmos w=2u    l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNCK  clk_b      clk      vss        vss  sg13_lv_nmos w=1.5u  l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* static during a conversion, minimum
XMPSP  speed_b    speed    vdd        vdd  sg13_lv_pmos w=0.45u l=0.13u  ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMNSP  speed_b    speed    vss        vss  sg13_lv_nmos w=0.3u  l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* clk_d follows clk_b, so the latch tail turns on after the preamp tail.
* Its PMOS drives the 37 fF of the drawn clk_d line.
XMPCD  clk_d      clk_b    vdd        vdd  sg13_lv_pmos w=2u    l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNCD  clk_d      clk_b    vss        vss  sg13_lv_nmos w=0.5u  l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Preamp tail
* ----------------------------------------------------------------------------
* The narrow tail alone serves slow mode. Long L keeps its current low and
* steady against supply, which sets the integration time and the noise.
XMPT0  pre_tail   clk_b    vdd        vdd  sg13_lv_pmos w=0.5u  l=0.5u   ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* fast mode adds six times the narrow tail, for the delay at slow_hot
* against the drawn di and pre_tail lines; the mode switch is wider still
* so that it drops little
XMPS1  pre_wide   speed_b  vdd        vdd  sg13_lv_pmos w=4u    l=0.13u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPT1  pre_tail   clk_b    pre_wide   vdd  sg13_lv_pmos w=3u    l=0.5u   ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* Four fingers a side of 2 um by 0.5 um, so W*L is 4 um2 a side and the
* offset sigma stays near 2 mV. The fingers are separate instances for the
* common-centroid quad and for independent mismatch draws.
XMPIP1 di_p       inp      pre_tail   vdd  sg13_lv_pmos w=2u    l=0.5u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPIP2 di_p       inp      pre_tail   vdd  sg13_lv_pmos w=2u    l=0.5u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPIP3 di_p       inp      pre_tail   vdd  sg13_lv_pmos w=2u    l=0.5u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPIP4 di_p       inp      pre_tail   vdd  sg13_lv_pmos w=2u    l=0.5u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPIN1 di_n       inn      pre_tail   vdd  sg13_lv_pmos w=2u    l=0.5u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPIN2 di_n       inn      pre_tail   vdd  sg13_lv_pmos w=2u    l=0.5u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPIN3 di_n       inn      pre_tail   vdd  sg13_lv_pmos w=2u    l=0.5u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPIN4 di_n       inn      pre_tail   vdd  sg13_lv_pmos w=2u    l=0.5u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Preamp reset
* ----------------------------------------------------------------------------
* clears di within the reset half period, minimum L for low kickback
XMNRP  di_p       clk_b    vss        vss  sg13_lv_nmos w=0.5u  l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNRN  di_n       clk_b    vss        vss  sg13_lv_nmos w=0.5u  l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Output reset, driven by di
* ----------------------------------------------------------------------------
* Holds the latch nodes high until di rises, and the side whose di rises
* first releases its output first. Its conductance must exceed the gm of
* a latch NMOS at the latch tail current. At 5u it holds the latch until
* di has risen further, where the preamp's difference is larger, so the
* latch NMOS and its own mismatch count less at the input (Design
* failures, section 3.7). Wider costs analog power in its gate.
XMPRP  lat_p      di_p     vdd        vdd  sg13_lv_pmos w=5u    l=0.13u  ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPRN  lat_n      di_n     vdd        vdd  sg13_lv_pmos w=5u    l=0.13u  ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* W*L of 0.5 um2 (PMOS) and 1 um2 (NMOS) keeps the latch offset small
* against the preamp gain. L of 0.5 um holds their gm below the output
* reset's conductance (see above).
XMPLP  lat_p      lat_n      vdd        vdd  sg13_lv_pmos w=1u    l=0.5u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPLN  lat_n      lat_p      vdd        vdd  sg13_lv_pmos w=1u    l=0.5u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNLP  lat_p      lat_n      latch_tail vss  sg13_lv_nmos w=2u    l=0.5u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNLN  lat_n      lat_p      latch_tail vss  sg13_lv_nmos w=2u    l=0.5u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Latch tail
* ----------------------------------------------------------------------------
* Driven by clk_d, one inverter after the preamp tail, so the preamp leads.
* Narrow tail, long L: enough for the slow-mode delay, and weak enough
* that the output reset holds the outputs near vdd until di rises.
XMNT0  latch_tail clk_d      vss        vss  sg13_lv_nmos w=0.5u  l=0.5u   ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* fast mode adds six times the narrow tail, matched to the wider output
* reset; the switch is short and wide so that it drops little
XMNT1  latch_tail clk_d      latch_wide vss  sg13_lv_nmos w=3u    l=0.5u   ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNS1  latch_wide speed    vss        vss  sg13_lv_nmos w=2u    l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* Two inverters a side. The latch then sees one fixed inverter input
* whatever the decision latch holds, which removes the memory of the
* previous decision from the threshold. Both are skewed towards the
* decision edge (lat falling, outn or outp falling), and the first
* switches early on the falling lat node.
XMPBP1 lat_pb     lat_p      vdd        vdd  sg13_lv_pmos w=1u    l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNBP1 lat_pb     lat_p      vss        vss  sg13_lv_nmos w=0.3u  l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPBN1 lat_nb     lat_n      vdd        vdd  sg13_lv_pmos w=1u    l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNBN1 lat_nb     lat_n      vss        vss  sg13_lv_nmos w=0.3u  l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* second stage drives the decision latch and about 3 fF of drawn wire
XMPBP2 outp       lat_pb     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u  ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNBP2 outp       lat_pb     vss        vss  sg13_lv_nmos w=1u    l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBN2 outn       lat_nb     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u  ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNBN2 outn       lat_nb     vss        vss  sg13_lv_nmos w=1u    l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
