* MDAC core: OTA, common-mode feedback and the capacitor pairs
.subckt mdac_core sump sumn outp outn ota_outp ota_outn b1p b1n b2p b2n vcm vbn vbncas vbp vbpcas
+ chg chg_b shr shr_b rst rst_b ufb ufb_b sleep avdd avss

XOTA sump sumn ota_outp ota_outn vcmfb vbn vbncas vbp vbpcas sleep avdd avss ota_fc
XCMFB outp outn vcmfb vcm vbn chg chg_b shr shr_b rst rst_b avdd avss cmfb_sc

* capacitor pairs, Cu = 250 fF in four units each, top plates on the summing nodes
* The units are 6.4u squares, so that C1 and C2 of both halves share one array with its dummy ring.
XC1P1 sump b1p cap_cmim w=6.4u l=6.4u
XC1P2 sump b1p cap_cmim w=6.4u l=6.4u
XC1P3 sump b1p cap_cmim w=6.4u l=6.4u
XC1P4 sump b1p cap_cmim w=6.4u l=6.4u
XC2P1 sump b2p cap_cmim w=6.4u l=6.4u
XC2P2 sump b2p cap_cmim w=6.4u l=6.4u
XC2P3 sump b2p cap_cmim w=6.4u l=6.4u
XC2P4 sump b2p cap_cmim w=6.4u l=6.4u
XC1N1 sumn b1n cap_cmim w=6.4u l=6.4u
XC1N2 sumn b1n cap_cmim w=6.4u l=6.4u
XC1N3 sumn b1n cap_cmim w=6.4u l=6.4u
XC1N4 sumn b1n cap_cmim w=6.4u l=6.4u
XC2N1 sumn b2n cap_cmim w=6.4u l=6.4u
XC2N2 sumn b2n cap_cmim w=6.4u l=6.4u
XC2N3 sumn b2n cap_cmim w=6.4u l=6.4u
XC2N4 sumn b2n cap_cmim w=6.4u l=6.4u

* unity feedback, the early switch
* These are the only devices on the summing nodes besides the OTA inputs and the capacitors, so they are
* drawn with the core and no OTA output wire runs beside a summing node outside it.
XNup sump ufb outn avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPup sump ufb_b outn avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNun sumn ufb outp avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPun sumn ufb_b outp avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends mdac_core
