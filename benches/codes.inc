* transient of the convert and over-range benches, which set tstop and ts2d, and the table of codes

.tran {tclk/8} {tstop}

.control
run
rusage all

* OTA1's output in the first S2D transfer (AIN0 at the bottom of the span) as MDAC2 samples it, an analog
* figure beside the codes. It is read just before MDAC2's top plate opens, because pair A's strobe half a
* clock later kicks the output and leaves it a few mV off after MDAC2 has taken its sample.
let s2d_out = 1000*(v(xadc.xcore.out1p)-v(xadc.xcore.out1n))
meas tran s2d_output_mv find s2d_out at=$&ts2d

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
