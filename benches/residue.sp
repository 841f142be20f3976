MDAC2 residue error at 4 kS/s, driven by the S2D on OTA1 and loaded by MDAC1

* timing: clock k rises at at(k)
.param tclk=3.90625u td={tclk/2} tr=1n
.func at(k) {td+k*tclk}
.param hi={dvdd} vcm_level=0.6
.func up(d) {hi*max(d,0)}
.func down(d) {hi*max(-d,0)}
.func zero(d) {hi*(1-abs(d))}

* levels: differential input vin (AIN - VCM) and forced decision d of each case
.param vin1=0 d1=1
.param vin2=0.15 d2=1
.param vin3=0.3 d3=1
.param vin4=-0.15 d4=0
.param vin5=0 d5=0
.param vin6=0.15 d6=0
.param vin7=-0.3 d7=-1
.param vin8=-0.15 d8=-1
.param vin9=0 d9=-1

* supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* The C1/C2 core below takes the place of the residue circuit only after the transient (alterparam
* and reset), so that its devices cost the transient nothing.
.param ratio_run=0
.if (ratio_run == 0)

* references through 500 ohm, 20 pF at each pin
VREFP_SRC vrefp_src 0 0.75
VREFN_SRC vrefn_src 0 0.45
VVCM_SRC vcm_src 0 {vcm_level}
RREFP vrefp_src vrefp 500
RREFN vrefn_src vrefn 500
RVCM vcm_src vcm 500
CREFP vrefp 0 20p
CREFN vrefn 0 20p
CVCM vcm 0 20p

* taps through 100k: tap 0 steps through the levels (its source is with the switch sequence), the others
* sit at mid-scale
RAIN0 ain0_src ain0 100k
VAIN_IDLE ain_idle 0 {vcm_level}
RAIN1 ain_idle ain1 100k
RAIN2 ain_idle ain2 100k
RAIN3 ain_idle ain3 100k

* The analog is asleep at the operating point, as in the whole macro, and wakes a quarter clock before
* clock 0, where the wait of the switch sequence begins.
VSLEEP sleep_av 0 pwl(0 {vdd} {at(0)-tclk/4} {vdd} {at(0)-tclk/4+tr} 0)
VSLEEPB sleep_av_b 0 pwl(0 0 {at(0)-tclk/4} 0 {at(0)-tclk/4+tr} {vdd})

* switch drivers
.include residue.inc
Xdtap0 tap0_in tap0 tap0_b dvdd 0 drivers
Xdc4rst c4rst_in c4rst c4rst_b dvdd 0 drivers
Xdtrk trk_in trk trk_b dvdd 0 drivers
Xdtop top_in top top_b dvdd 0 drivers
Xdxfer xfer_in xfer xfer_b dvdd 0 drivers
Xdrst1 rst1_in rst1 rst1_b dvdd 0 drivers
Xdufb1 ufb1_in ufb1 ufb1_b dvdd 0 drivers
Xdsamp1 samp1_in samp1 samp1_b dvdd 0 drivers
Xdosh1 osh1_in osh1 osh1_b dvdd 0 drivers
Xdchg1 chg1_in chg1 chg1_b dvdd 0 drivers
Xdshr1 shr1_in shr1 shr1_b dvdd 0 drivers
Xdcmr1 cmr1_in cmr1 cmr1_b dvdd 0 drivers
Xdrst2 rst2_in rst2 rst2_b dvdd 0 drivers
Xdufb2 ufb2_in ufb2 ufb2_b dvdd 0 drivers
Xdsamp2 samp2_in samp2 samp2_b dvdd 0 drivers
Xdfb2 fb2_in fb2 fb2_b dvdd 0 drivers
Xddacp2 dacp2_in dacp2 dacp2_b dvdd 0 drivers
Xddacm2 dacm2_in dacm2 dacm2_b dvdd 0 drivers
Xddacz2 dacz2_in dacz2 dacz2_b dvdd 0 drivers
Xdosh2 osh2_in osh2 osh2_b dvdd 0 drivers
Xdchg2 chg2_in chg2 chg2_b dvdd 0 drivers
Xdshr2 shr2_in shr2 shr2_b dvdd 0 drivers
Xdcmr2 cmr2_in cmr2 cmr2_b dvdd 0 drivers

* bias and thresholds at 4 kS/s
Xbias vbn vbncas vbp vbpcas avdd sleep_av sleep_av_b avdd 0 bias_gen
Xladder vrefp vrefn thh thl sleep_av sleep_av_b avdd 0 ladder

* S2D on OTA1, taps 1 to 3 held open
Xs2d ain0 ain1 ain2 ain3 vcm sum1p sum1n out1p out1n tap0 tap0_b 0 dvdd 0 dvdd 0 dvdd
+ top top_b trk trk_b xfer xfer_b c4rst c4rst_b avdd 0 s2d

* MDAC1, the next stage: it samples OTA2 at OTA1's inputs and never amplifies here
Xcore1 sum1p sum1n out1p out1n out1p out1n b11p b11n b12p b12n vcm vbn vbncas vbp vbpcas
+ chg1 chg1_b shr1 shr1_b cmr1 cmr1_b ufb1 ufb1_b sleep_av avdd 0 mdac_core
Xsw1 sum1p sum1n out1p out1n b11p b11n b12p b12n out2p out2n vrefp vrefn vcm
+ samp1 samp1_b 0 dvdd 0 dvdd 0 dvdd 0 dvdd osh1 osh1_b rst1 rst1_b avdd 0 mdac_switches

* MDAC2 under test
Xcore2 sum2p sum2n out2p out2n out2p out2n b21p b21n b22p b22n vcm vbn vbncas vbp vbpcas
+ chg2 chg2_b shr2 shr2_b cmr2 cmr2_b ufb2 ufb2_b sleep_av avdd 0 mdac_core
Xsw2 sum2p sum2n out2p out2n b21p b21n b22p b22n out1p out1n vrefp vrefn vcm
+ samp2 samp2_b fb2 fb2_b dacp2 dacp2_b dacm2 dacm2_b dacz2 dacz2_b osh2 osh2_b rst2 rst2_b avdd 0 mdac_switches

* comparator pairs on both outputs, never strobed
Xcah out1p out1n thh thl vcm 0 dvdd 0 sleep_av qah avdd 0 comparator_sa
Xcal out1p out1n thl thh vcm 0 dvdd 0 sleep_av qal avdd 0 comparator_sa
Xcbh out2p out2n thh thl vcm 0 dvdd 0 sleep_av qbh avdd 0 comparator_sa
Xcbl out2p out2n thl thh vcm 0 dvdd 0 sleep_av qbl avdd 0 comparator_sa

* wire loads of the long runs
XCwo1p out1p 0 cparasitic c=10f
XCwo1n out1n 0 cparasitic c=10f
XCwo2p out2p 0 cparasitic c=10f
XCwo2n out2n 0 cparasitic c=10f
XCwvcm vcm 0 cparasitic c=20f
XCwrp vrefp 0 cparasitic c=20f
XCwrn vrefn 0 cparasitic c=20f

.else

* C1/C2 of a spare core: summing nodes held at VCM, C1 plates driven, then C2 plates, every other pin
* at a DC level with the OTA asleep
VSUMP ratio_sump 0 {vcm_level}
VSUMN ratio_sumn 0 {vcm_level}
VC1 ratio_b1 0 {vcm_level} ac 1
VC2 ratio_b2 0 {vcm_level} ac 0
VOUT ratio_out 0 {vcm_level}
Xratio ratio_sump ratio_sumn ratio_out ratio_out ratio_out ratio_out ratio_b1 ratio_b1 ratio_b2 ratio_b2
+ ratio_out 0 0 avdd avdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd avdd avdd 0 mdac_core

.endif

* The step is held to a quarter of the usual one. Before the output shorts were added, the OTA swung toward
* a rail after an amplify phase and with tclk/8 steps the solver stopped there (timestep too small); the
* limit stays, since the bench has not been run with the larger step since.
.tran {tclk/8} {at(248)} 0 {tclk/32}

.control
set num_threads=1
run
rusage all
let ufb1 = v(ufb1)
let samp1 = v(samp1)
let ufb2 = v(ufb2)
let samp2 = v(samp2)
let dacp2 = v(dacp2)
let dacm2 = v(dacm2)
let dacz2 = v(dacz2)
let out1p = v(out1p)
let out1n = v(out1n)
let out2p = v(out2p)
let out2n = v(out2n)
let vrefp = v(vrefp)
let vrefn = v(vrefn)
let target = v(ain0_src)-v(vcm_src)
set wr_singlescale
set wr_vecnames
wrdata residue.txt ufb1 samp1 ufb2 samp2 dacp2 dacm2 dacz2 out1p out1n out2p out2n vrefp vrefn target

* C1/C2 from the summing-node currents
alterparam ratio_run=1
reset
ac lin 1 1meg 1meg
set c1_plot = $curplot
alter vc1 acmag=0
alter vc2 acmag=1
ac lin 1 1meg 1meg
let c1_c2_ratio_p = mag({$c1_plot}.vsump#branch/vsump#branch)
let c1_c2_ratio_n = mag({$c1_plot}.vsumn#branch/vsumn#branch)
let c1_c2_mismatch_pct = 100*abs(c1_c2_ratio_p-1)
if abs(c1_c2_ratio_n-1) > abs(c1_c2_ratio_p-1)
  let c1_c2_mismatch_pct = 100*abs(c1_c2_ratio_n-1)
end
echo "c1_c2_ratio_p = $&c1_c2_ratio_p"
echo "c1_c2_ratio_n = $&c1_c2_ratio_n"
echo "c1_c2_mismatch_pct = $&c1_c2_mismatch_pct"
.endc
.end
