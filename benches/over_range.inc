* body of the over-range benches: channel 0 converted near both span ends while the other taps sit at 0 V, then at AVDD

* timing: rising CLK edges at td + k tclk; the wait starts at edge 2 and conversion n's phase 1 at edge 42 + 64 (n-1)
.param td={tclk/2}
.param lsb={0.6/256}
.param tstop={td+(46+64*4)*tclk}
.csparam ts2d={td+48.9*tclk}

* Channel 0 through 100k at 2.5 and 253.5 LSB, twice. The unselected taps sit at 0 V for the first two
* codes and at AVDD for the last two, so they reach both ends of the absolute tap range while C3 tracks.
* Every change falls in clock 4 of phase 1, when no tap switch is closed.
VAIN0 ain0_src 0 pwl(0 {0.3+2.5*lsb}
+ {td+46.25*tclk} {0.3+2.5*lsb} {td+46.25*tclk+10n} {0.3+253.5*lsb}
+ {td+110.25*tclk} {0.3+253.5*lsb} {td+110.25*tclk+10n} {0.3+2.5*lsb}
+ {td+174.25*tclk} {0.3+2.5*lsb} {td+174.25*tclk+10n} {0.3+253.5*lsb})
VAIN1 ain1_src 0 pwl(0 0 {td+110.25*tclk} 0 {td+110.25*tclk+10n} {vdd})
VAIN2 ain2_src 0 pwl(0 0 {td+110.25*tclk} 0 {td+110.25*tclk+10n} {vdd})
VAIN3 ain3_src 0 pwl(0 0 {td+110.25*tclk} 0 {td+110.25*tclk+10n} {vdd})
RAIN0 ain0_src ain0 100k
RAIN1 ain1_src ain1 100k
RAIN2 ain2_src ain2 100k
RAIN3 ain3_src ain3 100k

* channel 0 throughout
VCH1 ch1 0 0
VCH0 ch0 0 0

.include macro.inc
.include codes.inc
