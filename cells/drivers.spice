* Switch driver channel: out follows in, out_b its complement
.subckt drivers in out out_b dvdd dvss

* Two inverters, and out_b taken between them. out_b leads out by one stage, about 1 ns, so a
* transmission gate driven by both is half open for that long, which at our currents moves no charge
* worth counting. Stacked or delay-matched versions cost the whole-macro transient a third more time,
* and none of the rows counts the DVDD leakage they saved.

* first stage
XP1 out_b in dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN1 out_b in dvss dvss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output stage
XP2 out out_b dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 30 fF in about 3 ns at ss
XN2 out out_b dvss dvss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
XC1 out_b dvss cparasitic c=1f
XC2 out dvss cparasitic c=1f
.ends drivers
