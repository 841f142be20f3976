* savcyc analog core with its buffers: everything but the control logic
.subckt savcyc_core avdd avss dvdd dvss ain0 ain1 ain2 ain3 vrefp vrefn vcm clk rst_n pd rate ch1 ch0
+ code7 code6 code5 code4 code3 code2 code1 code0 valid
+ clk_i rst_i pd_i rate_i ch1_i ch0_i qah qal qbh qbl
+ l_sleep l_rate l_tap3 l_tap2 l_tap1 l_tap0 l_top l_trk l_xfer l_c4rst l_samp1
+ l_fb1 l_dacp1 l_dacm1 l_dacz1 l_ufb1 l_osh1 l_rst1 l_chg1 l_shr1 l_cmr1 l_samp2
+ l_fb2 l_dacp2 l_dacm2 l_dacz2 l_ufb2 l_osh2 l_rst2 l_chg2 l_shr2 l_cmr2 l_stra
+ l_strb l_sgn l_code7 l_code6 l_code5 l_code4 l_code3 l_code2 l_code1 l_code0 l_valid

* input buffers
Xiclk clk clk_i clk_ib dvdd dvss buffer
Xirst rst_n rst_i rst_ib dvdd dvss buffer
Xipd pd pd_i pd_ib dvdd dvss buffer
Xirate rate rate_i rate_ib dvdd dvss buffer
Xich1 ch1 ch1_i ch1_ib dvdd dvss buffer
Xich0 ch0 ch0_i ch0_ib dvdd dvss buffer

* switch drivers, which close late
Xdtap3 l_tap3 tap3 tap3_b dvdd dvss drivers
Xdtap2 l_tap2 tap2 tap2_b dvdd dvss drivers
Xdtap1 l_tap1 tap1 tap1_b dvdd dvss drivers
Xdtap0 l_tap0 tap0 tap0_b dvdd dvss drivers
Xdtop l_top top top_b dvdd dvss drivers
Xdtrk l_trk trk trk_b dvdd dvss drivers
Xdxfer l_xfer xfer xfer_b dvdd dvss drivers
Xdc4rst l_c4rst c4rst c4rst_b dvdd dvss drivers
Xdsamp1 l_samp1 samp1 samp1_b dvdd dvss drivers
Xdfb1 l_fb1 fb1 fb1_b dvdd dvss drivers
Xddacp1 l_dacp1 dacp1 dacp1_b dvdd dvss drivers
Xddacm1 l_dacm1 dacm1 dacm1_b dvdd dvss drivers
Xddacz1 l_dacz1 dacz1 dacz1_b dvdd dvss drivers
Xdufb1 l_ufb1 ufb1 ufb1_b dvdd dvss drivers
Xdosh1 l_osh1 osh1 osh1_b dvdd dvss drivers
Xdrst1 l_rst1 rst1 rst1_b dvdd dvss drivers
Xdchg1 l_chg1 chg1 chg1_b dvdd dvss drivers
Xdshr1 l_shr1 shr1 shr1_b dvdd dvss drivers
Xdcmr1 l_cmr1 cmr1 cmr1_b dvdd dvss drivers
Xdsamp2 l_samp2 samp2 samp2_b dvdd dvss drivers
Xdfb2 l_fb2 fb2 fb2_b dvdd dvss drivers
Xddacp2 l_dacp2 dacp2 dacp2_b dvdd dvss drivers
Xddacm2 l_dacm2 dacm2 dacm2_b dvdd dvss drivers
Xddacz2 l_dacz2 dacz2 dacz2_b dvdd dvss drivers
Xdufb2 l_ufb2 ufb2 ufb2_b dvdd dvss drivers
Xdosh2 l_osh2 osh2 osh2_b dvdd dvss drivers
Xdrst2 l_rst2 rst2 rst2_b dvdd dvss drivers
Xdchg2 l_chg2 chg2 chg2_b dvdd dvss drivers
Xdshr2 l_shr2 shr2 shr2_b dvdd dvss drivers
Xdcmr2 l_cmr2 cmr2 cmr2_b dvdd dvss drivers
Xdsgn l_sgn sgn sgn_b dvdd dvss drivers

* buffers into the level shifters, with fast edges on both outputs
Xdsleep l_sleep sleep sleep_b dvdd dvss buffer
Xdrate l_rate rate_a rate_ab dvdd dvss buffer
Xdstra l_stra stra stra_b dvdd dvss buffer
Xdstrb l_strb strb strb_b dvdd dvss buffer

* level shifters to avdd
* Every gate on the analog side that these nets reach, PMOS or not, takes the shifted copy. A PMOS
* with its source on avdd and its gate at dvdd would conduct whenever AVDD is the higher supply.
Xlsleep sleep sleep_b sleep_av sleep_av_b avdd avss level_shift
Xlrate rate_a rate_ab rate_av rate_av_b avdd avss level_shift
Xlstra stra stra_b stra_av stra_av_b avdd avss level_shift
Xlstrb strb strb_b strb_av strb_av_b avdd avss level_shift

* output buffers
Xocode7 l_code7 code7 code7_b dvdd dvss buffer
Xocode6 l_code6 code6 code6_b dvdd dvss buffer
Xocode5 l_code5 code5 code5_b dvdd dvss buffer
Xocode4 l_code4 code4 code4_b dvdd dvss buffer
Xocode3 l_code3 code3 code3_b dvdd dvss buffer
Xocode2 l_code2 code2 code2_b dvdd dvss buffer
Xocode1 l_code1 code1 code1_b dvdd dvss buffer
Xocode0 l_code0 code0 code0_b dvdd dvss buffer
Xovalid l_valid valid valid_b dvdd dvss buffer

* bias and thresholds
Xbias vbn vbncas vbp vbpcas rate_av sleep_av sleep_av_b avdd avss bias_gen
Xladder vrefp vrefn thh thl sleep_av sleep_av_b avdd avss ladder

* S2D on OTA1
Xs2d ain0 ain1 ain2 ain3 vcm sum1p sum1n out1p out1n tap0 tap0_b tap1 tap1_b tap2 tap2_b tap3 tap3_b
+ top top_b trk trk_b xfer xfer_b c4rst c4rst_b avdd avss s2d

* MDAC1 samples OTA2's output
Xcore1 sum1p sum1n out1p out1n out1p out1n b11p b11n b12p b12n vcm vbn vbncas vbp vbpcas
+ chg1 chg1_b shr1 shr1_b cmr1 cmr1_b ufb1 ufb1_b sleep_av avdd avss mdac_core
Xsw1 sum1p sum1n out1p out1n b11p b11n b12p b12n out2p out2n vrefp vrefn vcm
+ samp1 samp1_b fb1 fb1_b dacp1 dacp1_b dacm1 dacm1_b dacz1 dacz1_b osh1 osh1_b rst1 rst1_b
+ avdd avss mdac_switches

* MDAC2 samples OTA1's output
Xcore2 sum2p sum2n out2p out2n out2p out2n b21p b21n b22p b22n vcm vbn vbncas vbp vbpcas
+ chg2 chg2_b shr2 shr2_b cmr2 cmr2_b ufb2 ufb2_b sleep_av avdd avss mdac_core
Xsw2 sum2p sum2n out2p out2n b21p b21n b22p b22n out1p out1n vrefp vrefn vcm
+ samp2 samp2_b fb2 fb2_b dacp2 dacp2_b dacm2 dacm2_b dacz2 dacz2_b osh2 osh2_b rst2 rst2_b
+ avdd avss mdac_switches

* Comparator pairs: hi trips at +Vref/4 and lo at -Vref/4. Pair B's lo comparator takes the sign decision.
Xcah out1p out1n thh thl vcm avss avdd stra_av sleep_av qah avdd avss comparator_sa
Xcal out1p out1n thl thh vcm avss avdd stra_av sleep_av qal avdd avss comparator_sa
Xcbh out2p out2n thh thl vcm avss avdd strb_av sleep_av qbh avdd avss comparator_sa
Xcbl out2p out2n thl thh vcm sgn sgn_b strb_av sleep_av qbl avdd avss comparator_sa

* wire loads of the long runs
XCwo1p out1p avss cparasitic c=10f
XCwo1n out1n avss cparasitic c=10f
XCwo2p out2p avss cparasitic c=10f
XCwo2n out2n avss cparasitic c=10f
XCwvcm vcm avss cparasitic c=20f
XCwrp vrefp avss cparasitic c=20f
XCwrn vrefn avss cparasitic c=20f
.ends savcyc_core
