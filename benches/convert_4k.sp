convert_4k: DC codes on all four channels at 4 kS/s

.param tclk=3.90625u
.param rate_pin=1
.param conversions=8
.include convert.inc
.end
