* body of the convert benches: both span ends and levels k + 0.15 and k + 0.85 LSB near the bottom, at mid-scale and near the top

* timing: rising CLK edges at td + k tclk; the wait starts at edge 2 and conversion n's phase 1 at edge 42 + 64 (n-1)
.param td={tclk/2}
.param lsb={0.6/256}
.param tstop={td+(46+64*conversions)*tclk}
.csparam ts2d={td+48.9*tclk}

* Taps through 100k, eight levels over two rounds of the channels. Code m comes from channel (m - 1) mod 4.
* A tap and CH change only in clock 4 of phase 1, when no tap switch is closed, two conversions before
* the code that they belong to comes out.
VAIN0 ain0_src 0 pwl(0 {0.3+0*lsb} {td+110.25*tclk} {0.3+0*lsb} {td+110.25*tclk+10n} {0.3+2.15*lsb})
VAIN1 ain1_src 0 pwl(0 {0.3+127.15*lsb} {td+174.25*tclk} {0.3+127.15*lsb} {td+174.25*tclk+10n} {0.3+3.85*lsb})
VAIN2 ain2_src 0 pwl(0 {0.3+128.85*lsb} {td+238.25*tclk} {0.3+128.85*lsb} {td+238.25*tclk+10n} {0.3+252.15*lsb})
VAIN3 ain3_src 0 pwl(0 {0.3+256*lsb} {td+302.25*tclk} {0.3+256*lsb} {td+302.25*tclk+10n} {0.3+253.85*lsb})
RAIN0 ain0_src ain0 100k
RAIN1 ain1_src ain1 100k
RAIN2 ain2_src ain2 100k
RAIN3 ain3_src ain3 100k

* channel select, moved with the taps
VCH1 ch1 0 pwl(
+ 0 0  {td+110.25*tclk} 0
+ {td+110.25*tclk+10n} {dvdd}  {td+238.25*tclk} {dvdd}
+ {td+238.25*tclk+10n} 0  {td+366.25*tclk} 0
+ {td+366.25*tclk+10n} {dvdd})
VCH0 ch0 0 pwl(
+ 0 0  {td+46.25*tclk} 0
+ {td+46.25*tclk+10n} {dvdd}  {td+110.25*tclk} {dvdd}
+ {td+110.25*tclk+10n} 0  {td+174.25*tclk} 0
+ {td+174.25*tclk+10n} {dvdd}  {td+238.25*tclk} {dvdd}
+ {td+238.25*tclk+10n} 0  {td+302.25*tclk} 0
+ {td+302.25*tclk+10n} {dvdd}  {td+366.25*tclk} {dvdd}
+ {td+366.25*tclk+10n} 0  {td+430.25*tclk} 0
+ {td+430.25*tclk+10n} {dvdd})

.include macro.inc
.include codes.inc
