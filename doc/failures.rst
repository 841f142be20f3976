Design failures
===============

Each entry is a failure met while designing savcyc, with its cause and the fix that went in.

Control logic hangs ngspice after wake-up
-----------------------------------------

The first whole-macro transients stopped advancing at the CLK edge where the logic left sleep, with
ngspice at full load, and the same logic ran cleanly in Icarus alone. Which edge it hung on changed from
run to run with the set of outputs that switched. The cause is in ngspice's Icarus shim, which holds each
port of the co-simulated module in one 32-bit word: our 44-bit output vector had bits above 31 that the
shim's change loop never clears, so it spins when one of them toggles. The d_cosim shell now splits the
outputs into a 32-bit and a 12-bit port, in the same bit order, so the netlist did not change.

OTA gain short of 70 dB with a plain folded cascode
---------------------------------------------------

With plain NMOS cascodes the folded cascode reached only about 61 dB, because the kit's NMOS has a gm/gds
near 30 at L = 2 um and still under 60 at L = 8 um. Each NMOS cascode now has a one-unit gain booster that
holds its sink drain at the tail cascode's source, which gives 80 dB at tt within the same 1.0 uA.

CMFB pulled off at 400 S/s and 85 C
-----------------------------------

With Cs = Cc/4 = 25 fF and transmission gates on vbn and vcmfb, the output common mode settled 54 mV off
VCM at the fast corner at 400 S/s. The off switches on vcmfb leak about as much charge in a 39 us clock as
a 25 fF refresh puts back, and a PMOS drain junction to the AVDD well adds to it. Cs is now 100 fF, and the
switches on vbn and vcmfb are minimum NMOS alone, with the vcmfb reset stacked. The error after refresh is
now 3.9 mV or less at every corner and both rates.

Bias reference starved at the fast corner
-----------------------------------------

A plain diode-connected unit NMOS setting vbn sat at Vds = 36 mV at ff, 85 C and 400 S/s, under two
thermal voltages, so the cascoded unit sinks in the OTAs carried 38% more than the PMOS side and the
output common mode moved by 30 mV. The reference unit is now cascoded to the vbncas level and read through
a short-channel follower, so the sinks in the OTAs see the same drain voltage as the reference.

rhigh spread too wide for the beta multiplier
---------------------------------------------

The first bias core used rhigh, whose value moves by about 2x between ss at 0 C and ff at 85 C, so the unit
current moved far past 30%. The core now uses rppd (about 1.2x over the same range), and the K device is one
wide finger, whose narrow-width threshold step partly cancels the PTAT rise. The unit current now stays
within -15% and +26% of typical.

Wide fingers do not copy unit fingers
-------------------------------------

A single 9 um NMOS finger carried 2.4 times (tt) to 3.5 times (ss) the current per width of 1 um fingers,
and a wide PMOS finger 0.77 times. Every current device is now built from unit-width fingers (ng = k), so
the OTA currents copy the bias generator's unit devices.

Comparator threshold collapsed to 17 mV
---------------------------------------

The threshold-select transmission gates could not hold the threshold pair's gates during a decision, and
the pair's drains kicked the gates through Cgd, so the comparator tripped at about 17 mV instead of 75 mV.
A 0.5 pF MIM hold capacitor on each internal threshold gate fixed it: the trip point is 74.98 mV against
a 74.92 mV ladder step.

Comparator hysteresis from its SR latch
---------------------------------------

With the SR latch loading the StrongARM's output nodes directly, a decision depended on the previous one,
and a 1 mV input could fail. Inverters now isolate the latch from the regeneration nodes.

Timestep too small at the comparator's clock edge
-------------------------------------------------

About one mismatch sample in 30 stopped with ngspice's timestep-too-small error at the strobe, and sign-off
voids such a run. Wire loads on every small internal node of the comparator stopped it (no failure in 210
test transients and the 30-sample run).

Measurement sweep landing on exact transitions
----------------------------------------------

The first sweep of the correction test put levels at exact multiples of the LSB, where floating point
rounds the ideal code either way, and reported ten false errors. The sweep now starts 0.37 of a step in,
so no level lies on a transition.

Shim error on a rejected timepoint
----------------------------------

With the logic's time precision at 1 ps, ngspice stepped back by about a nanosecond after a rejected
timepoint and the Icarus shim printed an error for each such step, which voids the run. The logic has no
delays, so its time precision went to 100 ns, where a step back of less than that is not reported. That
tick made the logic answer late, and it is now 1 ns (see below).

OTA open loop in the non-overlap clock
--------------------------------------

In clock 0 after an amplify phase the feedback and DAC switches are already open and the unity-feedback
switch is not yet closed, so the OTA ran open loop and swung to about -0.8 V differential within half a
clock before recovering in clock 1. It did no harm to the sampled charge, since the other stage's top plate
had floated at clock 7, but the swing drove junctions towards forward bias and broke the transient at some
corners. Both output shorts were then on in every clock 0 as well. Clock 0 is gone now (see "Nodes floating
for a clock at 400 S/s" below), and the short ends at the rising edge that starts the amplify phase, about
10 ns before the feedback switch closes.

Whole-macro transient stops with timestep too small
---------------------------------------------------

With ngspice's default tolerances the whole macro stopped with timestep too small at a CLK edge (trouble at
VREFP, or a cause unrecorded), at 263 us at tt with gear and at 7 us at ss and ff with trap. Gear with
reltol = 3e-4 ran past those points and through convert_4k at all three corners, and the project's benches
use it. It still stopped in five of the eight mismatch samples of convert_4k (between 0.35 and 2.16 ms)
and in convert_400 at tt (5.12 ms).

Each stop comes right at or just after a CLK edge that the solver reached by one long step (up to an
eighth of a clock), and once that timepoint fails Newton no shorter step recovers. The kit's MOS models
are compiled Verilog-A without voltage limiting, and as far as we read ngspice's code such a device
restarts a rejected timepoint from the failed iterate, so a wild iterate is not forgotten. The stops are
also chaotic. Sample 3 with a maximum step of a 32nd of a clock stopped at 6.13 us, but the same deck ran
through with any small change (0.5 fF on a level shifter node, one ladder resistor ideal, trap), and one
such change stopped at 2.04 ms instead. Options alone never cured one.

The whole-macro benches now hold a pulse source on a resistor whose corners put a breakpoint 20 ns ahead
of every CLK edge, so every edge is reached by steps of a few ns. On the first drawn core, sample 3 then
ran through (50,000 timepoints for 558 clocks, against 80,000 with a first source that had four corners a
half clock), and with that first source samples 1 and 2 and convert_400 at tt ran through as well. The
cost is about 90 accepted timepoints a clock, against about 70 before. On the mirrored core, though,
convert_4k still stopped at tt (2.11 ms), at ss (0.32 ms) and in samples 3 and 6 (0.36 and 0.29 ms), with
the cause unrecorded. Every one of these stops came at the falling CLK edge in clock 0 of phase 5, 6 or
7, where the comparator strobes fall and the four level shifters on AVDD flip. The shifters' latch and
stack nodes carried 0.5 fF or nothing, so they now carry 1 fF (shift, shift_b) and 0.5 fF (dn1, dn2) as
estimated wire loads, as the comparator's own nodes do. Three of those decks (ss, samples 3 and 6) then ran past the points
where they had stopped. In the CI run that followed, though, sample 4 and sample 7 of convert_4k still
stopped at falling CLK edges where a strobe switches (0.289 and 0.918 ms), convert_400 at ss at a strobe
edge (3.52 ms), and convert_400 at tt 4.4 us after the second CLK edge, while the macro wakes (63 us). So
the level shifters were one source of these stops, not the only one, and the stops at the strobe edges are
not cured yet.

Clock input buffer too weak for the kit-cell logic
--------------------------------------------------

Sized for 30 fF, the drivers cell took about 20 ns to swing the 0.2 pF of clock pins of the 69 kit-cell
flops and sat near mid-rail long enough for the wake-up synchroniser to race through one edge early.
The synthesis script now puts a kit buffer (sg13g2_buf_8) at the clock root, where the place-and-route
flow will build its clock tree.

Whole-macro transient far slower than planned
---------------------------------------------

The plan expected about 20 s of ngspice a conversion. With about 600 PSP transistors the transient takes
about 40 timepoints at every CLK edge and 3 to 8 s a clock, which is 4 to 8 minutes a conversion. The
drivers cell went from 14 stacked devices to 4, and the CI convert benches hold one DC level a channel
(the span ends and 127.15 and 128.85 LSB), while the sixteen-level sweep is a make target.

Whole-macro operating point with the logic unknown
--------------------------------------------------

ngspice starts every d_cosim output at 0 before the logic has run, and the logic's sleep output was 0 for
awake, so every operating point of the whole macro was taken with the bias on and every switch open. The
summing nodes and the comparator latches then had no defined state, and at the slow corner the operating
point and its transient fallback both failed (NaN on most nodes). The co-simulation shell now carries
awake on that bit and the bridge swaps the levels, so a 0 parks the macro, and the logic holds awake low
whenever RST_N or PD is asserted, without waiting for a clock edge.

Level shifter stops the operating point at the slow corner
----------------------------------------------------------

The first level shifter to AVDD had a series PMOS on each input above its cross-coupled pull-ups. With it
the whole macro's operating point at ss, 0 C failed even through the transient fallback, while the same
deck without the shifters converged. A plain cross-coupled shifter with narrow, long pull-ups converged,
and its stacked NMOS pull-downs still win with DVDD 0.24 V below AVDD.

Follower loop of the bias generator at 41 degrees
-------------------------------------------------

The return ratio of the vbn follower in bias_gen, measured at a replica's gate with the real loads, gave
only 41 to 43 degrees of phase margin at 4 kS/s, with its crossover near 660 kHz. Ten times the follower
current did not help, so the vbn pole is not what limits it. XCF, which ties d1 to vbn, is now 16 um
square instead of 7 um, which gave 64.5 degrees at ss and 66.7 degrees at tt.

Gain-booster loops at 37 degrees
--------------------------------

The boosters' loops in ota_fc cross near 15 MHz, where the booster output (boostn, boostp) carried only
about 1 fF against the mirror node and the sink's gate load, so they had 37 to 39 degrees of phase margin
at 4 kS/s on the schematic and 53.6 to 55.1 degrees on the first drawn core. A 4.4 um square cap_cmim
(about 30 fF) from each booster output to AVSS is now in ota_fc and drawn in the core, and the loops
show 72.3 (tt) and 73.0 (ff) degrees on the extracted core (signoff sim local_loops). The capacitors'
top plates sit on AVSS, since with them on the booster outputs the operating point of ota_loop at ss did
not converge.

Power bench stops at the first clock edges
------------------------------------------

With the logic as 380 kit cells on transistors, the power transient stopped with timestep too small at the
second rising CLK edge (5.86 us). Options did not move it (gear or trap, reltol from 1e-3 to 1e-4, itl4 of
5 and 40, gmin, rshunt), nor did ideal resistors for every rhigh and rppd, holding the macro asleep, or
cutting the logic from the analog core. It passed with the logic's clock held.

The first point ngspice tried after that edge was 14 ns later, so it had dropped the breakpoint at the
end of the 2 ns rise and took the whole edge in one step. The kit-cell clock tree then has to switch
inside one Newton solve, and the OSDI MOS model has no voltage limiting. A probe compiled with OpenVAF
that reports any node outside -0.5 to 1.8 V at every iterate showed the CLK buffer's first stage at
-4.4 V, the clock root and every flop's clkneg near -9.7 V, internal flop nodes at +19 V and +114 V, and
then logic nodes up to 1e6 V and nan. Every retry starts from that nan iterate, so no shorter step clears
it. The node that ngspice names (vrefp, vrefn or vcm) is only the first nan in the matrix order. Wire loads
on all 384 logic nets did not help. A breakpoint 20 ns ahead of each edge passed the second edge and
failed at the third, on a 0.8 ns step while CLK crossed the buffer's threshold.

The bench now holds a pulse source on a resistor whose corners fall 0.4, 0.7, 1.0 and 1.3 ns into every
CLK edge, rising and falling, so every step through the threshold is about 0.1 ns. With it the first 11 us
(three rising edges) ran through at tt, and in the CI run the whole bench ran through at tt and gave
3.66 uW. It took 59 of its 60 minutes, so the bench is now the longest run of CI.

Lumped wire loads removed with the drawn core
---------------------------------------------

LVS refuses the cparasitic wire loads in a drawn cell's schematic, so they left ota_fc, cmfb_sc and
mdac_core. Any bench that still simulates mdac_core as a schematic now runs it without wire capacitance,
which made the operating points harder (the ota_loop operating point took three times the iterations).
Every configuration now takes mdac_core as extracted (parasitics = "c"), where the folding nodes carry
16 to 22 fF and the summing nodes about 28 fF.

Residue offset of the first drawn core
--------------------------------------

On the first drawn core the residue error rose from 0.044 to 0.095 LSB on the schematic to 0.224 (tt),
0.257 (ss) and 0.349 (ff) on the extracted core, with about 0.25 LSB of offset at Vin = 0. The n and p
halves had not been routed as mirror images, and their outputs, folding nodes and sinks differed by 2 to
6 fF, with clock wires coupling to one output only (ufb 2.1 fF to outp against 0.3 fF to outn). Averaging
every n/p coupling in a copy of that extracted netlist brought ff to 0.131 LSB. The core is now drawn
as one half mirrored onto the other with its nets swapped, and every pair matches within 0.02 fF. A first
mirrored version put ufb_b on the track just under the input row, where 0.3 fF into the input gates gave
0.292 LSB at ss, so that track now carries AVSS. The residue error is now 0.174 (ff), 0.188 (tt) and 0.199
LSB (ss) from signoff sim residue on the extracted core. Most of what remains is a gain term from 0.25 fF
between each output and its own summing node inside the unity-feedback switch. The bench reads the
residue at the 50% point of the unity-feedback edge, which the edge itself still disturbs. Read 5 ns
earlier, the same runs give 0.08 to 0.11 LSB.

Operating point of the loop bench at ss
---------------------------------------

With the booster capacitors on the extracted core, the local_loops operating point at ss, 0 C no longer
converged (gmin and source stepping failed, and the transient fallback stopped with timestep too small),
and more gmin or source steps did not help. The S2D is part of that bench, and with its top plates held
in sleep (below) the operating point converges and the bench gives 73.0 (boosters) and 63.5 degrees
(follower) at ss.

S2D top plates floating in sleep
--------------------------------

At ss, 0 C the whole-macro operating point found no solution by gmin or source stepping and came from
ngspice's transient fallback, and at ss, 0 C with AVDD = 1.32 V and DVDD = 1.08 V even that failed, with
every AVDD net at nan. In sleep every S2D control is low, so each top plate (topp, topn) is held only by
its capacitors and four off switches, about 0.06 pS in all, below ngspice's gmin. Adding 1 Tohm to ground
on the nodes of one block at a time found it, and only both top plates together were needed. Two
minimum NMOS from each top plate to VCM, on whenever the top-plate switch is open, now hold the plates
at VCM in sleep, and the operating point converges by gmin stepping at both corners. Sleep at ff rose from
30.53 to 30.81 nA, from the VCM pin, because the held-off top-plate switch now sees VCM on its drain.

Codes at 400 S/s off by 2 LSB at the fast corner
------------------------------------------------

In the CI run with the S2D top-plate hold devices, the level shifters' wire loads and the mirrored core,
convert_400 at ff, 85 C read 0 LSB as 1, 3.85 LSB as 5 and 252.15 LSB as 251, a 2 LSB error at the bottom
of the span. The previous CI run read every level within 1 LSB at this corner, and convert_4k at ff in
the same run is within 1 LSB, so the error grows with the tenfold longer phases.

Runs of the first 51 clocks of that deck, with the S2D and OTA1 nodes saved, traced most of it to the first
transfer. OTA1's output settles at -297.80 mV for AIN0 = 0.3 V, 2.2 mV (0.94 LSB) short of -300 mV, against
-299.01 mV in the same deck at 4 kS/s and ff and -299.33 mV at 400 S/s and tt. The codes are further off
than this share, so the later amplifications add to it, and that part was not traced. Two causes of the
transfer's share were found.

- OTA1's gain at the 400 S/s bias at ff, 85 C. The summing nodes sit 0.29 mV apart while the output holds
  -298 mV, an open-loop gain of about 60 dB, against 74 dB at 4 kS/s at ff and 77 dB at 400 S/s at tt.
  With the S2D's feedback factor of about one half that alone costs about 0.6 mV.
- Leakage while the S2D floats. In clock 0 of the transfer phase (39 us at 400 S/s) the tap switches are
  open and the transfer switches not yet closed, so C3n's bottom plate (c3n) and both top plates float.
  The tap PMOS, with their wells at AVDD, leak about 36 pA into c3n (46 pA from every device on the node,
  from an operating point of the S2D alone at ff, 85 C), which lifts c3n by 30 to 40 mV and the n-side top
  plate with it. The p-side plate is held by C3p, whose bottom plate is VCM, so the two plates part by
  about 28 mV and the off switches from the plates to VCM then leak unequally.

Tried in that deck, without committing: every S2D switch on a floating node at 0.15 um (tap, transfer and
tracking switches) gave -298.09 mV, and a dummy tap mux on C3p's bottom plate, so that both sides float
and leak alike, gave -297.95 mV. Both move the transfer by less than 0.15 LSB, so the open-loop gain at
the low bias is the larger part, and a cure needs OTA1's gain at 400 S/s raised in the drawn core. The cure that followed is in
"Span-end error at the 400 S/s bias" below.

Co-simulated logic answering up to 100 ns late
----------------------------------------------

The strobe-edge stops that remained after the level shifters' loads (mismatch samples 4 and 7 of
convert_4k at 0.289 and 0.918 ms, convert_400 at ss at 3.52 ms) came 25 to 55 ns after a falling CLK edge,
with every analog node still. Saved waveforms showed that the strobe had not yet switched, and the last
steps were the 0.33 ns cuts that d_cosim makes when the logic's output lies in the past. Icarus runs only
once ngspice has passed the next tick of the logic's time precision after an input, which was 100 ns, and
then reports its outputs at the input's time, behind the step that ngspice has just taken. The cuts that
follow could not place their breakpoint and drove the step to 1e-19 s. A larger d_cosim delay (150 ns)
only moved the stops to 24 ns after the delayed output, and a 10 ns tick stopped at 6.2 us.

With a 1 ns tick the three stopped decks ran through (samples 4 and 7 with 1 LSB, 44,700 and 44,900
timepoints against about 50,000 before; convert_400 at ss with 1 LSB, 46,400), and the shim reported no
step back of more than a tick. The logic's precision is now 1 ns.

Newton failure while the bias starts at 400 S/s
-----------------------------------------------

convert_400 at tt stopped 4.4 us after the wake edge (63 us), in every variant of the tick and the d_cosim
delay. There OTA2's outputs fall by about 0.3 V in their common mode while bias_gen starts, and ngspice
had taken steps of 0.25 to 0.5 us through that slope before the step that failed. A maximum step of 0.25
us, or reltol 1e-4, carried the deck past it. The whole-macro decks now hold a second pacing source with
corners every 0.1 us or closer for the first 100 us after the wake edge, which costs a few hundred
timepoints at either rate.

Characterisation decks without an operating point
-------------------------------------------------

The model bench's first gain deck held a spare core with every CMFB switch open, and its operating point
failed, since vcmfb then has no DC path. The gain decks now keep the CMFB capacitors charging. With every
analysis of the characterisation in one deck, the AC operating point at ss, 0 C was not found after the
DC sweeps, so each rate and each group of figures is now a run of its own, and every operating point of
the final runs at the three corners converged without ngspice's transient fallback.

Power transient too slow on the flow's netlist
----------------------------------------------

The OpenROAD flow's netlist after its clock tree holds 603 kit cells (4692 transistors): 504 from the
flow's area-mode synthesis, 53 port buffers, 21 clock buffers, 12 dummy clock loads and 7 hold buffers.
The separate Yosys synthesis that the power bench used gives 374 cells (4096 transistors). With the flow's
netlist the power transient at tt ran past its 60-minute limit in `signoff sim` and gave no value, since
every Newton iteration loads every kit-cell transistor. The power bench and the gate-level logic bench
therefore still take the Yosys netlist with a buf_8 at the clock root, the flow is run and judged on its
own (logic_flow), and the difference stands in signoff/pending.

Logic not found from a path with capitals
-----------------------------------------

model_agreement wrote the macro's d_cosim model line with the absolute path of the logic's vvp file. In
the CI run the clone sat in a temporary folder with capitals in its name, ngspice lower-cased the string
of the .model line, d_cosim could not open the file, and the logic never ran: no VALID, no codes, and no
value at any corner. The bench now links the file into its run folder under a lower-case name, as signoff
does for the decks, and a test checks that from a folder with capitals. Run again by `signoff sim` from a
clone under /tmp/AgreeCheck_X it gave 1 (tt), 1 (ss) and 0 LSB (ff).

Nodes floating for a clock at 400 S/s
-------------------------------------

Every phase began with a whole clock of non-overlap (clock 0), in which c3n and the S2D's summing island
floated: 3.9 us at 4 kS/s and 39 us at 400 S/s, where leakage moved c3n by about 30 mV at ff, 85 C. The
sequencer now changes every phase's switches at its first CLK edge, and each switch driver closes its
switch about 10 ns after it opens the others (a weak 0.15u/8u NMOS into a 31 fF cap_cmim in its first
stage, no bias and no static path). driver_gap gave 9.3 (tt), 11.3 (ss) and 8.5 ns (ff), where the old
driver pair made before it broke by 0.07 to 0.18 ns. On the first 51 clocks of convert_400 at ff, 85 C
with DVDD at 1.08 V, OTA1's output before MDAC2 samples it moved only from -298.09 to -298.38 mV, and the
summing nodes stood 0.198 mV apart either way, so the float was a small part of the 400 S/s error. The
segment cost 13,385 accepted timepoints and 41,496 iterations against 12,416 and 37,372 before (8% and
11% more), and the power run at tt 17,804 timepoints against 16,284.

Unselected tap above DVDD pulls the sample
------------------------------------------

Each tap switch was one transmission gate whose PMOS gate sat at DVDD. A tap at AVDD (1.32 V) with DVDD at
1.08 V kept that PMOS on, and a tap at 0 V leaked through its NMOS at Vgs = 0. On the landed tree the new
over-range bench (channel 0 at 2.5 and 253.5 LSB, the other taps at 0 V and then at AVDD, ff, 85 C,
AVDD 1.32 V, DVDD 1.08 V) read 251 for 253.5 LSB with the taps at 0 V and 82 for 2.5 LSB with them at AVDD
at 4 kS/s (80 LSB), and at 400 S/s the run stopped with timestep too small at ain0 at 10.46 ms. Each tap is
now a T-switch whose middle node is held at VCM while it is off, with a 0.15u/0.5u outer PMOS. The same
bench then read within 1 LSB at both rates (signoff sim, 0 LSB at 4 kS/s, 1 LSB at 400 S/s before the
400 S/s bias change).

Uneven leakage of the held S2D sample
-------------------------------------

With clock 0 gone the S2D island still holds its sample for eight clocks (312.5 us at 400 S/s), and
hold_leakage read a drift of 0.180 LSB over that hold at ff, 85 C with DVDD at 1.08 V on the landed tree,
against 0.1 LSB allowed. The cause is OTA1's early-switch PMOS (1u/0.13u in the drawn core, gate at DVDD),
which leaks 0.135 pA more on the side whose output sits at 0.75 V than on the side at 0.45 V. Two PMOS
replicas on trk_b, each from one top plate to the other side's C4 bottom plate, give both sides the same
leak, and the MDAC feedback PMOS went from 1u/0.13u to 2u/0.3u for the same reason on MDAC1's floating
bottom plates. hold_leakage then read 0.023 (S2D), 0.028 (MDAC2) and 0.012 LSB (MDAC1). A longer
early-switch PMOS in the drawn core would remove the cause, and is left for the next layout change.

Span-end error at the 400 S/s bias
----------------------------------

With the float and the leakage cured, convert_400 at ff, 85 C still read 0 LSB as 1, 3.85 LSB as 5 and
252.15 LSB as 251 (2 LSB), and with DVDD at 1.08 V it read 1 LSB. The characteriser's gain curve gives
75.9 dB at 0.3 V of output at 400 S/s there, and the model stays within 0.5 LSB at the span ends down to
60.5 dB, so the OTA's own DC gain is not the cause. In the macro, though, each MDAC's output at -300 mV
ended about 0.8 mV short, which reads as about 58 dB, and the error grew stage by stage to 2.06 mV (0.88
LSB) referred to the input after MDAC1 (hold_leakage at ff, 85 C, DVDD 1.08 V, outputs at the end of
clock 6). A pair A strobe on OTA1's output also left a lasting step of 2.6 mV there, which a settled
high-gain loop would not keep. The same figure was 1.42 mV with the 400 S/s bias at a fifth of the 4 kS/s
bias, 1.16 mV at a third, 1.03 mV at a half and 0.78 mV at 4 kS/s, so the OTAs at a tenth of the bias
and 85 C keep far less gain in the switched macro than in the DC sweep. We did not trace the mechanism
further (the gain boosters at the low bias are the first suspect). bias_gen now runs the 400 S/s bias at a
third, which costs about three times the OTA power of the old 400 S/s setting and leaves 4 kS/s as it was.
With it convert_400 read within 1 LSB at tt, ss and ff and at ff with DVDD at 1.08 V (signoff sim runs),
where 0 LSB now reads 0 and 252.15 LSB reads 252 at ff. 3.85 LSB still reads 4 at every corner, so the
transfer still sits early near the bottom of the span. The CI run recorded in the README then read
codes_400 at 1 LSB at tt, ss and ff, and the datasheet's 400 S/s code error and limits of use were
brought to that figure.

Residue bench at tt
-------------------

To give the residue bench an operating point from the asleep state, as the whole-macro decks have, it now
starts with bias_gen, the ladder, both cores and the comparators asleep and every switch open, and wakes a
quarter clock before its wait. In the CI run of this tree the ff and ss runs passed (0.167 and 0.186 LSB),
but the tt run stopped with timestep too small at vrefp 1.10 us in, just after the sleep source's 1 ns edge
turned the ladder on. The awake start of the bench, run again by ``signoff sim`` at tt on the same tree,
failed its operating point and its transient fallback, so the tt stop is not only the asleep start. The
cause is not traced; the bias_gen change of the same tree is the first suspect, and the row stands in
signoff/pending.
