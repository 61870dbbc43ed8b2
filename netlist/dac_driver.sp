* ============================================================================
* dac_driver.sp   vref-supplied driver of one DAC bottom plate
* ============================================================================
* scale sets the last stage for the bit's capacitor: 16 for 512 units, 8 for
* 256, 4 for 128, 2 for 64 and 1 below.

.subckt dac_driver in en en_b out vref vss scale=1

* ----------------------------------------------------------------------------
* First stage, from vref
* ----------------------------------------------------------------------------
* Input swings to vdd, above vref, so its PMOS is fully off when in is high.
XMP1 mid  in   vref vref sg13_lv_pmos w={0.5u*max(1,scale/4)} l=0.13u ng=1
+ as={0.5u*max(1,scale/4)*0.34u} ad={0.5u*max(1,scale/4)*0.34u}
+ ps={2*(0.5u*max(1,scale/4)+0.34u)} pd={2*(0.5u*max(1,scale/4)+0.34u)}
* sized to drive the last stage in about 100 ps
XMN1 mid  in   vss  vss  sg13_lv_nmos w={0.3u*max(1,scale/4)} l=0.13u ng=1
+ as={0.3u*max(1,scale/4)*0.34u} ad={0.3u*max(1,scale/4)*0.34u}
+ ps={2*(0.3u*max(1,scale/4)+0.34u)} pd={2*(0.3u*max(1,scale/4)+0.34u)}

* ----------------------------------------------------------------------------
* Tri-state last stage
* ----------------------------------------------------------------------------
* Stacked PMOS at 0.5 um a unit give about 1 kohm at scale 16, so the MSB
* settles to 0.25 LSB in 15 ns with margin at slow_cold.
XMP2 pen  en_b vref vref sg13_lv_pmos w={0.5u*scale} l=0.13u ng=1
+ as={0.5u*scale*0.34u} ad={0.5u*scale*0.34u} ps={2*(0.5u*scale+0.34u)} pd={2*(0.5u*scale+0.34u)}
XMP3 out  mid  pen  vref sg13_lv_pmos w={0.5u*scale} l=0.13u ng=1
+ as={0.5u*scale*0.34u} ad={0.5u*scale*0.34u} ps={2*(0.5u*scale+0.34u)} pd={2*(0.5u*scale+0.34u)}
* NMOS at 0.3 um a unit match the PMOS pull-up in strength
XMN3 out  mid  nen  vss  sg13_lv_nmos w={0.3u*scale} l=0.13u ng=1
+ as={0.3u*scale*0.34u} ad={0.3u*scale*0.34u} ps={2*(0.3u*scale+0.34u)} pd={2*(0.3u*scale+0.34u)}
XMN2 nen  en   vss  vss  sg13_lv_nmos w={0.3u*scale} l=0.13u ng=1
+ as={0.3u*scale*0.34u} ad={0.3u*scale*0.34u} ps={2*(0.3u*scale+0.34u)} pd={2*(0.3u*scale+0.34u)}

* wiring estimate
CWMID mid vss 0.5f
.ends dac_driver
