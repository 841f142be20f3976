* Level shifter from DVDD-level in, in_b to AVDD-level out, out_b
.subckt level_shift in in_b out out_b avdd avss

* pull-downs
* Stacked pairs, because four of these cells stay powered in sleep and each single short device
* that sees the whole supply leaks about 0.5 nA at ff, 85 C.
XMN1A shift_b in dn1 avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1B dn1 in avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2A shift in_b dn2 avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2B dn2 in_b avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* cross-coupled pull-ups
* Narrow and long, so the stacked pull-downs win with DVDD 0.24 V below AVDD at ss, 0 C. The cell
* has neither a series PMOS on the inputs nor stacked output inverters, because with both the
* whole-macro operating point at ss, 0 C found no solution, even by its transient fallback.
XMP1 shift_b shift avdd avdd sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2 shift shift_b avdd avdd sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output inverters
XMO1P out shift_b avdd avdd sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMO1N out shift_b avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO2P out_b shift avdd avdd sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMO2N out_b shift avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
* Every internal node carries one. With only device capacitance on the latch and the stack nodes, the
* whole-macro transient stopped (timestep too small) at strobe edges, where the shifters flip.
XC1 shift avss cparasitic c=1f
XC2 shift_b avss cparasitic c=1f
XC3 out avss cparasitic c=2f
XC4 out_b avss cparasitic c=2f
XC5 dn1 avss cparasitic c=0.5f
XC6 dn2 avss cparasitic c=0.5f
.ends level_shift
