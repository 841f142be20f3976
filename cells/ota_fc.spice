* Fully differential folded-cascode OTA
.subckt ota_fc inp inn outp outn vcmfb vbn vbncas vbp vbpcas sleep avdd avss

* sleep header
* Short channel, so it leaks far less than the long-channel devices it cuts off at 85 C. It is wide
* because vbp is taken from avdd: every millivolt it drops takes about 3% off the PMOS sources.
XMH vddi sleep avdd avdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* tail, 4 units
* Every current device is built from unit-width fingers, so it copies its unit device in bias_gen and
* the currents balance within a few percent at vcmfb = vbn.
XM1 tailc vbn avss avss sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XM2 tail vbncas tailc avss sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* input pair
XM3 foldn inp tail avss sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  $ weak inversion for gm/I; drains in the middle to keep the folding node light
XM4 foldp inn tail avss sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* PMOS sources, 4 units each
XM5 foldn vbp vddi avdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XM6 foldp vbp vddi avdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* PMOS cascodes, 2 units each
XM7 outn vbpcas foldn avdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM8 outp vbpcas foldp avdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* NMOS cascodes, 2 units each
XM9 outn boostn sinkn avss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XM10 outp boostp sinkp avss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* NMOS sinks, 2 units each, all on the common-mode feedback
* The switched CMFB settles with the output common mode off vcm by vcmfb - vbn, so the sinks give it all
* the gm they have to keep that below 10 mV.
XM11 sinkn vcmfb avss avss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM12 sinkp vcmfb avss avss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM13 sinkn vcmfb avss avss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM14 sinkp vcmfb avss avss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascode boosters, 1 unit each
* This NMOS has a gm/gds of 30 at L = 2u and under 60 at L = 8u, so a plain cascode left A0 near 61 dB.
* Each booster servoes its sink drain to tailc, which the tail cascode holds at the vbncas level, so the
* sinks see the drain voltage of the unit sink in bias_gen at every corner and rate.
XM15 bsn vbp vddi avdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM16 boostn sinkn bsn avdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM17 mirn tailc bsn avdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM18 mirn mirn avss avss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM19 boostn mirn avss avss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM20 bsp vbp vddi avdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM21 boostp sinkp bsp avdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM22 mirp tailc bsp avdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM23 mirp mirp avss avss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM24 boostp mirp avss avss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* booster compensation
* The top plates are on avss. With them on the booster outputs the operating point of the loop bench
* at ss did not converge.
XCBN avss boostn cap_cmim w=4.4u l=4.4u  $ 30 fF: about 73 deg of booster margin, against 37 deg on the bare 1 fF node
XCBP avss boostp cap_cmim w=4.4u l=4.4u  $ 30 fF, as XCBN
.ends ota_fc
