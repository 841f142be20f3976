* body of the convert sweep: sixteen DC levels, four a channel, rotating through the channels

* timing: rising CLK edges at td + k tclk; the wait starts at edge 2 and conversion n's phase 1 at edge 42 + 64 (n-1)
.param td={tclk/2}
.param lsb={0.6/256}
.param tstop={td+1070*tclk}
.csparam ts2d={td+48.9*tclk}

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

* channel select, moved with the taps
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

.include macro.inc
.include codes.inc
