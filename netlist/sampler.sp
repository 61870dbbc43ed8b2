* ============================================================================
* sampler.sp   bootstrapped bottom-plate gates of one side
* ============================================================================

* ----------------------------------------------------------------------------
* Gate cells
* ----------------------------------------------------------------------------
* The width is 18.75 nm for each capacitor unit, so every bit has the same
* time constant. Bits under 8 units go below the minimum width, so they are
* built as series chains of minimum gates, which keeps the short-channel
* threshold of the wide gates (a longer channel has a lower threshold here).
.subckt sampler_tg a b boot smp_b vdd vss wid=0.15u fingers=1
* bootstrapped, carries the lower half of the range
XMN a boot  b vss sg13_lv_nmos w={wid} l=0.13u ng={fingers}
+ as={wid*0.34u} ad={wid*0.34u} ps={2*(wid+0.34u)} pd={2*(wid+0.34u)}
* equal width, lowers the resistance above mid-scale
XMP a smp_b b vdd sg13_lv_pmos w={wid} l=0.13u ng={fingers}
+ as={wid*0.34u} ad={wid*0.34u} ps={2*(wid+0.34u)} pd={2*(wid+0.34u)}
.ends sampler_tg

.subckt sampler_tg2 a b boot smp_b vdd vss
XG1 a   mid boot smp_b vdd vss sampler_tg
XG2 mid b   boot smp_b vdd vss sampler_tg
.ends sampler_tg2

.subckt sampler_tg4 a b boot smp_b vdd vss
XG1 a   mid boot smp_b vdd vss sampler_tg2
XG2 mid b   boot smp_b vdd vss sampler_tg2
.ends sampler_tg4

.subckt sampler_tg8 a b boot smp_b vdd vss
XG1 a   mid boot smp_b vdd vss sampler_tg4
XG2 mid b   boot smp_b vdd vss sampler_tg4
.ends sampler_tg8

.subckt sampler vin b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 smp smp_b vdd vss

* ----------------------------------------------------------------------------
* Bit gates
* ----------------------------------------------------------------------------
XG10 vin b10 boot smp_b vdd vss sampler_tg wid=9.6u  fingers=4
XG9  vin b9  boot smp_b vdd vss sampler_tg wid=4.8u  fingers=2
XG8  vin b8  boot smp_b vdd vss sampler_tg wid=2.4u
XG7  vin b7  boot smp_b vdd vss sampler_tg wid=1.2u
XG6  vin b6  boot smp_b vdd vss sampler_tg wid=0.6u
XG5  vin b5  boot smp_b vdd vss sampler_tg wid=0.3u
XG4  vin b4  boot smp_b vdd vss sampler_tg wid=0.15u
XG3  vin b3  boot smp_b vdd vss sampler_tg2
XG2  vin b2  boot smp_b vdd vss sampler_tg4
XG1  vin b1  boot smp_b vdd vss sampler_tg8
XG0  vin b0  boot smp_b vdd vss sampler_tg8

* ----------------------------------------------------------------------------
* Bootstrap capacitor
* ----------------------------------------------------------------------------
* cap_top is charged to vdd while the gates are open and is stacked on vin
* while they sample. About 390 fF, ten times the boot net, for a gate drive
* near 0.9 vdd. PLUS faces cap_top because it has the smaller parasitic.
XCB cap_top cap_bot cap_cmim w=16u l=16u

* ----------------------------------------------------------------------------
* Hold, capacitor charged and gates open
* ----------------------------------------------------------------------------
* clears cap_bot within a clock period
XMNCB cap_bot smp_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Recharges cap_top from vdd. Its well is cap_top, so no junction opens
* when cap_top rises above vdd.
XMPCT cap_top boot vdd cap_top sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pulls boot to vss through the cascode
XMNBC boot vdd cas vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNBD cas smp_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Holds cas at vdd while sampling, so the cascode sees at most vin across it
* and not vin plus its threshold.
XMPCS cas smp_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Lifts pass_gate as soon as smp falls. Without it pass_gate follows
* cap_bot below vss, the transfer switch stays on, and vdd feeds the boot
* pull-down through the capacitor for as long as the gates are open.
XMPPU pass_gate smp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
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
* range and cap_bot follows vin within about 0.5 ns.
XMNIN cap_bot boot vin vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
* starts the transfer switch from cap_bot, which is at vss when smp rises
XMNST pass_gate smp cap_bot vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Keeps pass_gate at vin above vdd minus a threshold, where the start
* device stops conducting, so the transfer switch never sees more than vdd.
XMNFL pass_gate boot cap_bot vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ----------------------------------------------------------------------------
* Wiring estimates
* ----------------------------------------------------------------------------
CWBOOT boot      vss 10f
CWIN   vin       vss 8f
CWTOP  cap_top   vss 2f
CWPASS pass_gate vss 1f
.ends sampler
