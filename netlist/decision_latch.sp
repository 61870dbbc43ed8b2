* ============================================================================
* decision_latch.sp   NAND set-reset latch after the comparator
* ============================================================================

.subckt decision_latch s_n r_n q q_n vdd vss

* ----------------------------------------------------------------------------
* Set side
* ----------------------------------------------------------------------------
* Minimum width keeps the comparator load at about 1 fF a side.
XMPS1 q    s_n  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPS2 q    q_n  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* series pair, wider to match the parallel pull-up
XMNS1 q    s_n  set  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNS2 set  q_n  vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ----------------------------------------------------------------------------
* Reset side
* ----------------------------------------------------------------------------
XMPR1 q_n  r_n  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPR2 q_n  q    vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNR1 q_n  r_n  reset vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR2 reset q   vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ----------------------------------------------------------------------------
* Wiring estimates
* ----------------------------------------------------------------------------
CWQ  q   vss 2f
CWQN q_n vss 2f
.ends decision_latch
