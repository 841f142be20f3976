* whole macro with its supplies, references, control pins and pacing, for decks that set tclk, td, rate_pin
* and the tap and CH sources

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

* clock and control pins with ns edges
VCLK clk 0 pulse(0 {dvdd} {td} 2n 2n {tclk/2-2n} {tclk})
VRST rst_n 0 pwl(0 0 1u 0 1.002u {dvdd})
VPD pd 0 0
VRATE rate 0 {rate_pin*dvdd}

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
