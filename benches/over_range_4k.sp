over_range_4k: channel 0 at 4 kS/s with the other taps at 0 V and at AVDD

.param tclk=3.90625u
.param rate_pin=1
.include over_range.inc
.end
