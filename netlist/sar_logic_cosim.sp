* ============================================================================
* sar_logic_cosim.sp   sar_logic as Icarus behind d_cosim, with kit buffers
* ============================================================================
* The Icarus shim holds at most 32 bits a port, so cmp_en, the complement
* of sample, is formed here by a kit inverter. The buffers sit on vdd_logic,
* so the clamped rail reads as a clear to Icarus and drives every output low.

.subckt sar_logic_io clk_run rst_n en_logic cmp sample cmp_en
+ dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdd_logic vss

* ----------------------------------------------------------------------------
* Input buffers and bridges
* ----------------------------------------------------------------------------
XBICLK b_clk_run  clk_run  vdd_logic vss sg13g2_buf_1
XBIRST b_rst_n    rst_n    vdd_logic vss sg13g2_buf_1
XBIEN  b_en_logic en_logic vdd_logic vss sg13g2_buf_1
XBICMP b_cmp      cmp      vdd_logic vss sg13g2_buf_1
AIN [b_clk_run b_rst_n b_en_logic b_cmp] [d_clk_run d_rst_n d_en_logic d_cmp] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* ----------------------------------------------------------------------------
* Logic in Icarus
* ----------------------------------------------------------------------------
ALOGIC [d_clk_run d_rst_n d_en_logic d_cmp]
+ [d_sample d_dac_p9 d_dac_p8 d_dac_p7 d_dac_p6 d_dac_p5 d_dac_p4 d_dac_p3 d_dac_p2 d_dac_p1 d_dac_p0
+ d_dac_n9 d_dac_n8 d_dac_n7 d_dac_n6 d_dac_n5 d_dac_n4 d_dac_n3 d_dac_n2 d_dac_n1 d_dac_n0
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid] logic_core
.model logic_core d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/sar_logic_cosim.vvp"] delay=10p

* ----------------------------------------------------------------------------
* Output bridges and buffers
* ----------------------------------------------------------------------------
AOUT [d_sample d_dac_p9 d_dac_p8 d_dac_p7 d_dac_p6 d_dac_p5 d_dac_p4 d_dac_p3 d_dac_p2 d_dac_p1 d_dac_p0
+ d_dac_n9 d_dac_n8 d_dac_n7 d_dac_n6 d_dac_n5 d_dac_n4 d_dac_n3 d_dac_n2 d_dac_n1 d_dac_n0
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid]
+ [a_sample a_dac_p9 a_dac_p8 a_dac_p7 a_dac_p6 a_dac_p5 a_dac_p4 a_dac_p3 a_dac_p2 a_dac_p1 a_dac_p0
+ a_dac_n9 a_dac_n8 a_dac_n7 a_dac_n6 a_dac_n5 a_dac_n4 a_dac_n3 a_dac_n2 a_dac_n1 a_dac_n0
+ a_code9 a_code8 a_code7 a_code6 a_code5 a_code4 a_code3 a_code2 a_code1 a_code0 a_valid] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=10p t_fall=10p

* sample drives phase_gen and the local inverter
XBOSMP sample a_sample vdd_logic vss sg13g2_buf_2
XICEN  cmp_en sample vdd_logic vss sg13g2_inv_1
* dac_p and dac_n drive the first inverters of the DAC drivers
XBOP9 dac_p9 a_dac_p9 vdd_logic vss sg13g2_buf_2
XBOP8 dac_p8 a_dac_p8 vdd_logic vss sg13g2_buf_2
XBOP7 dac_p7 a_dac_p7 vdd_logic vss sg13g2_buf_2
XBOP6 dac_p6 a_dac_p6 vdd_logic vss sg13g2_buf_2
XBOP5 dac_p5 a_dac_p5 vdd_logic vss sg13g2_buf_2
XBOP4 dac_p4 a_dac_p4 vdd_logic vss sg13g2_buf_2
XBOP3 dac_p3 a_dac_p3 vdd_logic vss sg13g2_buf_2
XBOP2 dac_p2 a_dac_p2 vdd_logic vss sg13g2_buf_2
XBOP1 dac_p1 a_dac_p1 vdd_logic vss sg13g2_buf_2
XBOP0 dac_p0 a_dac_p0 vdd_logic vss sg13g2_buf_2
XBON9 dac_n9 a_dac_n9 vdd_logic vss sg13g2_buf_2
XBON8 dac_n8 a_dac_n8 vdd_logic vss sg13g2_buf_2
XBON7 dac_n7 a_dac_n7 vdd_logic vss sg13g2_buf_2
XBON6 dac_n6 a_dac_n6 vdd_logic vss sg13g2_buf_2
XBON5 dac_n5 a_dac_n5 vdd_logic vss sg13g2_buf_2
XBON4 dac_n4 a_dac_n4 vdd_logic vss sg13g2_buf_2
XBON3 dac_n3 a_dac_n3 vdd_logic vss sg13g2_buf_2
XBON2 dac_n2 a_dac_n2 vdd_logic vss sg13g2_buf_2
XBON1 dac_n1 a_dac_n1 vdd_logic vss sg13g2_buf_2
XBON0 dac_n0 a_dac_n0 vdd_logic vss sg13g2_buf_2
* code and valid leave the IP
XBOC9 code9 a_code9 vdd_logic vss sg13g2_buf_1
XBOC8 code8 a_code8 vdd_logic vss sg13g2_buf_1
XBOC7 code7 a_code7 vdd_logic vss sg13g2_buf_1
XBOC6 code6 a_code6 vdd_logic vss sg13g2_buf_1
XBOC5 code5 a_code5 vdd_logic vss sg13g2_buf_1
XBOC4 code4 a_code4 vdd_logic vss sg13g2_buf_1
XBOC3 code3 a_code3 vdd_logic vss sg13g2_buf_1
XBOC2 code2 a_code2 vdd_logic vss sg13g2_buf_1
XBOC1 code1 a_code1 vdd_logic vss sg13g2_buf_1
XBOC0 code0 a_code0 vdd_logic vss sg13g2_buf_1
XBOVLD valid a_valid vdd_logic vss sg13g2_buf_1
.ends sar_logic_io
