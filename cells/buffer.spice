* Buffer with fast symmetric edges: the pins, and the drivers of the level shifters
.subckt buffer in out out_b dvdd dvss

* out_b leads out by one stage, about 1 ns, which no level shifter or pin notices.

* first stage
XP1 out_b in dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN1 out_b in dvss dvss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output stage
XP2 out out_b dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 30 fF in about 3 ns at ss
XN2 out out_b dvss dvss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
XC1 out_b dvss cparasitic c=1f
XC2 out dvss cparasitic c=1f
.ends buffer
