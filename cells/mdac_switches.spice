* Switches of one MDAC: sampling, feedback, DAC, output short and reset
.subckt mdac_switches sump sumn outp outn b1p b1n b2p b2n inp inn vrefp vrefn vcm samp samp_b fb fb_b dacp dacp_b dacm dacm_b dacz dacz_b osh osh_b rst rst_b avdd avss

* Every switch but the feedback PMOS is a minimum-length transmission gate, 1u/0.13u a side: about 50k at
* mid-rail at ss, 1.08 V, 0 C, which is still 20 times faster than the OTA, and the smallest charge to
* inject. The sump side samples inn because its feedback capacitor closes onto outn, so the stage does not invert.

* sample the other stage
* Holds from this stage's top-plate opening to the next stage's, 312.5 us at 400 S/s, at ff, 85 C with
* 0.3 V out: MDAC2 0.13 mV at OTA2 (0.028 LSB at the input), MDAC1 0.11 mV at OTA1 (0.012 LSB). Both come
* mostly from the early switch's PMOS in mdac_core.
XNs1p b1p samp inn avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPs1p b1p samp_b inn avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNs2p b2p samp inn avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPs2p b2p samp_b inn avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNs1n b1n samp inp avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPs1n b1n samp_b inp avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNs2n b2n samp inp avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPs2n b2n samp_b inp avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* C2 in feedback
* The PMOS is 2u/0.3u. MDAC1's bottom plates float through phase 1 with up to 0.3 V between outp and
* outn, and at 0.13u drain-induced barrier lowering made one side leak 0.14 pA more than the other,
* 0.07 LSB over the S2D's hold at ff, 85 C. At 0.3u that is 0.01 pA, and it conducts better at mid-rail at ss.
XNfp b2p fb outn avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPfp b2p fb_b outn avdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNfn b2n fb outp avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPfn b2n fb_b outp avdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DAC, d = +1
XNpp b1p dacp vrefn avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPpp b1p dacp_b vrefn avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNpn b1n dacp vrefp avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPpn b1n dacp_b vrefp avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DAC, d = -1
XNmp b1p dacm vrefp avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPmp b1p dacm_b vrefp avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNmn b1n dacm vrefn avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPmn b1n dacm_b vrefn avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DAC, d = 0
XNzp b1p dacz vcm avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPzp b1p dacz_b vcm avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNzn b1n dacz vcm avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPzn b1n dacz_b vcm avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output short while idle
XNo outp osh outn avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPo outp osh_b outn avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bottom plates to VCM
XNr1p b1p rst vcm avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPr1p b1p rst_b vcm avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNr2p b2p rst vcm avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPr2p b2p rst_b vcm avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNr1n b1n rst vcm avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPr1n b1n rst_b vcm avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNr2n b2n rst vcm avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPr2n b2n rst_b vcm avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
XCw1p b1p avss cparasitic c=3f
XCw1n b1n avss cparasitic c=3f
XCw2p b2p avss cparasitic c=3f
XCw2n b2n avss cparasitic c=3f
.ends mdac_switches
