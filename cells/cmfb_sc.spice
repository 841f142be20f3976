* Switched-capacitor common-mode feedback
.subckt cmfb_sc outp outn vcmfb vcm vbn chg chg_b shr shr_b rst rst_b avdd avss

* sense capacitors
* Top plates on vcmfb, so the bottom-plate parasitic hangs on the low-impedance outputs.
XCCP vcmfb outp cap_cmim w=8.11u l=8.11u  $ 100 fF: vcmfb follows about 0.9 of an output common-mode step against 25 fF of sink gates
XCCN vcmfb outn cap_cmim w=8.11u l=8.11u

* switched capacitors, 100 fF
* At 400 S/s and 85 C the off switches on vcmfb conduct about as much as a small Cs refreshed once a
* clock, and they pull vcmfb toward vbn. A large Cs keeps the refresh in charge.
XCSP csbotp cstopp cap_cmim w=8.11u l=8.11u
XCSN csbotn cstopn cap_cmim w=8.11u l=8.11u

* charge: each Cs across vcm and vbn
* The switches on vbn and vcmfb are NMOS alone, at minimum width. A PMOS cannot conduct near 0.2 V,
* and its drain junction to the avdd well leaks onto vcmfb at 85 C.
XM1 cstopp chg vcm avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2 cstopp chg_b vcm avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM3 csbotp chg vbn avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM4 cstopn chg vcm avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM5 cstopn chg_b vcm avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM6 csbotn chg vbn avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* share: each Cs across its output and vcmfb
XM7 cstopp shr outp avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM8 cstopp shr_b outp avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM9 csbotp shr vcmfb avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM10 cstopn shr outn avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM11 cstopn shr_b outn avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM12 csbotn shr vcmfb avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* reset to nominal charge
XM13 outp rst vcm avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM14 outp rst_b vcm avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM15 outn rst vcm avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM16 outn rst_b vcm avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM17 vcmfb rst rstmid avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ stacked: the off pair leaks far less
XM18 rstmid rst vbn avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends cmfb_sc
