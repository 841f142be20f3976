* StrongARM comparator with residue and threshold pairs, SR latch on q
.subckt comparator_sa resp resn thp thn vcm sign sign_b clk sleep q avdd avss

* threshold select
* Every gate here only holds a DC level, so minimum short-channel devices serve, and they leak
* least into the ladder taps at 85 C.
XMT1 thp sign_b tpi avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMT2 thp sign tpi avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT3 vcm sign tpi avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMT4 vcm sign_b tpi avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT5 thn sign_b tni avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMT6 thn sign tni avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT7 vcm sign tni avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMT8 vcm sign_b tni avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* threshold hold capacitors
* The select gates are too resistive to hold tpi and tni during the decision, and the drains kick
* the threshold gates through Cgd. Without these the threshold shrinks from 75 mV to about 17 mV.
* The residue gates take the same kick, so the threshold grows by about 6 mV when each comparator
* sees 0.25 pF on its residue nodes.
XCT1 tpi avss cap_cmim w=18.26u l=18.26u
XCT2 tni avss cap_cmim w=18.26u l=18.26u

* input pairs
* L = 0.5 um keeps the threshold near 0.25 V, so the pairs conduct well at a 0.6 V common mode at ss,
* and 2 um2 a device holds the offset of both pairs near 7 mV sigma.
XM1 dl resp tail avss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 dr resn tail avss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3 dl tni tail avss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4 dr tpi tail avss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tail
* Two short devices in series hold the idle leakage near 0.1 nA at ff, 85 C.
XM0A tail clk tm avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM0B tm clk avss avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* regenerative latch
XM5 xl xr dl avss sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 xr xl dr avss sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7 xl xr avdd avdd sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8 xr xl avdd avdd sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset
XM9 xl clk avdd avdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM10 xr clk avdd avdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM11 dl clk avdd avdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM12 dr clk avdd avdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output inverters
* They isolate xl and xr from the latch, whose gate load would otherwise depend on the last decision
* and add a hysteresis of a few millivolts. Their pull-ups are stacked because they are off
* whenever clk is low.
XM13 ul xl avdd avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM14 xlb xl ul avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM15 xlb xl avss avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM16 ur xr avdd avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM17 xrb xr ur avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM18 xrb xr avss avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* SR latch
XM19 pa xrb avdd avdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM20 qa qb pa avdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM21 qa xrb avss avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM22 qa qb avss avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM23 pb xlb avdd avdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM24 qb qa pb avdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM25 qb xlb avss avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM26 qb qa avss avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Sleep clears qa. Otherwise the latch can come out of the operating point at mid-rail, where both
* sides conduct and it draws several microamps until its first strobe. An NMOS alone serves, because
* it wins at either supply order and qb turns the pull-up stack off once qa is low.
XM31 qa sleep avss avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output buffer, stacked both ways
XM27 qp qb avdd avdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM28 q qb qp avdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM29 q qb qn avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM30 qn qb avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
XC1 resp avss cparasitic c=3f
XC2 resn avss cparasitic c=3f
XC3 tpi avss cparasitic c=1f
XC4 tni avss cparasitic c=1f
XC5 xl avss cparasitic c=1f
XC6 xr avss cparasitic c=1f
XC7 q avss cparasitic c=5f
XC8 clk avss cparasitic c=2f
XC9 tail avss cparasitic c=1f
XC10 dl avss cparasitic c=1f
XC11 dr avss cparasitic c=1f
XC12 xlb avss cparasitic c=0.5f
XC13 xrb avss cparasitic c=0.5f
XC14 qa avss cparasitic c=0.5f
XC15 qb avss cparasitic c=0.5f
XC16 pa avss cparasitic c=0.2f
XC17 pb avss cparasitic c=0.2f
XC18 vcm avss cparasitic c=2f
XC19 sign avss cparasitic c=1f
XC20 sign_b avss cparasitic c=1f
.ends comparator_sa
