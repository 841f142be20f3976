* Switch driver: out (NMOS gates) and out_b (PMOS gates) open at once and close about 10 ns late
.subckt drivers in out out_b dvdd dvss

* The first stage pulls out_b up hard and down through a weak long device into a fixed capacitor, so
* out_b and, one stage later, out close only after the slow fall, while they open within a fraction of
* a nanosecond. Switches that open and close at the same CLK edge therefore break before they make,
* with no bias and no static path. The capacitor outweighs most switch loads (four 1u/0.13u PMOS
* gates, about 8 fF), so the gap moves by about 1 ns between those nets. The MDAC feedback switches
* carry two 2u/0.3u PMOS gates (about 17 fF) and close about 3 ns later still, which only widens
* their gap.

* first stage, fast up and slow down
XP1 out_b in dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ opens a 40 fF out_b in well under 1 ns
XN1 out_b in dvss dvss sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ a few uA: 0.6 V on 40 fF in about 10 ns
XCD out_b dvss cap_cmim w=4.5u l=4.5u  $ 31 fF, sets the gap

* output stage
* Small, because out only has to follow out_b, and a small stage draws less crowbar current while
* out_b falls slowly through it.
XP2 out out_b dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ closing edge, not timing-critical
XN2 out out_b dvss dvss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ four NMOS gates, about 8 fF, off within 1 ns at ss

* wire loads
XC1 out_b dvss cparasitic c=1f
XC2 out dvss cparasitic c=1f
.ends drivers
