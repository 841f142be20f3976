hold_leakage: drift of every held charge and c3n against the selected tap at 400 S/s

* timing: rising CLK edges at td + k tclk, phase 1 of the first conversion from edge 42
.param tclk=39.0625u
.param td={tclk/2}
.param lsb={0.6/256}
.param ain_off=0
.param tstop={td+65.25*tclk}
.csparam tclk={tclk}
.csparam lsb={lsb}
.csparam t_track={td+41*tclk-0.25*tclk}
.csparam t_s2d={td+45*tclk}
.csparam t_mdac2={td+53*tclk}
.csparam t_mdac1={td+61*tclk}

* AIN0 at the bottom of the span, the unselected taps at 0 V
VAIN0 ain0_src 0 0.3
VAIN1 ain1_src 0 {ain_off}
VAIN2 ain2_src 0 {ain_off}
VAIN3 ain3_src 0 {ain_off}
RAIN0 ain0_src ain0 100k
RAIN1 ain1_src ain1 100k
RAIN2 ain2_src ain2 100k
RAIN3 ain3_src ain3 100k

* channel 0 at 400 S/s
VCH1 ch1 0 0
VCH0 ch0 0 0
.param rate_pin=0
.include macro.inc

.tran {tclk/8} {tstop}
.save v(ain0) v(ain0_src) v(xadc.xcore.xs2d.c3n) v(xadc.xcore.out1p) v(xadc.xcore.out1n)
+ v(xadc.xcore.out2p) v(xadc.xcore.out2n)

.control
run
rusage all

* c3n against the selected tap, a quarter clock before the early switch takes the sample
let pin_error = v(xadc.xcore.xs2d.c3n)-v(ain0)
let source_error = v(xadc.xcore.xs2d.c3n)-v(ain0_src)
meas tran c3n_pin find pin_error at=$&t_track
meas tran c3n_source find source_error at=$&t_track
let c3n_pin_signed_lsb = c3n_pin / lsb
let c3n_source_signed_lsb = c3n_source / lsb
let c3n_pin_lsb = abs(c3n_pin_signed_lsb)
let c3n_source_lsb = abs(c3n_source_signed_lsb)
echo "c3n_pin_signed_lsb = $&c3n_pin_signed_lsb"
echo "c3n_source_signed_lsb = $&c3n_source_signed_lsb"
echo "c3n_pin_lsb = $&c3n_pin_lsb"
echo "c3n_source_lsb = $&c3n_source_lsb"

* Each slope is the difference of the mean output over the two halves of clocks 3 to 6 of the amplify
* phase, which stops at clock 7 before the next stage opens its top plate and its comparators strobe.
* A hold lasts eight clocks, and the drift is divided by the gain from the input (1, 2 and 4).
let out1 = v(xadc.xcore.out1p)-v(xadc.xcore.out1n)
let out2 = v(xadc.xcore.out2p)-v(xadc.xcore.out2n)

* S2D island, phase 1
let t0 = t_s2d
let t1 = t_s2d+2*tclk
let t2 = t_s2d+4*tclk
meas tran s2d_first avg out1 from=$&t0 to=$&t1
meas tran s2d_second avg out1 from=$&t1 to=$&t2
meas tran s2d_output find out1 at=$&t2
let s2d_hold_signed_lsb = (s2d_second-s2d_first)/2*8/lsb
let s2d_hold_lsb = abs(s2d_hold_signed_lsb)
let s2d_output_mv = 1000*s2d_output
echo "s2d_output_mv = $&s2d_output_mv"
echo "s2d_hold_signed_lsb = $&s2d_hold_signed_lsb"
echo "s2d_hold_lsb = $&s2d_hold_lsb"

* MDAC2, phase 2
let t0 = t_mdac2
let t1 = t_mdac2+2*tclk
let t2 = t_mdac2+4*tclk
meas tran mdac2_first avg out2 from=$&t0 to=$&t1
meas tran mdac2_second avg out2 from=$&t1 to=$&t2
meas tran mdac2_output find out2 at=$&t2
let mdac2_hold_signed_lsb = (mdac2_second-mdac2_first)/2*8/lsb/2
let mdac2_hold_lsb = abs(mdac2_hold_signed_lsb)
let mdac2_output_mv = 1000*mdac2_output
echo "mdac2_output_mv = $&mdac2_output_mv"
echo "mdac2_hold_signed_lsb = $&mdac2_hold_signed_lsb"
echo "mdac2_hold_lsb = $&mdac2_hold_lsb"

* MDAC1, phase 3
let t0 = t_mdac1
let t1 = t_mdac1+2*tclk
let t2 = t_mdac1+4*tclk
meas tran mdac1_first avg out1 from=$&t0 to=$&t1
meas tran mdac1_second avg out1 from=$&t1 to=$&t2
meas tran mdac1_output find out1 at=$&t2
let mdac1_hold_signed_lsb = (mdac1_second-mdac1_first)/2*8/lsb/4
let mdac1_hold_lsb = abs(mdac1_hold_signed_lsb)
let mdac1_output_mv = 1000*mdac1_output
echo "mdac1_output_mv = $&mdac1_output_mv"
echo "mdac1_hold_signed_lsb = $&mdac1_hold_signed_lsb"
echo "mdac1_hold_lsb = $&mdac1_hold_lsb"

wrdata holds.txt out1 out2 v(xadc.xcore.xs2d.c3n) v(ain0)
.endc
.end
