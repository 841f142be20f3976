power: supply and reference power at 4 kS/s, logic as kit standard cells

* timing: rising CLK edges at td + k tclk; the wait starts at edge 2 and conversion n's phase 1 at edge 42 + 64 (n-1).
* Power is averaged over the first conversion after the wait (edges 42 to 106), the steady conversion power.
.param tclk=3.90625u
.param td={tclk/2}
.param lsb={0.6/256}
.param tbegin={td+42*tclk}
.param tend={td+106*tclk}
.param tstop={td+107*tclk}
.csparam tbegin={tbegin}
.csparam tend={tend}

* supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* references through the bench's 500 ohm, 20 pF at each pin
VREFP_SRC vrefp_src 0 0.75
VREFN_SRC vrefn_src 0 0.45
VVCM_SRC vcm_src 0 0.6
RREFP vrefp_src vrefp 500
RREFN vrefn_src vrefn 500
RVCM vcm_src vcm 500
CREFP vrefp 0 20p
CREFN vrefn 0 20p
CVCM vcm 0 20p

* taps near mid-scale through 100k
VAIN0 ain0_src 0 {0.3+128.5*lsb}
VAIN1 ain1_src 0 {0.3+127.5*lsb}
VAIN2 ain2_src 0 {0.3+128.85*lsb}
VAIN3 ain3_src 0 {0.3+127.15*lsb}
RAIN0 ain0_src ain0 100k
RAIN1 ain1_src ain1 100k
RAIN2 ain2_src ain2 100k
RAIN3 ain3_src ain3 100k

* clock and control pins with ns edges
VCLK clk 0 pulse(0 {dvdd} {td} 2n 2n {tclk/2-2n} {tclk})
VRST rst_n 0 pwl(0 0 1u 0 1.002u {dvdd})
VPD pd 0 0
VRATE rate 0 {dvdd}
VCH1 ch1 0 0
VCH0 ch0 0 0

* analog core
.include ../top/savcyc_core.spice
Xcore avdd 0 dvdd 0 ain0 ain1 ain2 ain3 vrefp vrefn vcm clk rst_n pd rate ch1 ch0
+ code7 code6 code5 code4 code3 code2 code1 code0 valid
+ clk_i rst_i pd_i rate_i ch1_i ch0_i qah qal qbh qbl
+ l_sleep l_rate l_tap3 l_tap2 l_tap1 l_tap0 l_top l_trk l_xfer l_c4rst l_samp1
+ l_fb1 l_dacp1 l_dacm1 l_dacz1 l_ufb1 l_osh1 l_rst1 l_chg1 l_shr1 l_cmr1 l_samp2
+ l_fb2 l_dacp2 l_dacm2 l_dacz2 l_ufb2 l_osh2 l_rst2 l_chg2 l_shr2 l_cmr2 l_stra
+ l_strb l_sgn l_code7 l_code6 l_code5 l_code4 l_code3 l_code2 l_code1 l_code0 l_valid
+ savcyc_core

* control logic, synthesised to kit cells by flow/synth_cells.sh
.include $ROOT/build/logic/adc_control_cells.spice
Xlogic clk_i rst_i pd_i rate_i ch1_i ch0_i qah qal qbh qbl
+ l_sleep l_rate l_tap3 l_tap2 l_tap1 l_tap0 l_top l_trk l_xfer l_c4rst l_samp1
+ l_fb1 l_dacp1 l_dacm1 l_dacz1 l_ufb1 l_osh1 l_rst1 l_chg1 l_shr1 l_cmr1 l_samp2
+ l_fb2 l_dacp2 l_dacm2 l_dacz2 l_ufb2 l_osh2 l_rst2 l_chg2 l_shr2 l_cmr2 l_stra
+ l_strb l_sgn l_code7 l_code6 l_code5 l_code4 l_code3 l_code2 l_code1 l_code0 l_valid
+ dvdd 0 adc_control_cells

* output pins loaded as by a logic input and its wire
CCODE7 code7 0 20f
CCODE6 code6 0 20f
CCODE5 code5 0 20f
CCODE4 code4 0 20f
CCODE3 code3 0 20f
CCODE2 code2 0 20f
CCODE1 code1 0 20f
CCODE0 code0 0 20f
CVALID valid 0 20f

.save v(avdd) v(dvdd) v(vrefp_src) v(vrefn_src) v(vcm_src) v(valid)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ i(vavdd) i(vdvdd) i(vrefp_src) i(vrefn_src) i(vvcm_src)

* breakpoints through every CLK edge
* ngspice can drop the breakpoint at the end of a CLK rise (it does at the second edge here) and then
* takes the whole edge in one step. The kit-cell clock tree then switches inside one Newton solve, and
* with no voltage limiting in the OSDI MOS model the iterates run off to nan, which no shorter retry
* clears. These corners at 0.4, 0.7, 1.0 and 1.3 ns into each edge keep every step through the input
* buffer's threshold near 0.1 ns.
VEDGE edge 0 pulse(0 1 {td+0.4n} 0.3n 0.3n 0.3n {tclk/2})
REDGE edge 0 1k

* reltol 1e-3 in this deck alone, since power is the longest run of CI. At tt it took 30% fewer
* iterations than the common 3e-4 and read 0.5% more power, all of it on DVDD.
.option reltol=1e-3
.tran {tclk/8} {tstop}

.control
set num_threads=1
run
rusage all

* power each source delivers
let p_avdd = -v(avdd)*i(vavdd)
let p_dvdd = -v(dvdd)*i(vdvdd)
let p_vrefp = -v(vrefp_src)*i(vrefp_src)
let p_vrefn = -v(vrefn_src)*i(vrefn_src)
let p_vcm = -v(vcm_src)*i(vvcm_src)
meas tran avdd_w avg p_avdd from=$&tbegin to=$&tend
meas tran dvdd_w avg p_dvdd from=$&tbegin to=$&tend
meas tran vrefp_w avg p_vrefp from=$&tbegin to=$&tend
meas tran vrefn_w avg p_vrefn from=$&tbegin to=$&tend
meas tran vcm_w avg p_vcm from=$&tbegin to=$&tend

* first code, to show that the macro converted
meas tran c7 find v(code7) at=$&tend
meas tran c6 find v(code6) at=$&tend
meas tran c5 find v(code5) at=$&tend
meas tran c4 find v(code4) at=$&tend
meas tran c3 find v(code3) at=$&tend
meas tran c2 find v(code2) at=$&tend
meas tran c1 find v(code1) at=$&tend
meas tran c0 find v(code0) at=$&tend
let half = v(dvdd)[0]/2
let high = (c7 gt half)*128 + (c6 gt half)*64 + (c5 gt half)*32 + (c4 gt half)*16
let code = high + (c3 gt half)*8 + (c2 gt half)*4 + (c1 gt half)*2 + (c0 gt half)

let avdd_uw = avdd_w*1e6
let dvdd_uw = dvdd_w*1e6
let vrefp_uw = vrefp_w*1e6
let vrefn_uw = vrefn_w*1e6
let vcm_uw = vcm_w*1e6
let ref_uw = vrefp_uw + vrefn_uw + vcm_uw
let power_uw = avdd_uw + dvdd_uw + ref_uw
echo "avdd_uw = $&avdd_uw"
echo "dvdd_uw = $&dvdd_uw"
echo "vrefp_uw = $&vrefp_uw"
echo "vrefn_uw = $&vrefn_uw"
echo "vcm_uw = $&vcm_uw"
echo "ref_uw = $&ref_uw"
echo "power_uw = $&power_uw"
echo "last_code = $&code"
.endc
.end
