* Local loop bench around both OTAs, included by measure/local_loops.py with the loop breaks

.param ldc=1e12
.options sparse

* supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* taps at mid-scale through 100k
VAIN ain_pin 0 0.6
RAIN ain_pin ain 100k

* references at the pins
VREFP vrefp_pin 0 0.75
VREFN vrefn_pin 0 0.45
VVCM vcm_pin 0 0.6
RREFP vrefp_pin vrefp 500
RREFN vrefn_pin vrefn 500
RVCM vcm_pin vcm 500
CREFP vrefp 0 20p
CREFN vrefn 0 20p
CVCM vcm 0 20p
XWVCM vcm 0 cparasitic c=20f
XWREFP vrefp 0 cparasitic c=20f
XWREFN vrefn 0 cparasitic c=20f

* bias and thresholds, awake
* The rate pin starts high (4 kS/s) and the control section pulls it low for the 400 S/s pass.
VRATE rate 0 {dvdd}
XBIAS vbn vbncas vbp vbpcas rate 0 dvdd avdd 0 bias_gen
XLADDER vrefp vrefn thh thl 0 dvdd avdd 0 ladder

* The macro in phase 3, as in ota_loop, so bias_gen carries exactly its two OTAs and their CMFB.

* MDAC1 amplifies with d = +1, CMFB holding
XAMP amp_sump amp_sumn amp_outp amp_outn amp_outp amp_outn amp_b1p amp_b1n amp_b2p amp_b2n
+ vcm vbn vbncas vbp vbpcas dvdd 0 0 dvdd 0 dvdd 0 dvdd 0 avdd 0 mdac_core
XAMP_SW amp_sump amp_sumn amp_outp amp_outn amp_b1p amp_b1n amp_b2p amp_b2n ufb_outp ufb_outn vrefp vrefn vcm
+ 0 dvdd dvdd 0 dvdd 0 0 dvdd 0 dvdd 0 dvdd 0 dvdd avdd 0 mdac_switches
LAMP_P amp_outp amp_cm {ldc}
LAMP_N amp_outn amp_cm {ldc}
EAMP_CM amp_cm amp_shift vcm vbn 1
LAMP_CF amp_shift xamp.vcmfb {ldc}
LAMP_S1 amp_sump amp_outn {ldc}
LAMP_S2 amp_sumn amp_outp {ldc}
XTRACK ain ain ain ain vcm amp_sump amp_sumn amp_outp amp_outn dvdd 0 0 dvdd 0 dvdd 0 dvdd
+ 0 dvdd dvdd 0 0 dvdd 0 dvdd avdd 0 s2d
XAMP_CH amp_outp amp_outn thh thl vcm 0 avdd 0 0 amp_qh avdd 0 comparator_sa
XAMP_CL amp_outp amp_outn thl thh vcm 0 avdd 0 0 amp_ql avdd 0 comparator_sa
XAMP_WP amp_outp 0 cparasitic c=10f
XAMP_WN amp_outn 0 cparasitic c=10f

* MDAC2 samples the MDAC1 outputs in unity feedback, CMFB sharing
XUFB ufb_sump ufb_sumn ufb_outp ufb_outn ufb_outp ufb_outn ufb_b1p ufb_b1n ufb_b2p ufb_b2n
+ vcm vbn vbncas vbp vbpcas 0 dvdd dvdd 0 0 dvdd dvdd 0 0 avdd 0 mdac_core
XUFB_SW ufb_sump ufb_sumn ufb_outp ufb_outn ufb_b1p ufb_b1n ufb_b2p ufb_b2n amp_outp amp_outn vrefp vrefn vcm
+ dvdd 0 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd avdd 0 mdac_switches
LUFB_P ufb_outp ufb_cm {ldc}
LUFB_N ufb_outn ufb_cm {ldc}
EUFB_CM ufb_cm ufb_shift vcm vbn 1
LUFB_CF ufb_shift xufb.vcmfb {ldc}
XUFB_CH ufb_outp ufb_outn thh thl vcm 0 avdd 0 0 ufb_qh avdd 0 comparator_sa
XUFB_CL ufb_outp ufb_outn thl thh vcm 0 avdd 0 0 ufb_ql avdd 0 comparator_sa
XUFB_WP ufb_outp 0 cparasitic c=10f
XUFB_WN ufb_outn 0 cparasitic c=10f
