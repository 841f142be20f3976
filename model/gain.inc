* OTA gain and output current of the model's characterisation, after bench.inc

* Switch controls sit at the rails: "dvdd 0" closes a switch, "0 dvdd" opens it. The CMFB capacitors
* charge, because with every CMFB switch open their plates have no DC path and no operating point is found.
* The settled CMFB charge is stood in for by out_cm - vcmfb = vcm - vbn, as in the loop benches.

* Gain: OTA of a core whose summing nodes meet its outputs through a target, so vid = g_target - vod
VTARGET g_target 0 dc 0
XG g_sump g_sumn g_out_p g_out_n g_out_p g_out_n g_b1p g_b1n g_b2p g_b2n vcm vbn vbncas vbp vbpcas
+ dvdd 0 0 dvdd 0 dvdd 0 dvdd 0 avdd 0 mdac_core
EG_P g_sump g_out_n g_target 0 0.5
EG_N g_sumn g_out_p g_target 0 -0.5
EG_CM1 g_cm1 0 g_out_p 0 0.5
EG_CM2 g_cm2 g_cm1 g_out_n 0 0.5
EG_CM3 xg.vcmfb g_cm2 vbn vcm 1
LG_B1P g_b1p vcm {ldc}
LG_B1N g_b1n vcm {ldc}
LG_B2P g_b2p vcm {ldc}
LG_B2N g_b2n vcm {ldc}

* Output current: summing nodes driven by i_input about VCM, outputs shorted through vi_d
VINPUT i_input 0 dc 0
XI i_sump i_sumn i_out_p i_out_n i_out_p i_out_n i_b1p i_b1n i_b2p i_b2n vcm vbn vbncas vbp vbpcas
+ dvdd 0 0 dvdd 0 dvdd 0 dvdd 0 avdd 0 mdac_core
EI_P i_sump vcm i_input 0 0.5
EI_N i_sumn vcm i_input 0 -0.5
VI_D i_out_p i_out_n dc 0
EI_CM1 i_cm1 0 i_out_p 0 0.5
EI_CM2 i_cm2 i_cm1 i_out_n 0 0.5
EI_CM3 xi.vcmfb i_cm2 vbn vcm 1
LI_B1P i_b1p vcm {ldc}
LI_B1N i_b1n vcm {ldc}
LI_B2P i_b2p vcm {ldc}
LI_B2N i_b2n vcm {ldc}
