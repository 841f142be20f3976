* Single-to-differential converter: tap mux on C3n's bottom plate, C3 = C4 = Cu a side
.subckt s2d ain0 ain1 ain2 ain3 vcm sump sumn outp outn tap0 tap0_b tap1 tap1_b tap2 tap2_b tap3 tap3_b top top_b trk trk_b xfer xfer_b c4rst c4rst_b avdd avss

* capacitors, the same 250 fF unit as the MDACs
XC3p topp vcm cap_cmim w=12.86u l=12.86u
XC4p topp c4p cap_cmim w=12.86u l=12.86u
XC3n topn c3n cap_cmim w=12.86u l=12.86u
XC4n topn c4n cap_cmim w=12.86u l=12.86u

* Switches are 1u/0.13u transmission gates as in the MDACs. The tap switches see a 100k source, so a
* wider gate would only add charge without shortening the 40 ns sampling time constant.

* tap mux
XNt0 c3n tap0 ain0 avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPt0 c3n tap0_b ain0 avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNt1 c3n tap1 ain1 avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPt1 c3n tap1_b ain1 avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNt2 c3n tap2 ain2 avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPt2 c3n tap2_b ain2 avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNt3 c3n tap3 ain3 avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPt3 c3n tap3_b ain3 avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* top plates to OTA1
XNop topp top sump avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPop topp top_b sump avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNon topn top sumn avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPon topn top_b sumn avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* top plates to VCM while tracking
XNkp topp trk vcm avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPkp topp trk_b vcm avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNkn topn trk vcm avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPkn topn trk_b vcm avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* top plates to VCM whenever the top-plate switches are open
* In sleep every control is low, and the top plates were then held only by capacitors and off switches,
* which left the whole-macro operating point at ss, 0 C without a solution. Minimum size, since they only
* set a DC level. Held off, each leaks about a seventh as much as a tracking NMOS, and each turns off as
* its top-plate switch closes, while OTA1 is in unity feedback.
XNhp topp top_b vcm avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNhn topn top_b vcm avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* C4 reset
XNrp c4p c4rst vcm avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPrp c4p c4rst_b vcm avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNrn c4n c4rst vcm avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPrn c4n c4rst_b vcm avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* transfer: C3n to VCM, C4 across OTA1
XNx3 c3n xfer vcm avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPx3 c3n xfer_b vcm avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNxp c4p xfer outn avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPxp c4p xfer_b outn avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNxn c4n xfer outp avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPxn c4n xfer_b outp avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
XCwp topp avss cparasitic c=3f
XCwn topn avss cparasitic c=3f
XCw3 c3n avss cparasitic c=5f
.ends s2d
