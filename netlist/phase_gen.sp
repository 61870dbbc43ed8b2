* ============================================================================
* phase_gen.sp   clock gate, comparator clock and sampling phases
* ============================================================================

.subckt phase_gen clk en sample cmp_en clk_run clk_cmp smp_top smp_bot smp_bot_b
+ drv_en drv_en_b en_logic vdd vss wdelay=0.15u ldelay=2u

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
* wn sets the NMOS width; PMOS are 1.5 times wider for equal edges.
.subckt pg_inv in out vdd vss wn=0.4u len=0.13u
XMP out in vdd vdd sg13_lv_pmos w={1.5*wn} l={len} ng=1
+ as={1.5*wn*0.34u} ad={1.5*wn*0.34u} ps={2*(1.5*wn+0.34u)} pd={2*(1.5*wn+0.34u)}
XMN out in vss vss sg13_lv_nmos w={wn} l={len} ng=1
+ as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends pg_inv

.subckt pg_skew in out vdd vss wp=0.6u lenp=0.13u wn=0.4u lenn=0.13u
XMP out in vdd vdd sg13_lv_pmos w={wp} l={lenp} ng=1
+ as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMN out in vss vss sg13_lv_nmos w={wn} l={lenn} ng=1
+ as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends pg_skew

.subckt pg_nand2 a b out vdd vss wn=0.6u
XMPA out a vdd vdd sg13_lv_pmos w={wn} l=0.13u ng=1
+ as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMPB out b vdd vdd sg13_lv_pmos w={wn} l=0.13u ng=1
+ as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNA out a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1
+ as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNB mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
+ as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends pg_nand2

.subckt pg_nor2 a b out vdd vss wn=0.4u
XMPA mid a vdd vdd sg13_lv_pmos w={3*wn} l=0.13u ng=1
+ as={3*wn*0.34u} ad={3*wn*0.34u} ps={2*(3*wn+0.34u)} pd={2*(3*wn+0.34u)}
XMPB out b mid vdd sg13_lv_pmos w={3*wn} l=0.13u ng=1
+ as={3*wn*0.34u} ad={3*wn*0.34u} ps={2*(3*wn+0.34u)} pd={2*(3*wn+0.34u)}
XMNA out a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
+ as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNB out b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
+ as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends pg_nor2

.subckt pg_nor3 a b c out vdd vss wn=0.4u
XMPA m1 a vdd vdd sg13_lv_pmos w={4*wn} l=0.13u ng=1
+ as={4*wn*0.34u} ad={4*wn*0.34u} ps={2*(4*wn+0.34u)} pd={2*(4*wn+0.34u)}
XMPB m2 b m1 vdd sg13_lv_pmos w={4*wn} l=0.13u ng=1
+ as={4*wn*0.34u} ad={4*wn*0.34u} ps={2*(4*wn+0.34u)} pd={2*(4*wn+0.34u)}
XMPC out c m2 vdd sg13_lv_pmos w={4*wn} l=0.13u ng=1
+ as={4*wn*0.34u} ad={4*wn*0.34u} ps={2*(4*wn+0.34u)} pd={2*(4*wn+0.34u)}
XMNA out a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
+ as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNB out b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
+ as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNC out c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
+ as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends pg_nor3

* ----------------------------------------------------------------------------
* Latch-based clock gate
* ----------------------------------------------------------------------------
* en passes while clk is low and is held while it is high, so clk_run has no
* runt pulse whenever en changes.
XICK   clk      clk_b    vdd vss pg_inv
XMPT   en       clk      hold vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNT   en       clk_b    hold vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XIHB   hold     hold_b   vdd vss pg_inv
* keeper is long so the input gate overrides it before clk rises
XIKP   hold_b   keep     vdd vss pg_inv wn=0.15u len=0.5u
XMPK   keep     clk_b    hold vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNK   keep     clk      hold vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XNCK   clk      hold     run_b vdd vss pg_nand2
* clk_run clocks the logic interface and the comparator clock gate
XIRUN  run_b    clk_run  vdd vss pg_inv wn=1u

* ----------------------------------------------------------------------------
* Logic enable
* ----------------------------------------------------------------------------
* en_logic rises a fixed delay after en and falls with it at once. No gate on
* vdd can sense 90% of vdd_logic, so the delay (5 ns to 8 ns) is sized at
* slow_cold to cover the rail's rise with margin. It also stays below the
* 10 ns between en and the next rising edge of clk_run in the wake benches,
* since a longer delay starts their first conversion one period later than
* they expect. The slow edges are weak long devices and the reset edges
* strong ones, so a short low pulse of en restarts the delay in full.
XIEL1  en       el1      vdd vss pg_skew wp=0.6u wn={wdelay} lenn={ldelay}
* the load capacitors are off while en is low, so they leak nothing then
XCEL1  vdd      el1      vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIEL2  el1      el2      vdd vss pg_skew wp={1.5*wdelay} lenp={ldelay} wn=0.4u
XCEL2  vss      el2      vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNEL   en       el2      en_logic_b vdd vss pg_nand2
XIEL3  en_logic_b en_logic vdd vss pg_inv wn=0.6u

* ----------------------------------------------------------------------------
* Comparator clock
* ----------------------------------------------------------------------------
XICE   cmp_en   cmp_en_b vdd vss pg_inv
XNCMP  clk_run  cmp_en_b cmp_ng  vdd vss pg_nor2
XICM1  cmp_ng   cmp_n1   vdd vss pg_inv wn=0.6u
* drives both comparator tails and its clk_b inverter
XICM2  cmp_n1   clk_cmp  vdd vss pg_inv wn=2u

* ----------------------------------------------------------------------------
* Top switches
* ----------------------------------------------------------------------------
XISB   sample   sample_b vdd vss pg_inv
XNTOP  sample_b en_logic top_n1  vdd vss pg_nand2
XITP1  top_n1   top_n2   vdd vss pg_inv wn=0.6u
XITP2  top_n2   smp_top  vdd vss pg_inv wn=2u

* ----------------------------------------------------------------------------
* Bottom-plate gates, delayed
* ----------------------------------------------------------------------------
* Long-channel inverters delay the gates by about 0.5 ns behind the top
* switches, and the drivers by as much again behind the gates.
XID1   sample   dly1     vdd vss pg_inv wn=0.3u len=0.5u
XID2   dly1     dly2     vdd vss pg_inv wn=0.3u len=0.5u
XID3   dly2     dly3     vdd vss pg_inv wn=0.3u len=0.5u
XID4   dly3     sample_d vdd vss pg_inv wn=0.3u len=0.5u
XNBOT  en_logic sample_d bot_n1  vdd vss pg_nand2
XIBT1  bot_n1   bot_n2   vdd vss pg_inv wn=0.6u
XIBT2  bot_n2   smp_bot_b vdd vss pg_inv wn=2u
XIBT3  bot_n2   bot_n3   vdd vss pg_inv wn=0.6u
XIBT4  bot_n3   smp_bot  vdd vss pg_inv wn=2u

* ----------------------------------------------------------------------------
* Driver enable
* ----------------------------------------------------------------------------
XID5   sample_d dly5     vdd vss pg_inv wn=0.3u len=0.5u
XID6   dly5     dly6     vdd vss pg_inv wn=0.3u len=0.5u
XID7   dly6     dly7     vdd vss pg_inv wn=0.3u len=0.5u
XID8   dly7     sample_dd vdd vss pg_inv wn=0.3u len=0.5u
XNDRV  sample   sample_dd en_logic_b drv_n0 vdd vss pg_nor3
XIDR1  drv_n0   drv_n1   vdd vss pg_inv wn=0.6u
XIDR2  drv_n1   drv_en   vdd vss pg_inv wn=2u
XIDR3  drv_n1   drv_n2   vdd vss pg_inv wn=0.6u
XIDR4  drv_n2   drv_en_b vdd vss pg_inv wn=2u

* ----------------------------------------------------------------------------
* Wiring estimates
* ----------------------------------------------------------------------------
CWRUN  clk_run  vss 10f
CWCMP  clk_cmp  vss 10f
CWTOP  smp_top  vss 15f
CWBOT  smp_bot  vss 20f
CWBOTB smp_bot_b vss 20f
CWDRV  drv_en   vss 30f
CWDRVB drv_en_b vss 30f
CWELG  en_logic vss 20f
.ends phase_gen
