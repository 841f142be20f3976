* Self-biased beta-multiplier bias generator with rate legs and power-down
.subckt bias_gen vbn vbncas vbp vbpcas rate sleep sleep_b avdd avss

* rate, sleep and sleep_b must come from level shifters on avdd. Driven from dvdd, every PMOS
* cut-off and rate switch here would be partly on with AVDD above DVDD.

* Weak-inversion beta multiplier, 100 nA a branch, whose reference devices are the unit
* devices and set vbn and vbp directly. R is rppd, which spreads far less than rhigh. MN2 is
* one 8 um finger against the 1 um unit: the narrow-width Vt step adds to n*Ut*ln(8) and
* shrinks from cold slow to hot fast silicon, so it offsets part of the PTAT rise (ff/ss
* current about 1.5 instead of 1.8 with unit fingers).
XMP1 p1 vbp avdd avdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ no cascode: with vbpcas parked it would hold the core off
XMP2 vbp vbp avdd avdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 n2 vbn rs avss sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ one wide finger, see above
XR1 rs avss avss rppd w=0.5u l=120u b=15

* NMOS reference
* MN1 is cascoded to the OTA sinks' Vds and vbn is driven by a follower from its drain. A
* diode would put MN1 at Vds = vbn, which is 50 mV (under 2 Ut) at 10 nA and 85 C, and the
* units would then carry 35% more than the core. The follower is a short-channel device
* for its high Vt, which keeps d1 above the cascode's saturation.
XMNC1 d1 vbncas y1 avss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 y1 vbn avss avss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMF fd d1 vbn avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMFC avdd sleep_b fd avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMFS vbn vbn avss avss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ follower load, a tenth of a unit
XMFSS vbn rate_b fsx avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMFSX fsx vbn avss avss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ rate = 0: keeps a unit current in the follower
XCF d1 vbn cap_cmim w=16u l=16u  $ ties d1 to vbn above the loop crossover: at 7u square the follower loop had only 41 to 43 deg

* rate = 0 core
* Every core device grows threefold in fingers of its own width, so the current a branch
* stays nearly the same and the density in a unit drops to one third. A tenth left the OTAs
* at ff, 85 C with about 58 dB in the macro and 0.9 LSB of error at the span ends at 400 S/s.
* Only drains are switched, because a long NMOS with its gate parked leaks several nA at the
* fast corner.
XMP1X p1x vbp avdd avdd sg13_lv_pmos w=4u ng=2 l=2u as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMP1S p1 rate p1x avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1T p1 rate_b p1x avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2X p2x vbp avdd avdd sg13_lv_pmos w=4u ng=2 l=2u as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMP2S vbp rate p2x avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNC1X n1x vbncas y1x avss sg13_lv_nmos w=2u ng=2 l=2u as=0.68p ad=0.34p ps=5.36u pd=2.68u
XMN1X y1x vbn avss avss sg13_lv_nmos w=2u ng=2 l=2u as=0.68p ad=0.34p ps=5.36u pd=2.68u
XMN1S d1 rate n1x avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1T d1 rate_b n1x avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2S n2 rate_b n2x avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2X n2x vbn rs avss sg13_lv_nmos w=16u ng=2 l=2u as=5.44p ad=2.72p ps=33.36u pd=16.68u

* core cut-off and parking
* Short NMOS cut-offs that see the whole supply in sleep are stacked pairs elsewhere in this
* cell, because a single one still leaks 0.5 nA at the fast corner. PMOS cut-offs are 0.3u
* long where the drive allows it, since a longer PMOS leaks less.
XMS1 p1 sleep d1 avdd sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS2 n2 sleep vbp avdd sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK1 vbn sleep avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMK2 vbp sleep_b avdd avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMK7 d1 sleep avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* start-up
* The sense node sb is pulled up by four core units and down by a tenth of one, so once the
* core runs sb sits at avdd and the injector is off at every corner and rate. Sleep leaves
* sb low, so release and a supply ramp both start with the injector on. The injector pulls
* on vbp, which lifts both sense devices alike, so it always lets go.
XMU1 sbc sleep avdd avdd sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMU2 sb vbp sbc avdd sg13_lv_pmos w=8u ng=4 l=2u as=2.04p ad=1.36p ps=14.04u pd=9.36u
XMU3 sb vbn avss avss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ one tenth of a unit
XMU4 sb sleep avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMU7 st sb avdd avdd sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMU8 st sb u8 avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMU9 u8 sb avss avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMU6 vbp st ic avss sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMU5 ic sleep_b u5 avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMU10 u5 sleep_b avss avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* rate inverter
XMI1 ri1 rate avdd avdd sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMI2 rate_b rate ri1 avdd sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMI3 rate_b rate ri2 avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMI4 ri2 rate avss avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Both cascode legs carry 100 nA at either rate: the mirror and the replica grow threefold
* together at rate = 0, so the level device below the replica keeps its density.
* Every series cut-off and rate switch has its source on the mirror's free drain, which
* takes up the slack. With the source on a bias near mid-rail it has only about 0.5 V of
* drive at the slow corner and starves the leg.

* vbncas leg
* The level diode runs at twice the unit density, so the sink under a cascode sits at one
* such Vgs (0.15 to 0.28 V over the corners).
XMA3 a3 vbp avdd avdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA3S a3 rate a3x avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA3X a3x vbp avdd avdd sg13_lv_pmos w=4u ng=2 l=2u as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMC3 c3 sleep a3 avdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC3B vbncas sleep c3 avdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD3 vbncas vbncas nl avss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD3S vbncas rate_b d3x avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD3X d3x vbncas nl avss sg13_lv_nmos w=2u ng=2 l=2u as=0.68p ad=0.34p ps=5.36u pd=2.68u
XML3 nl nl avss avss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK5 vbncas sleep avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* vbpcas leg
* The PMOS units are in moderate inversion, so a triode device of one sixteenth of the
* replica under the same gate drops 0.15 to 0.23 V at rate = 1 (more at rate = 0).
XMA4 a4 vbn avss avss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA4S a4 rate_b a4x avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA4X a4x vbn avss avss sg13_lv_nmos w=2u ng=2 l=2u as=0.68p ad=0.34p ps=5.36u pd=2.68u
XMC4 c4 sleep_b a4 avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC4B vbpcas sleep_b c4 avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD4 vbpcas vbpcas pl avdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4S vbpcas rate d4x avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD4X d4x vbpcas pl avdd sg13_lv_pmos w=4u ng=2 l=2u as=1.36p ad=0.68p ps=9.36u pd=4.68u
XML4 pl vbpcas avdd avdd sg13_lv_pmos w=2u l=32u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMK6 vbpcas sleep_b avdd avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
XC1 vbn avss cparasitic c=5f
XC2 vbp avss cparasitic c=5f
XC3 vbncas avss cparasitic c=5f
XC4 vbpcas avss cparasitic c=5f
XC5 n2 avss cparasitic c=2f
XC6 d1 avss cparasitic c=2f
XC7 sb avss cparasitic c=1f
XC8 st avss cparasitic c=1f
.ends bias_gen
