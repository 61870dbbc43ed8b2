* ============================================================================
* sampler.sp   bootstrapped bottom-plate gates of one side
* ============================================================================

* ----------------------------------------------------------------------------
* Gate cell
* ----------------------------------------------------------------------------
* The width is 18.75 nm for each capacitor unit, so every bit from b4 up has
* the same time constant. b3 to b0 take one minimum gate each and settle
* faster. Series chains of minimum gates were dropped, because the node
* inside a chain floats in hold and kept the NMOS channel charge, which held
* it near -0.25 V under a PMOS gate at vdd.
.subckt sampler_tg a b boot well smp_b vdd wid=0.15u fingers=1
* Bootstrapped, carries the lower half of the range. Its isolated p-well
* follows vin while sampling, so the gate never stands more than the
* bootstrap voltage above its bulk.
XMN a boot  b well sg13_lv_nmos w={wid} l=0.13u ng={fingers}
+ as={wid*0.34u} ad={wid*0.34u} ps={2*(wid+0.34u)} pd={2*(wid+0.34u)}
* equal width, lowers the resistance above mid-scale
XMP a smp_b b vdd sg13_lv_pmos w={wid} l=0.13u ng={fingers}
+ as={wid*0.34u} ad={wid*0.34u} ps={2*(wid+0.34u)} pd={2*(wid+0.34u)}
.ends sampler_tg

* ----------------------------------------------------------------------------
* Local ordering gates
* ----------------------------------------------------------------------------
.subckt sampler_inv in out vdd vss wn=0.3u
XMP out in vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1
+ as={2*wn*0.34u} ad={2*wn*0.34u} ps={2*(2*wn+0.34u)} pd={2*(2*wn+0.34u)}
XMN out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
+ as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends sampler_inv

* The stack node is a port, so the schematic and the extraction name it
* alike for the benches that probe it.
.subckt sampler_nand2 a b out mid vdd vss wn=0.6u
XMPA out a vdd vdd sg13_lv_pmos w={wn} l=0.13u ng=1
+ as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMPB out b vdd vdd sg13_lv_pmos w={wn} l=0.13u ng=1
+ as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNA out a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1
+ as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNB mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
+ as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends sampler_nand2

.subckt sampler_nor2 a b out mid vdd vss wn=0.3u
XMPA mid a vdd vdd sg13_lv_pmos w={4*wn} l=0.13u ng=1
+ as={4*wn*0.34u} ad={4*wn*0.34u} ps={2*(4*wn+0.34u)} pd={2*(4*wn+0.34u)}
XMPB out b mid vdd sg13_lv_pmos w={4*wn} l=0.13u ng=1
+ as={4*wn*0.34u} ad={4*wn*0.34u} ps={2*(4*wn+0.34u)} pd={2*(4*wn+0.34u)}
XMNA out a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
+ as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNB out b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
+ as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends sampler_nor2

.subckt sampler vin b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 smp smp_b vdd vss

* ----------------------------------------------------------------------------
* Bit gates
* ----------------------------------------------------------------------------
* The NMOS on boot (these, XMNBC, XMNIN and XMNFL) share one p-well on
* cap_bot, isolated by a deep n-well on vdd. The kit's isolbox that models
* the well's junctions is left out, because the sign-off's layout match
* stops on it and the kit's KLayout deck leaves its deep n-well terminal
* unconnected. Its junction, about 0.17 pF from cap_bot to vdd, was
* simulated in a copy (Design failures, sections 5.5 and 5.6).
XG10 vin b10 boot cap_bot smp_b vdd sampler_tg wid=9.6u  fingers=4
XG9  vin b9  boot cap_bot smp_b vdd sampler_tg wid=4.8u  fingers=2
XG8  vin b8  boot cap_bot smp_b vdd sampler_tg wid=2.4u
XG7  vin b7  boot cap_bot smp_b vdd sampler_tg wid=1.2u
XG6  vin b6  boot cap_bot smp_b vdd sampler_tg wid=0.6u
XG5  vin b5  boot cap_bot smp_b vdd sampler_tg wid=0.3u
XG4  vin b4  boot cap_bot smp_b vdd sampler_tg wid=0.15u
XG3  vin b3  boot cap_bot smp_b vdd sampler_tg
XG2  vin b2  boot cap_bot smp_b vdd sampler_tg
XG1  vin b1  boot cap_bot smp_b vdd sampler_tg
XG0  vin b0  boot cap_bot smp_b vdd sampler_tg

* ----------------------------------------------------------------------------
* Bootstrap capacitor
* ----------------------------------------------------------------------------
* cap_top is charged to vdd while the gates are open and is stacked on vin
* while they sample. About 390 fF, ten times the boot net, for a gate drive
* near 0.9 vdd. PLUS faces cap_top because it has the smaller parasitic.
XCB cap_top cap_bot cap_cmim w=16u l=16u

* ----------------------------------------------------------------------------
* Phase order
* ----------------------------------------------------------------------------
* When sampling starts, cap_bot is held at vss until boot is up, because a
* floating cap_bot is dragged below vss by the charge moved to boot. When it
* ends, cap_bot is pulled down first with the transfer switch still on, so
* boot falls with cap_top to near the capacitor voltage, and only then are
* cas and pass_gate released. smp_late sets both delays, about 0.4 ns at
* slow_cold.
XDL1  smp      late_n1  vdd vss sampler_inv wn=0.15u
XDL2  late_n1  smp_late vdd vss sampler_inv wn=0.15u
* A MIM load sets the delay, because a long-channel inverter kicked
* smp_late 0.2 V past the rails through its gate charge.
XCDL  smp_late vss cap_cmim w=4u l=4u
* smp on the device at vss, so the stack node is never left floating on
* its fast edge. The weak pull-up slows cap_bot's fall for boot to follow.
XNCB  smp_late smp      cb_gate  ncb_mid vdd vss sampler_nand2 wn=0.15u
XNCS  smp      smp_late cas_gate ncs_mid vdd vss sampler_nor2
XIPU  cas_gate pu_gate  vdd vss sampler_inv

* ----------------------------------------------------------------------------
* Hold, capacitor charged and gates open
* ----------------------------------------------------------------------------
* wide against the stacking switch, which still conducts as it turns on
XMNCB cap_bot cb_gate vss vss sg13_lv_nmos w=4u l=0.13u ng=2
+ as=0.68p ad=0.68p ps=5.36u pd=5.36u
* Recharges cap_top from vdd. Its well is cap_top, so no junction opens
* when cap_top rises above vdd.
XMPCT cap_top boot vdd cap_top sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Pulls boot to vss through the cascode. It shares the bit gates' p-well,
* because boot stands above vdd while sampling.
XMNBC boot vdd cas cap_bot sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNBD cas cas_gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Holds cas at vdd while sampling, so the cascode sees at most vin across it
* and not vin plus its threshold.
XMPCS cas cas_gate vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Lifts pass_gate with cas. Without it pass_gate follows cap_bot below vss,
* the transfer switch stays on, and vdd feeds the boot pull-down through
* the capacitor for as long as the gates are open.
XMPPU pass_gate pu_gate vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Ties pass_gate to cap_top, which is above vdd early in the hold. Kept weak
* because it fights the start-up pull-down when smp rises.
XMPPG pass_gate boot cap_top cap_top sg13_lv_pmos w=0.15u l=0.13u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ----------------------------------------------------------------------------
* Sampling, capacitor across the gates
* ----------------------------------------------------------------------------
* transfers cap_top to boot, sized for a 0.2 ns boot edge
XMPTR boot pass_gate cap_top cap_top sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Stacks the capacitor on vin. Its gate is boot, so it passes the whole
* range. Narrow, because it overlaps the cap_bot pull-down at both edges.
XMNIN cap_bot boot vin cap_bot sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* starts the transfer switch from cap_bot, which is at vss when smp rises
XMNST pass_gate smp cap_bot vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Keeps pass_gate at vin above vdd minus a threshold, where the start
* device stops conducting, so the transfer switch never sees more than vdd.
XMNFL pass_gate boot cap_bot cap_bot sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends sampler
