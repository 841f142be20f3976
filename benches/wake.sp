wake: power-down release to the first right code at 4 kS/s

* The macro sleeps from the start with CH = 0 and RATE = 0, and both CMFB control nodes start at AVSS,
* as after a long sleep. During sleep CH moves to tap 3 at the other end of the span and RATE to 4 kS/s,
* so the first code is right only if both were taken at wake-up.
.param tclk=3.90625u
.param td={tclk/2}
.param tchange=20u
.param trelease={td+10.25*tclk}
.param tstop={trelease+176*tclk}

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
VAIN1 ain1_src 0 0.45
VAIN2 ain2_src 0 0.75
VAIN3 ain3_src 0 0.9
RAIN0 ain0_src ain0 100k
RAIN1 ain1_src ain1 100k
RAIN2 ain2_src ain2 100k
RAIN3 ain3_src ain3 100k

* clock and control pins with ns edges; PD falls in the middle of a clock
VCLK clk 0 pulse(0 {dvdd} {td} 2n 2n {tclk/2-2n} {tclk})
VRST rst_n 0 pwl(0 0 1u 0 1.002u {dvdd})
VPD pd 0 pwl(0 {dvdd} {trelease} {dvdd} {trelease+2n} 0)
VRATE rate 0 pwl(0 0 {tchange} 0 {tchange+2n} {dvdd})
VCH1 ch1 0 pwl(0 0 {tchange} 0 {tchange+2n} {dvdd})
VCH0 ch0 0 pwl(0 0 {tchange} 0 {tchange+2n} {dvdd})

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

* CMFB control nodes at a rail after the sleep
.ic v(xadc.xcore.xcore1.vcmfb)=0 v(xadc.xcore.xcore2.vcmfb)=0

* pacing
.param twake={td+12*tclk}
.include pacing.inc

.tran {tclk/8} {tstop}

.control
run
rusage all
linearize v(clk) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(ch1) v(ch0) v(ain0_src) v(ain1_src) v(ain2_src) v(ain3_src) v(pd) v(vcm) v(xadc.xcore.out1p) v(xadc.xcore.out1n) v(xadc.xcore.out2p) v(xadc.xcore.out2n)
let clk = v(clk)
let valid = v(valid)
let code7 = v(code7)
let code6 = v(code6)
let code5 = v(code5)
let code4 = v(code4)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
let ch1 = v(ch1)
let ch0 = v(ch0)
let ain0 = v(ain0_src)
let ain1 = v(ain1_src)
let ain2 = v(ain2_src)
let ain3 = v(ain3_src)
let pd = v(pd)
let vcm = v(vcm)
let out1p = v(xadc.xcore.out1p)
let out1n = v(xadc.xcore.out1n)
let out2p = v(xadc.xcore.out2p)
let out2n = v(xadc.xcore.out2n)
set wr_singlescale
set wr_vecnames
wrdata wake.txt clk valid code7 code6 code5 code4 code3 code2 code1 code0 ch1 ch0 ain0 ain1 ain2 ain3 pd vcm out1p out1n out2p out2n
.endc
.end
