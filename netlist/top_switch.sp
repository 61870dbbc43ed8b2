* ============================================================================
* top_switch.sp   top plates to vcm while sampling
* ============================================================================

.subckt top_switch top_p top_n vcm smp_top vss

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
* Minimum length, because a longer channel has a lower threshold in this kit
* and leaks about five times more. The width carries the array charge of a
* full-scale reversal within the sampling phase in fast mode at slow_cold,
* and is no larger, because the off switch leaks the top plate towards vcm.
XMTP top_p smp_top vcm vss sg13_lv_nmos w=3u l=0.13u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMTN top_n smp_top vcm vss sg13_lv_nmos w=3u l=0.13u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends top_switch
