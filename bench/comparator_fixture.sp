* ============================================================================
* comparator_fixture.sp   comparator, latch and plates for the searches
* ============================================================================
* The including deck sets speed and defines the sources VHOLD0 and VHOLD1.

* The delay at 1 mV is at most 1.6 ns in fast mode at the corners and
* reaches 4.7 ns in slow mode at ss, 1.08 V and 85 C, so the window
* follows the mode and leaves room for a decision near the threshold.
.param tfirst = 2n
.param teval  = {speed > 0.5 ? 5n : 10n}
.param tstop  = {tfirst + teval}
.param tpre   = 1.2n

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

* ----------------------------------------------------------------------------
* Latch preset
* ----------------------------------------------------------------------------
* Two series NMOS pull cmp or cmp_b low until tpre, well before the clock
* rises. The including deck sets the gates hold0 and hold1 (sources VHOLD0
* and VHOLD1).
VWIN   win    0 pwl(0 {vdd} {tpre} {vdd} {tpre+100p} 0)
XMW0   cmp    win   pre0  0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMH0   pre0   hold0 0     0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW1   cmp_b  win   pre1  0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMH1   pre1   hold1 0     0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
