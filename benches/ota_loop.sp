OTA loop phase margins with the stage loads

* rate = 1 gives the 100 nA unit of 4 kS/s, 0.1 the unit of 400 S/s
.param rate=1 iu={100n*rate}
* comparator input, DC-only paths
.param ccmp=20f ldc=1e12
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

* bias fixture
* The cascode gates come from a unit device whose source sits 175 mV off its rail, where the contract
* puts the drains of the unit sink and source. The unit sink that sets vbn is cascoded to that level and
* read through a follower, as bias_gen does: a diode sits at Vds = vbn, about 45 mV with the 10 nA unit
* at 85 C, where it carries a third less than at 175 mV.
IBN 0 bn_drain {iu}
XBNR bn_drain vbncas bn_sink 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBN bn_sink vbn 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBNF avdd bn_drain vbn 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
IBNF vbn 0 {iu}
IBP vbp 0 {iu}
XBP vbp vbp avdd avdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
IBNC 0 vbncas {iu}
XBNC vbncas vbncas bncas_source 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
RBNC bncas_source 0 {0.175/iu}
IBPC vbpcas 0 {iu}
XBPC vbpcas vbpcas bpcas_source avdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
RBPC avdd bpcas_source {0.175/iu}

* Each MDAC below is mdac_core with its OTA outputs brought out for the loop probes, so that one
* single-ended injection gives both the differential and the common-mode return ratio (Middlebrook's
* double injection). The charge that the switched CMFB settles to is stood in for by a DC-only path
* that holds out_cm - vcmfb = vcm - vbn, because SPICE finds no operating point on a node held only by
* capacitors. The same holds for summing nodes and bottom plates that only open switches reach.
* Switch controls sit at the rails for the state of each run: "dvdd 0" closes a switch, "0 dvdd" opens it.

* MDAC1 amplifies with d = +1, CMFB holding
XAMP_OTA amp_sump amp_sumn amp_otap amp_otan amp_vcmfb vbn vbncas vbp vbpcas 0 avdd 0 ota_fc
XAMP_CMFB amp_outp amp_outn amp_vcmfb vcm vbn dvdd 0 0 dvdd 0 dvdd avdd 0 cmfb_sc
XAMP_C1 amp_sump amp_b1p cap_cmim w=12.86u l=12.86u
XAMP_C2 amp_sump amp_b2p cap_cmim w=12.86u l=12.86u
XAMP_C3 amp_sumn amp_b1n cap_cmim w=12.86u l=12.86u
XAMP_C4 amp_sumn amp_b2n cap_cmim w=12.86u l=12.86u
XAMP_W1 amp_sump 0 cparasitic c=1f
XAMP_W2 amp_sumn 0 cparasitic c=1f
XAMP_W3 amp_outp 0 cparasitic c=5f
XAMP_W4 amp_outn 0 cparasitic c=5f
* probes
VAMP_P amp_outp amp_otap dc 0 ac 0
VAMP_N amp_outn amp_otan dc 0 ac 0
IAMP_P 0 amp_outp dc 0 ac 0
IAMP_N 0 amp_outn dc 0 ac 0
* settled CMFB charge
LAMP_P amp_outp amp_cm {ldc}
LAMP_N amp_outn amp_cm {ldc}
EAMP_CM amp_cm amp_shift vcm vbn 1
LAMP_CF amp_shift amp_vcmfb {ldc}
* switches: C2 in feedback, DAC at d = +1
XAMP_SW amp_sump amp_sumn amp_outp amp_outn amp_b1p amp_b1n amp_b2p amp_b2n ufb_outp ufb_outn vrefp vrefn vcm
+ 0 dvdd dvdd 0 dvdd 0 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd avdd 0 mdac_switches
LAMP_S1 amp_sump amp_outn {ldc}
LAMP_S2 amp_sumn amp_outp {ldc}
* comparator inputs and wire
XAMP_K1 amp_outp 0 cparasitic c={ccmp}
XAMP_K2 amp_outp 0 cparasitic c={ccmp}
XAMP_K3 amp_outn 0 cparasitic c={ccmp}
XAMP_K4 amp_outn 0 cparasitic c={ccmp}
XAMP_W5 amp_outp 0 cparasitic c=5f
XAMP_W6 amp_outn 0 cparasitic c=5f

* MDAC2 samples the MDAC1 outputs in unity feedback, CMFB sharing
XUFB_OTA ufb_sump ufb_sumn ufb_otap ufb_otan ufb_vcmfb vbn vbncas vbp vbpcas 0 avdd 0 ota_fc
XUFB_CMFB ufb_outp ufb_outn ufb_vcmfb vcm vbn 0 dvdd dvdd 0 0 dvdd avdd 0 cmfb_sc
XUFB_C1 ufb_sump ufb_b1p cap_cmim w=12.86u l=12.86u
XUFB_C2 ufb_sump ufb_b2p cap_cmim w=12.86u l=12.86u
XUFB_C3 ufb_sumn ufb_b1n cap_cmim w=12.86u l=12.86u
XUFB_C4 ufb_sumn ufb_b2n cap_cmim w=12.86u l=12.86u
XUFB_W1 ufb_sump 0 cparasitic c=1f
XUFB_W2 ufb_sumn 0 cparasitic c=1f
XUFB_W3 ufb_outp 0 cparasitic c=5f
XUFB_W4 ufb_outn 0 cparasitic c=5f
* probes
VUFB_P ufb_outp ufb_otap dc 0 ac 0
VUFB_N ufb_outn ufb_otan dc 0 ac 0
IUFB_P 0 ufb_outp dc 0 ac 0
IUFB_N 0 ufb_outn dc 0 ac 0
* settled CMFB charge
LUFB_P ufb_outp ufb_cm {ldc}
LUFB_N ufb_outn ufb_cm {ldc}
EUFB_CM ufb_cm ufb_shift vcm vbn 1
LUFB_CF ufb_shift ufb_vcmfb {ldc}
* switches: sampling and unity feedback
XUFB_SW ufb_sump ufb_sumn ufb_outp ufb_outn ufb_b1p ufb_b1n ufb_b2p ufb_b2n amp_outp amp_outn vrefp vrefn vcm
+ dvdd 0 0 dvdd 0 dvdd 0 dvdd 0 dvdd dvdd 0 0 dvdd 0 dvdd avdd 0 mdac_switches
* comparator inputs and wire
XUFB_K1 ufb_outp 0 cparasitic c={ccmp}
XUFB_K2 ufb_outp 0 cparasitic c={ccmp}
XUFB_K3 ufb_outn 0 cparasitic c={ccmp}
XUFB_K4 ufb_outn 0 cparasitic c={ccmp}
XUFB_W5 ufb_outp 0 cparasitic c=5f
XUFB_W6 ufb_outn 0 cparasitic c=5f

* OTA1 in the S2D transfer, MDAC1 capacitors floating, CMFB holding
XS2D_OTA s2d_sump s2d_sumn s2d_otap s2d_otan s2d_vcmfb vbn vbncas vbp vbpcas 0 avdd 0 ota_fc
XS2D_CMFB s2d_outp s2d_outn s2d_vcmfb vcm vbn dvdd 0 0 dvdd 0 dvdd avdd 0 cmfb_sc
XS2D_C1 s2d_sump s2d_b1p cap_cmim w=12.86u l=12.86u
XS2D_C2 s2d_sump s2d_b2p cap_cmim w=12.86u l=12.86u
XS2D_C3 s2d_sumn s2d_b1n cap_cmim w=12.86u l=12.86u
XS2D_C4 s2d_sumn s2d_b2n cap_cmim w=12.86u l=12.86u
XS2D_W1 s2d_sump 0 cparasitic c=1f
XS2D_W2 s2d_sumn 0 cparasitic c=1f
XS2D_W3 s2d_outp 0 cparasitic c=5f
XS2D_W4 s2d_outn 0 cparasitic c=5f
* probes
VS2D_P s2d_outp s2d_otap dc 0 ac 0
VS2D_N s2d_outn s2d_otan dc 0 ac 0
IS2D_P 0 s2d_outp dc 0 ac 0
IS2D_N 0 s2d_outn dc 0 ac 0
* settled CMFB charge
LS2D_P s2d_outp s2d_cm {ldc}
LS2D_N s2d_outn s2d_cm {ldc}
ES2D_CM s2d_cm s2d_shift vcm vbn 1
LS2D_CF s2d_shift s2d_vcmfb {ldc}
LS2D_B1 s2d_b1p vcm {ldc}
LS2D_B2 s2d_b2p vcm {ldc}
LS2D_B3 s2d_b1n vcm {ldc}
LS2D_B4 s2d_b2n vcm {ldc}
LS2D_S1 s2d_sump s2d_outn {ldc}
LS2D_S2 s2d_sumn s2d_outp {ldc}
* MDAC1 switches all open
XS2D_SW s2d_sump s2d_sumn s2d_outp s2d_outn s2d_b1p s2d_b1n s2d_b2p s2d_b2n load_outp load_outn vrefp vrefn vcm
+ 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd avdd 0 mdac_switches
* S2D in transfer: top plates on OTA1, C4 across it, C3n bottom at VCM
XS2D_S2D ain ain ain ain vcm s2d_sump s2d_sumn s2d_outp s2d_outn 0 dvdd 0 dvdd 0 dvdd 0 dvdd
+ dvdd 0 0 dvdd dvdd 0 0 dvdd avdd 0 s2d
* comparator inputs and wire
XS2D_K1 s2d_outp 0 cparasitic c={ccmp}
XS2D_K2 s2d_outp 0 cparasitic c={ccmp}
XS2D_K3 s2d_outn 0 cparasitic c={ccmp}
XS2D_K4 s2d_outn 0 cparasitic c={ccmp}
XS2D_W5 s2d_outp 0 cparasitic c=5f
XS2D_W6 s2d_outn 0 cparasitic c=5f

* MDAC2 samples the OTA1 outputs, CMFB sharing
XLOAD_OTA load_sump load_sumn load_outp load_outn load_vcmfb vbn vbncas vbp vbpcas 0 avdd 0 ota_fc
XLOAD_CMFB load_outp load_outn load_vcmfb vcm vbn 0 dvdd dvdd 0 0 dvdd avdd 0 cmfb_sc
XLOAD_C1 load_sump load_b1p cap_cmim w=12.86u l=12.86u
XLOAD_C2 load_sump load_b2p cap_cmim w=12.86u l=12.86u
XLOAD_C3 load_sumn load_b1n cap_cmim w=12.86u l=12.86u
XLOAD_C4 load_sumn load_b2n cap_cmim w=12.86u l=12.86u
XLOAD_W1 load_sump 0 cparasitic c=1f
XLOAD_W2 load_sumn 0 cparasitic c=1f
XLOAD_W3 load_outp 0 cparasitic c=5f
XLOAD_W4 load_outn 0 cparasitic c=5f
* settled CMFB charge
LLOAD_P load_outp load_cm {ldc}
LLOAD_N load_outn load_cm {ldc}
ELOAD_CM load_cm load_shift vcm vbn 1
LLOAD_CF load_shift load_vcmfb {ldc}
* switches: sampling and unity feedback
XLOAD_SW load_sump load_sumn load_outp load_outn load_b1p load_b1n load_b2p load_b2n s2d_outp s2d_outn vrefp vrefn vcm
+ dvdd 0 0 dvdd 0 dvdd 0 dvdd 0 dvdd dvdd 0 0 dvdd 0 dvdd avdd 0 mdac_switches
* comparator inputs and wire
XLOAD_K1 load_outp 0 cparasitic c={ccmp}
XLOAD_K2 load_outp 0 cparasitic c={ccmp}
XLOAD_K3 load_outn 0 cparasitic c={ccmp}
XLOAD_K4 load_outn 0 cparasitic c={ccmp}
XLOAD_W5 load_outp 0 cparasitic c=5f
XLOAD_W6 load_outn 0 cparasitic c=5f

* starting point for the operating point, which the slow corner needs
.nodeset v(amp_outp)=0.6 v(amp_outn)=0.6 v(amp_sump)=0.6 v(amp_sumn)=0.6 v(ufb_outp)=0.6 v(ufb_outn)=0.6 v(ufb_sump)=0.6 v(ufb_sumn)=0.6
+ v(s2d_outp)=0.6 v(s2d_outn)=0.6 v(s2d_sump)=0.6 v(s2d_sumn)=0.6 v(load_outp)=0.6 v(load_outn)=0.6 v(load_sump)=0.6 v(load_sumn)=0.6
+ v(amp_otap)=0.6 v(amp_otan)=0.6 v(ufb_otap)=0.6 v(ufb_otan)=0.6 v(s2d_otap)=0.6 v(s2d_otan)=0.6 v(amp_vcmfb)=0.25 v(ufb_vcmfb)=0.25 v(s2d_vcmfb)=0.25 v(load_vcmfb)=0.25 v(vbn)=0.25 v(vbp)=0.7 v(vbncas)=0.5 v(vbpcas)=0.5
.control
set num_threads=1

* voltage, then current injection at OTA1 in both states
alter vamp_p acmag=1
alter vs2d_p acmag=1
ac dec 20 10 1g
alter vamp_p acmag=0
alter vs2d_p acmag=0
alter iamp_p acmag=1
alter is2d_p acmag=1
ac dec 20 10 1g

* the same at OTA2 in unity feedback
alter iamp_p acmag=0
alter is2d_p acmag=0
alter vufb_p acmag=1
ac dec 20 10 1g
alter vufb_p acmag=0
alter iufb_p acmag=1
ac dec 20 10 1g

* return ratios, t_ differential and c_ common mode
* The sum and the difference of the two sides separate the modes of a single-ended injection.
let tv = -(ac1.v(amp_otap)-ac1.v(amp_otan))/(ac1.v(amp_outp)-ac1.v(amp_outn))
let io = ac2.vamp_p#branch-ac2.vamp_n#branch
let ti = io/(1-io)
let t_amp = (tv*ti-1)/(tv+ti+2)
let tv = -(ac1.v(amp_otap)+ac1.v(amp_otan))/(ac1.v(amp_outp)+ac1.v(amp_outn))
let io = ac2.vamp_p#branch+ac2.vamp_n#branch
let ti = io/(1-io)
let c_amp = (tv*ti-1)/(tv+ti+2)
let tv = -(ac1.v(s2d_otap)-ac1.v(s2d_otan))/(ac1.v(s2d_outp)-ac1.v(s2d_outn))
let io = ac2.vs2d_p#branch-ac2.vs2d_n#branch
let ti = io/(1-io)
let t_s2d = (tv*ti-1)/(tv+ti+2)
let tv = -(ac1.v(s2d_otap)+ac1.v(s2d_otan))/(ac1.v(s2d_outp)+ac1.v(s2d_outn))
let io = ac2.vs2d_p#branch+ac2.vs2d_n#branch
let ti = io/(1-io)
let c_s2d = (tv*ti-1)/(tv+ti+2)
let tv = -(ac3.v(ufb_otap)-ac3.v(ufb_otan))/(ac3.v(ufb_outp)-ac3.v(ufb_outn))
let io = ac4.vufb_p#branch-ac4.vufb_n#branch
let ti = io/(1-io)
let t_ufb = (tv*ti-1)/(tv+ti+2)
let tv = -(ac3.v(ufb_otap)+ac3.v(ufb_otan))/(ac3.v(ufb_outp)+ac3.v(ufb_outn))
let io = ac4.vufb_p#branch+ac4.vufb_n#branch
let ti = io/(1-io)
let c_ufb = (tv*ti-1)/(tv+ti+2)

* margins at the unity crossings
foreach loop t_amp t_s2d t_ufb c_amp c_s2d c_ufb
  let gain_db = db($loop)
  let phase_deg = 180/pi*cph($loop)
  meas ac crossover_hz_$loop when gain_db=0 fall=1
  meas ac phase_deg_$loop find phase_deg when gain_db=0 fall=1
  let pm_$loop = 180+phase_deg_$loop
end

* worst of the three states
let pm = (pm_t_amp+pm_t_s2d-abs(pm_t_amp-pm_t_s2d))/2
let pm = (pm+pm_t_ufb-abs(pm-pm_t_ufb))/2
let cpm = (pm_c_amp+pm_c_s2d-abs(pm_c_amp-pm_c_s2d))/2
let cpm = (cpm+pm_c_ufb-abs(cpm-pm_c_ufb))/2
echo "phase_margin_deg = $&pm"
echo "cm_phase_margin_deg = $&cpm"
.endc
.end
