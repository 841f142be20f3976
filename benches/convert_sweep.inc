* body of the convert sweep: sixteen DC levels, four a channel, rotating through the channels

* timing: rising CLK edges at td + k tclk; the wait starts at edge 2 and conversion n's phase 1 at edge 42 + 64 (n-1)
.param td={tclk/2}
.param lsb={0.6/256}
.param tstop={td+1070*tclk}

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

* Taps through 100k. A tap changes only in clock 4 of phase 1, when no tap switch is closed, and a level
* belongs to the code that comes out two conversions later.
VAIN0 ain0_src 0 pwl(
+ 0 {0.3+0*lsb}  {td+238.25*tclk} {0.3+0*lsb}
+ {td+238.25*tclk+10n} {0.3+100.85*lsb}  {td+494.25*tclk} {0.3+100.85*lsb}
+ {td+494.25*tclk+10n} {0.3+191.15*lsb}  {td+750.25*tclk} {0.3+191.15*lsb}
+ {td+750.25*tclk+10n} {0.3+256*lsb})
VAIN1 ain1_src 0 pwl(
+ 0 {0.3+0.15*lsb}  {td+302.25*tclk} {0.3+0.15*lsb}
+ {td+302.25*tclk+10n} {0.3+64.85*lsb}  {td+558.25*tclk} {0.3+64.85*lsb}
+ {td+558.25*tclk+10n} {0.3+128.15*lsb}  {td+814.25*tclk} {0.3+128.15*lsb}
+ {td+814.25*tclk+10n} {0.3+254.85*lsb})
VAIN2 ain2_src 0 pwl(
+ 0 {0.3+0.85*lsb}  {td+366.25*tclk} {0.3+0.85*lsb}
+ {td+366.25*tclk+10n} {0.3+63.15*lsb}  {td+622.25*tclk} {0.3+63.15*lsb}
+ {td+622.25*tclk+10n} {0.3+200.85*lsb}  {td+878.25*tclk} {0.3+200.85*lsb}
+ {td+878.25*tclk+10n} {0.3+255.5*lsb})
VAIN3 ain3_src 0 pwl(
+ 0 {0.3+1.15*lsb}  {td+430.25*tclk} {0.3+1.15*lsb}
+ {td+430.25*tclk+10n} {0.3+127.15*lsb}  {td+686.25*tclk} {0.3+127.15*lsb}
+ {td+686.25*tclk+10n} {0.3+128.85*lsb}  {td+942.25*tclk} {0.3+128.85*lsb}
+ {td+942.25*tclk+10n} {0.3+254.15*lsb})
RAIN0 ain0_src ain0 100k
RAIN1 ain1_src ain1 100k
RAIN2 ain2_src ain2 100k
RAIN3 ain3_src ain3 100k

* clock and control pins with ns edges
VCLK clk 0 pulse(0 {dvdd} {td} 2n 2n {tclk/2-2n} {tclk})
VRST rst_n 0 pwl(0 0 1u 0 1.002u {dvdd})
VPD pd 0 0
VRATE rate 0 {rate_pin*dvdd}
VCH1 ch1 0 pwl(
+ 0 0  {td+110.25*tclk} 0
+ {td+110.25*tclk+10n} {dvdd}  {td+238.25*tclk} {dvdd}
+ {td+238.25*tclk+10n} 0  {td+366.25*tclk} 0
+ {td+366.25*tclk+10n} {dvdd}  {td+494.25*tclk} {dvdd}
+ {td+494.25*tclk+10n} 0  {td+622.25*tclk} 0
+ {td+622.25*tclk+10n} {dvdd}  {td+750.25*tclk} {dvdd}
+ {td+750.25*tclk+10n} 0  {td+878.25*tclk} 0
+ {td+878.25*tclk+10n} {dvdd})
VCH0 ch0 0 pwl(
+ 0 0  {td+46.25*tclk} 0
+ {td+46.25*tclk+10n} {dvdd}  {td+110.25*tclk} {dvdd}
+ {td+110.25*tclk+10n} 0  {td+174.25*tclk} 0
+ {td+174.25*tclk+10n} {dvdd}  {td+238.25*tclk} {dvdd}
+ {td+238.25*tclk+10n} 0  {td+302.25*tclk} 0
+ {td+302.25*tclk+10n} {dvdd}  {td+366.25*tclk} {dvdd}
+ {td+366.25*tclk+10n} 0  {td+430.25*tclk} 0
+ {td+430.25*tclk+10n} {dvdd}  {td+494.25*tclk} {dvdd}
+ {td+494.25*tclk+10n} 0  {td+558.25*tclk} 0
+ {td+558.25*tclk+10n} {dvdd}  {td+622.25*tclk} {dvdd}
+ {td+622.25*tclk+10n} 0  {td+686.25*tclk} 0
+ {td+686.25*tclk+10n} {dvdd}  {td+750.25*tclk} {dvdd}
+ {td+750.25*tclk+10n} 0  {td+814.25*tclk} 0
+ {td+814.25*tclk+10n} {dvdd}  {td+878.25*tclk} {dvdd}
+ {td+878.25*tclk+10n} 0  {td+942.25*tclk} 0
+ {td+942.25*tclk+10n} {dvdd})

* macro
.include ../top/savcyc_core.spice
.include ../top/savcyc.spice
Xadc avdd 0 dvdd 0 ain0 ain1 ain2 ain3 vrefp vrefn vcm clk rst_n pd rate ch1 ch0
+ code7 code6 code5 code4 code3 code2 code1 code0 valid savcyc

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

* pacing
.param twake={td+tclk}
.include pacing.inc

.tran {tclk/8} {tstop}

.control
run
linearize v(clk) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(ch1) v(ch0) v(ain0_src) v(ain1_src) v(ain2_src) v(ain3_src)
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
set wr_singlescale
set wr_vecnames
wrdata codes.txt clk valid code7 code6 code5 code4 code3 code2 code1 code0 ch1 ch0 ain0 ain1 ain2 ain3
.endc
