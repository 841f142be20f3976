driver_gap: break-before-make of two switch drivers at one CLK edge, and their static current

* Crossing levels. The switches pass 0.3 to 0.9 V, and the short-channel thresholds are near 0.50 V and
* -0.47 V (SG13G2 process specification, sections 2.1 and 2.2). We take 0.1 V off each for the fast, hot
* corner and leave out the body effect, so a switch counts as conducting early and as off late: an NMOS
* gate above 0.7 V or a PMOS gate below 0.53 V conducts.
.csparam von_n=0.7
.csparam von_p=0.53

* supplies
VDVDD dvdd 0 {dvdd}
VAVDD avdd 0 {vdd}
VVCM vcm 0 0.6

* One edge pair at DVDD level with the logic's 1 ns edges: at 20 ns the heavy driver closes while the
* light one opens, and at 220 ns the other way round.
VHEAVY heavy_in 0 pwl(0 0 20n 0 21n {dvdd} 220n {dvdd} 221n 0)
VLIGHT light_in 0 pwl(0 {dvdd} 20n {dvdd} 21n 0 220n 0 221n {dvdd})
XDH heavy_in heavy heavy_b dvdd 0 drivers
XDL light_in light light_b dvdd 0 drivers

* heaviest load: samp or rst of an MDAC, four 1u/0.13u transmission gates
XNH1 vcm heavy vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNH2 vcm heavy vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNH3 vcm heavy vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNH4 vcm heavy vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPH1 vcm heavy_b vcm avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPH2 vcm heavy_b vcm avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPH3 vcm heavy_b vcm avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPH4 vcm heavy_b vcm avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* lightest load: chg, shr or rst of a CMFB
XNL1 vcm light vcm 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNL2 vcm light vcm 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNL3 vcm light vcm 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNL4 vcm light vcm 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPL1 vcm light_b vcm avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPL2 vcm light_b vcm avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.tran 0.05n 420n

.control
run
rusage all

* heavy closes, light opens
meas tran heavy_on_n when v(heavy)=$&von_n rise=1
meas tran heavy_on_p when v(heavy_b)=$&von_p fall=1
meas tran light_off_n when v(light)=$&von_n fall=1
meas tran light_off_p when v(light_b)=$&von_p rise=1

* light closes, heavy opens
meas tran light_on_n when v(light)=$&von_n rise=1
meas tran light_on_p when v(light_b)=$&von_p fall=1
meas tran heavy_off_n when v(heavy)=$&von_n fall=1
meas tran heavy_off_p when v(heavy_b)=$&von_p rise=1

* Gap: from the last gate of the opening switch crossing off to the first gate of the closing one
* crossing on
let gap_heavy = 1e9*(min(heavy_on_n, heavy_on_p) - max(light_off_n, light_off_p))
let gap_light = 1e9*(min(light_on_n, light_on_p) - max(heavy_off_n, heavy_off_p))
let gap = min(gap_heavy, gap_light)
echo "gap_heavy_closing_ns = $&gap_heavy"
echo "gap_light_closing_ns = $&gap_light"
echo "gap_ns = $&gap"

* static current of both drivers, in either state once the edges have settled
meas tran idle_closed avg i(vdvdd) from=150n to=210n
meas tran idle_open avg i(vdvdd) from=350n to=410n
let static = 1e9*max(abs(idle_closed), abs(idle_open))
echo "static_na = $&static"
.endc
.end
