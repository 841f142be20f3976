* MDAC core: OTA, common-mode feedback and the capacitor pairs
.subckt mdac_core sump sumn outp outn b1p b1n b2p b2n vcm vbn vbncas vbp vbpcas chg chg_b shr shr_b rst rst_b sleep avdd avss

XOTA sump sumn outp outn vcmfb vbn vbncas vbp vbpcas sleep avdd avss ota_fc
XCMFB outp outn vcmfb vcm vbn chg chg_b shr shr_b rst rst_b avdd avss cmfb_sc

* capacitor pairs, Cu = 250 fF, top plates on the summing nodes
XC1P sump b1p cap_cmim w=12.86u l=12.86u
XC2P sump b2p cap_cmim w=12.86u l=12.86u
XC1N sumn b1n cap_cmim w=12.86u l=12.86u
XC2N sumn b2n cap_cmim w=12.86u l=12.86u

* wire loads
* The summing nodes stay on the MIM top plates and TopMetal1, so their estimate is small.
XW1 sump avss cparasitic c=1f
XW2 sumn avss cparasitic c=1f
XW3 outp avss cparasitic c=5f
XW4 outn avss cparasitic c=5f
.ends mdac_core
