* MDAC core: OTA, common-mode feedback and the capacitor pairs
.subckt mdac_core sump sumn outp outn ota_outp ota_outn b1p b1n b2p b2n vcm vbn vbncas vbp vbpcas
+ chg chg_b shr shr_b rst rst_b ufb ufb_b sleep avdd avss

XOTA sump sumn ota_outp ota_outn vcmfb vbn vbncas vbp vbpcas sleep avdd avss ota_fc
XCMFB outp outn vcmfb vcm vbn chg chg_b shr shr_b rst rst_b avdd avss cmfb_sc

* capacitor pairs, Cu = 250 fF, top plates on the summing nodes
XC1P sump b1p cap_cmim w=12.86u l=12.86u
XC2P sump b2p cap_cmim w=12.86u l=12.86u
XC1N sumn b1n cap_cmim w=12.86u l=12.86u
XC2N sumn b2n cap_cmim w=12.86u l=12.86u

* unity feedback, the early switch
* These are the only devices on the summing nodes besides the OTA inputs and the capacitors, so they are
* drawn with the core and no OTA output wire runs beside a summing node outside it.
XNup sump ufb outn avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPup sump ufb_b outn avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNun sumn ufb outp avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPun sumn ufb_b outp avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
* The summing nodes stay on the MIM top plates and TopMetal1, so their estimate is small.
XW1 sump avss cparasitic c=1f
XW2 sumn avss cparasitic c=1f
XW3 outp avss cparasitic c=5f
XW4 outn avss cparasitic c=5f
.ends mdac_core
