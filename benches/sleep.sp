sleep: analog current with power-down asserted and CLK stopped

* timing: PD rises during the wake-up wait, with the bias and both OTAs on, and CLK stops 1 us later
.param tclk=3.90625u
.param td={tclk/2}
.param tpd={td+30*tclk}
.param tstop={tpd+80u}
.csparam tpd={tpd}
.csparam tstop={tstop}
.csparam vmid={vdd/2}

* supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* references through 500 ohm, 20 pF at each pin
VREFP_SRC vrefp_src 0 0.75
VREFN_SRC vrefn_src 0 0.45
VVCM_SRC vcm_src 0 0.6
RREFP vrefp_src vrefp 500
RREFN vrefn_src vrefn 500
RVCM vcm_src vcm 500
CREFP vrefp 0 20p
CREFN vrefn 0 20p
CVCM vcm 0 20p

* taps through 100k at both ends of the span
VAIN0 ain0_src 0 0.3
VAIN1 ain1_src 0 0.9
VAIN2 ain2_src 0 0.6
VAIN3 ain3_src 0 0.9
RAIN0 ain0_src ain0 100k
RAIN1 ain1_src ain1 100k
RAIN2 ain2_src ain2 100k
RAIN3 ain3_src ain3 100k

* clock with ns edges, stopped low 1 us after PD
VCLK clk 0 pulse(0 {dvdd} {td} 2n 2n {tclk/2-2n} {tclk} {floor((tpd+1u-td)/tclk)})
VRST rst_n 0 pwl(0 0 1u 0 1.002u {dvdd})
VPD pd 0 pwl(0 0 {tpd} 0 {tpd+2n} {dvdd})
VRATE rate 0 {dvdd}
VCH1 ch1 0 0
VCH0 ch0 0 0

* macro
.include ../top/savcyc_core.spice
.include ../top/savcyc.spice
Xadc avdd 0 dvdd 0 ain0 ain1 ain2 ain3 vrefp vrefn vcm clk rst_n pd rate ch1 ch0
+ code7 code6 code5 code4 code3 code2 code1 code0 valid savcyc
CCODE7 code7 0 20f
CCODE6 code6 0 20f
CCODE5 code5 0 20f
CCODE4 code4 0 20f
CCODE3 code3 0 20f
CCODE2 code2 0 20f
CCODE1 code1 0 20f
CCODE0 code0 0 20f
CVALID valid 0 20f

.tran {tclk/8} {tstop}
.save i(VAVDD) i(VREFP_SRC) i(VREFN_SRC) i(VVCM_SRC) v(xadc.xcore.stra_av) v(xadc.xcore.strb_av)

.control
run
* Currents drawn from each pin, averaged after 40 us of sleep, so the bias nets and the leakage have settled.
let from_sleep = tpd + 40u
let from_awake = tpd - 20u
let to_awake = tpd - 2u
meas tran i_avdd avg i(VAVDD) from=$&from_sleep to=$&tstop
meas tran i_vrefp avg i(VREFP_SRC) from=$&from_sleep to=$&tstop
meas tran i_vrefn avg i(VREFN_SRC) from=$&from_sleep to=$&tstop
meas tran i_vcm avg i(VVCM_SRC) from=$&from_sleep to=$&tstop
meas tran i_awake avg i(VAVDD) from=$&from_awake to=$&to_awake
let sleep_total = (abs(i_avdd) + abs(i_vrefp) + abs(i_vrefn) + abs(i_vcm)) * 1e9
let awake_total = abs(i_awake) * 1e6
echo "sleep_na = $&sleep_total"
echo "awake_avdd_ua = $&awake_total"

* PD must come before the first strobe, so the comparator latches are set by sleep alone.
meas tran stra_high max v(xadc.xcore.stra_av) from=0 to=$&tpd
meas tran strb_high max v(xadc.xcore.strb_av) from=0 to=$&tpd
let strobed = (stra_high gt vmid) or (strb_high gt vmid)
echo "strobed_before_pd = $&strobed"
.endc
.end
