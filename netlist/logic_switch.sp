* ============================================================================
* logic_switch.sp   header, clamp and decoupling of the logic's rail
* ============================================================================

.subckt logic_switch en en_b vdd vdd_logic vss whead=300u wdrive=3u wcap=1400u

* ----------------------------------------------------------------------------
* Header and its gate driver
* ----------------------------------------------------------------------------
* The header is at L = 0.5 um, where its off leakage times its on resistance
* is lowest in this kit. Its driver is kept small, so the header turns on
* over a few ns and the inrush that charges the decoupling is spread out.
XMPD  head_g    en    vdd vdd sg13_lv_pmos w={1.5*wdrive} l=0.13u ng=1
+ as={1.5*wdrive*0.34u} ad={1.5*wdrive*0.34u} ps={2*(1.5*wdrive+0.34u)} pd={2*(1.5*wdrive+0.34u)}
XMND  head_g    en    vss vss sg13_lv_nmos w={wdrive} l=0.13u ng=1
+ as={wdrive*0.34u} ad={wdrive*0.34u} ps={2*(wdrive+0.34u)} pd={2*(wdrive+0.34u)}
XMPH  vdd_logic head_g vdd vdd sg13_lv_pmos w={whead} l=0.5u ng={whead/10u}
+ as={whead*0.17u} ad={whead*0.17u} ps={2*(whead+0.34u)} pd={2*(whead+0.34u)}

* ----------------------------------------------------------------------------
* Clamp
* ----------------------------------------------------------------------------
XMNC  vdd_logic en_b  vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------
* PMOS gate capacitance, about 12 fF/um2 (35 pF at wcap = 1400 um), with the
* gate on vss and the well on the rail. A PMOS leaks a tenth of the gate
* current of an NMOS of this kit while the logic runs, and nothing in
* power-down, where the clamp holds the rail at 0 V.
XMPC  vdd_logic vss vdd_logic vdd_logic sg13_lv_pmos w={wcap} l=2u ng={wcap/5u}
+ as={wcap*0.17u} ad={wcap*0.17u} ps={2*(wcap+0.34u)} pd={2*(wcap+0.34u)}
.ends logic_switch
