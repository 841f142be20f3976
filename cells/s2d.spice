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
* Each tap is a T-switch whose halves close together. While it is open, its middle node is held at VCM,
* so the inner half sees about VCM on both sides for any tap from 0 V to AVDD, with its gates at DVDD.
* The chain adds at most 0.36 Mohm to the source (mid-rail at ss, 1.08 V, 0 C), which stretches the 40 ns
* to about 0.12 us, far inside the 190 us of tracking at 4 kS/s.
* Leakage at ff, 85 C, 400 S/s with the other taps at 0 V: c3n ends tracking 3.5 uV (0.0015 LSB) above
* the selected tap's source, where plain transmission gates left it 0.22 mV (0.094 LSB) below.
XNo0 mid0 tap0 ain0 avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ the low half of the span, as wide as the other switches
XPo0 mid0 tap0_b ain0 avdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ a tap at AVDD leaves 0.24 V of Vsg: 30 nA into VCM at ff, 85 C, where 1u/0.13u passed 0.4 uA
XNi0 c3n tap0 mid0 avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ half width, for less charge and junction on c3n
XPi0 c3n tap0_b mid0 avdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ half width, for less charge and junction on c3n
XNm0 mid0 tap0_b vcm avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size: it only sinks the outer half's leakage, within 1 mV of VCM
XPm0 mid0 tap0 vcm avdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size: it only sinks the outer half's leakage, within 1 mV of VCM
XNo1 mid1 tap1 ain1 avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPo1 mid1 tap1_b ain1 avdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNi1 c3n tap1 mid1 avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPi1 c3n tap1_b mid1 avdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNm1 mid1 tap1_b vcm avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPm1 mid1 tap1 vcm avdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNo2 mid2 tap2 ain2 avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPo2 mid2 tap2_b ain2 avdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNi2 c3n tap2 mid2 avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPi2 c3n tap2_b mid2 avdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNm2 mid2 tap2_b vcm avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPm2 mid2 tap2 vcm avdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNo3 mid3 tap3 ain3 avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPo3 mid3 tap3_b ain3 avdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNi3 c3n tap3 mid3 avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPi3 c3n tap3_b mid3 avdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNm3 mid3 tap3_b vcm avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPm3 mid3 tap3 vcm avdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* top plates to OTA1
* Hold from OTA1's early switch in phase 8 to MDAC2's top-plate opening in phase 1, 312.5 us at 400 S/s,
* with MDAC1's bottom plates floating through phase 1: 0.055 mV (0.023 LSB) at ff, 85 C with 0.3 V out.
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

* leakage replicas
* OTA1's early switch is held off between each summing node and the output that feeds it back, with its
* PMOS gate only at DVDD. With 0.3 V out in phase 1 the two PMOS leak 0.14 pA apart (drain-induced barrier
* lowering at 0.13u), 0.07 LSB over the hold. We give each top plate the same device to the other output,
* through C4's transfer switch, so the difference cancels. Their gate is trk_b, which is at DVDD for the
* whole hold, and while tracking they join two nodes at VCM.
XPcp topp trk_b c4n avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPcn topn trk_b c4p avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
