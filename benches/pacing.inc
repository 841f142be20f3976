* pacing breakpoints for the whole-macro decks, which set td, tclk and twake (the CLK edge that wakes the logic)

* An edge reached by one long step could fail Newton, and then no shorter step recovered (timestep too
* small). These breakpoints 20 ns ahead of every CLK edge make each edge arrive by short steps.
VPACE pace 0 pulse(0 1 {td-20n} 20n {tclk/2-20n} 0 {tclk/2})
RPACE pace 0 1k

* While the bias starts, the OTA outputs slew by some 0.3 V in their common mode, and steps of half a
* microsecond there failed Newton at 400 S/s with no recovery. Corners every 0.1 us or closer for 100 us
* after the wake edge keep those steps short.
VWAKE wakepace 0 pulse(0 1 {twake-1u} 0.1u 0.1u 0.025u 0.25u 400)
RWAKE wakepace 0 1k
