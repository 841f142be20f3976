* savcyc macro: the analog core and the control logic
.subckt savcyc avdd avss dvdd dvss ain0 ain1 ain2 ain3 vrefp vrefn vcm clk rst_n pd rate ch1 ch0
+ code7 code6 code5 code4 code3 code2 code1 code0 valid

Xcore avdd avss dvdd dvss ain0 ain1 ain2 ain3 vrefp vrefn vcm clk rst_n pd rate ch1 ch0
+ code7 code6 code5 code4 code3 code2 code1 code0 valid
+ clk_i rst_i pd_i rate_i ch1_i ch0_i qah qal qbh qbl
+ l_sleep l_rate l_tap3 l_tap2 l_tap1 l_tap0 l_top l_trk l_xfer l_c4rst l_samp1
+ l_fb1 l_dacp1 l_dacm1 l_dacz1 l_ufb1 l_osh1 l_rst1 l_chg1 l_shr1 l_cmr1 l_samp2
+ l_fb2 l_dacp2 l_dacm2 l_dacz2 l_ufb2 l_osh2 l_rst2 l_chg2 l_shr2 l_cmr2 l_stra
+ l_strb l_sgn l_code7 l_code6 l_code5 l_code4 l_code3 l_code2 l_code1 l_code0 l_valid
+ savcyc_core

* Control logic in Icarus through d_cosim. Its bridges are the only ideal parts, and each sits between the
* logic and a transistor buffer. d_awake is the logic's sleep output inverted in the d_cosim shell, and
* its bridge swaps the levels back. ngspice holds every d_cosim output at 0 until the logic first runs,
* so the operating point and the first clocks start from the parked state, as the silicon does.
Ain [clk_i rst_i pd_i rate_i ch1_i ch0_i qah qal qbh qbl]
+ [d_clk d_rst d_pd d_rate d_ch1 d_ch0 d_qah d_qal d_qbh d_qbl] to_logic
.model to_logic adc_bridge in_low=0.6 in_high=0.6
Alogic [d_clk d_rst d_pd d_rate d_ch1 d_ch0 d_qah d_qal d_qbh d_qbl]
+ [d_awake d_rate_q d_tap3 d_tap2 d_tap1 d_tap0 d_top d_trk d_xfer d_c4rst
+ d_samp1 d_fb1 d_dacp1 d_dacm1 d_dacz1 d_ufb1 d_osh1 d_rst1 d_chg1 d_shr1 d_cmr1
+ d_samp2 d_fb2 d_dacp2 d_dacm2 d_dacz2 d_ufb2 d_osh2 d_rst2 d_chg2 d_shr2 d_cmr2
+ d_stra d_strb d_sgn d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid] adc_control
.model adc_control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_control.vvp"]
Asleep [d_awake] [l_sleep] from_logic_sleep
.model from_logic_sleep dac_bridge out_low={dvdd} out_high=0 out_undef={dvdd} t_rise=1n t_fall=1n
Aout [d_rate_q d_tap3 d_tap2 d_tap1 d_tap0 d_top d_trk d_xfer d_c4rst
+ d_samp1 d_fb1 d_dacp1 d_dacm1 d_dacz1 d_ufb1 d_osh1 d_rst1 d_chg1 d_shr1 d_cmr1
+ d_samp2 d_fb2 d_dacp2 d_dacm2 d_dacz2 d_ufb2 d_osh2 d_rst2 d_chg2 d_shr2 d_cmr2
+ d_stra d_strb d_sgn d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid]
+ [l_rate l_tap3 l_tap2 l_tap1 l_tap0 l_top l_trk l_xfer l_c4rst
+ l_samp1 l_fb1 l_dacp1 l_dacm1 l_dacz1 l_ufb1 l_osh1 l_rst1 l_chg1 l_shr1 l_cmr1
+ l_samp2 l_fb2 l_dacp2 l_dacm2 l_dacz2 l_ufb2 l_osh2 l_rst2 l_chg2 l_shr2 l_cmr2
+ l_stra l_strb l_sgn l_code7 l_code6 l_code5 l_code4 l_code3 l_code2 l_code1 l_code0 l_valid] from_logic
.model from_logic dac_bridge out_low=0 out_high={dvdd} out_undef=0 t_rise=1n t_fall=1n

.ends savcyc
