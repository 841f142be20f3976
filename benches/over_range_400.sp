over_range_400: channel 0 at 400 S/s with the other taps at 0 V and at AVDD

.param tclk=39.0625u
.param rate_pin=0
.include over_range.inc
.end
