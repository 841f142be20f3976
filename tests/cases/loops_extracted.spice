* A flat core as extraction writes it, trimmed to the devices around the boosters, and a bias follower

.subckt mdac_core sump sumn outp outn ota_outp ota_outn b1p b1n b2p b2n vcm vbn vbncas vbp vbpcas
+ chg chg_b shr shr_b rst rst_b ufb ufb_b sleep avdd avss
X0 xota_sinkp vcmfb avss avss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X3 xota_bsn vbp xota_vddi avdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u pre_layout=0
X5 ota_outn xota_boostn xota_sinkn avss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X8 xota_mirn xota_tailc xota_bsn avdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u pre_layout=0
X12 xota_boostn xota_sinkn xota_bsn avdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u pre_layout=0
X14 xota_boostn xota_sinkn xota_boostn xota_boostn sg13_lv_nmos w=1u l=1u
X15 xota_bsp xota_sinkp xota_boostp avdd sg13_lv_pmos
+ ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X16 xota_boostp xota_sinkp xota_bsp avdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X17 xota_sinkp xota_sinkp avdd avdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u
X20 sump b1p cap_cmim l=6.4u w=6.4u
Cw0 xota_boostn avss 5.0e-15
Cw1 xota_sinkn xota_boostn 8.2e-16
.ends

.subckt bias_gen vbn vbncas vbp vbpcas rate sleep sleep_b avdd avss
XMF fd d1 vbn avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMFC avdd sleep_b fd avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCF d1 vbn cap_cmim w=16u l=16u  $ across the follower
.ends bias_gen
