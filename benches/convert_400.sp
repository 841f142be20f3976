convert_400: DC codes on all four channels at 400 S/s

.param tclk=39.0625u
.param rate_pin=0
.param conversions=8
.include convert.inc
.end
