.. ----------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=====================
RFD2 Design Notes
=====================

Each note records a failure met while the divider was brought up, its cause
and its fix. Figures in sections 1 to 3 are schematic and those in section 4
extracted (the drawn core extracted, the other blocks schematic), from
ngspice runs through ``signoff sim`` or ``signoff run`` on
``signoff/divider.toml`` unless a note says otherwise.

1. Departures from the plan
===========================

1.1 Every current sink is sg13_hv_nmos
---------------------------------------

The plan keeps two bias lines, ``vbn`` for sg13_lv_nmos sinks and ``vbnh`` for
sg13_hv_nmos sinks. With pd high every sink is off and the levels collapse
toward vcc, so every sink drain in the divider rises above 1.5 V in power-down
(the mixer tail to about 2.9 V at 3.6 V). The emitters of the load pair, the
followers and both output-buffer tails sit above 1.5 V even when the divider
runs. Every sink is therefore sg13_hv_nmos on the one line ``vbnh``, and the
``vbn`` pin is gone from rfd_mixer, rfd_core, rfd_outbuf and rfd_bias. A sink
of N units is one device of ``w = N x 5 um``, ``l = 0.5 um`` and N fingers
of 5 um (the unit was 10 um until the core was drawn, note 4.2); the two
tails of the core are two such devices each. The design holds no sg13_lv device, so the plan's lv drain row in
power-down has nothing to judge.

1.2 Load output 0.71 V below vcc
---------------------------------

With 580 ohm collector loads ld sat 0.89 V below vcc, and the tail sink kept
only 0.23 V at slow_cold (levels testbench, tail_headroom row limit 0.25 V).
The loads were cut to 470 ohm. Once the feedback resistance rose to 413 ohm
and the pull-ups to 1.25 mA (note 2.7), ld sits 0.71 V below vcc at typical
and the feedback path drops 0.13 V. Over every corner at 3.0 and 3.6 V the
tail keeps 0.44 V (slow_cold, 3.0 V), the quad's largest forward
base-collector bias is 0.12 V (slow_hot, 3.6 V) and the lower pair's is
0.27 V (fast_cold, 3.0 V). The lower pair rose from 0.18 V because the three
level-shift followers a side (note 2.5) run at a third of the current
density, so their Vbe is smaller and lb sits higher.

1.3 Damping resistors carry no stability
----------------------------------------

The load's series damping resistors (87 ohm at the x end of each 326 ohm
feedback resistor) do not decide the inner loop's margin at this loop gain.
With them shorted the loop testbench reads 71.0 deg at fast_cold, 75.8 deg at
typical and 81.4 deg at slow_hot, against 71.6, 76.5 and 82.3 deg with them.
The planted fault that was to short them would fail nothing, so it was
dropped. The circuit fault that must move a figure of the model is a
different slip, built with the model.

1.4 Buffer currents below budget
---------------------------------

The input followers carry 2.8 mA each in place of 3.5 mA. A 277 ohm rppd
between each follower and its sink hides the sink's 57 fF drain from the
follower, so the follower current stays above 26% of its bias at 0 dBm and
46 GHz at every corner tried. Without that resistor it fell to 5% at typical.
The output stage runs 2.1 mA in the pre-amplifier and 6.0 mA in the output
pair, with 125 ohm loads. At 6 mA, 100 ohm loads would leave the collectors
only 0.30 V below vcc.

2. Failures and fixes
=====================

2.1 Output at fin at the fast, cold corner
------------------------------------------

At fast_cold, 30 GHz and 0 dBm the first cut did not divide: the output held a
DC offset of 113 mV with components at fin and 2fin (lock testbench, drift
7200 degrees, wide row). The loop had so much gain at fin and 2fin that a
mode at fin won over division. Capacitive degeneration of the lower pair
(2 kohm with 1 pF between split tails) removed the DC gain but not the mode,
and resistive degeneration (100 to 200 ohm) lost the 40.5 GHz, -10 dBm case at
slow_hot. The fix was an rppd of w = 2 um and l = 0.5 um in series with each
lower-pair base in rfd_shift (100 ohm at typical, written as 82 ohm in the
first cut's comments), which with the lower pair's input capacitance rolls
the loop off above fout. With it all twelve cases of a search over fast_cold, slow_hot,
slow_cold and typical divide (30, 38, 40.5 and 46 GHz). At 57 ohm the fast,
cold case still divides, at 120 ohm the slow, cold 46 GHz, 0 dBm case fails,
and at 147 ohm the 40.5 GHz, -10 dBm case fails at slow_hot, so the value
sits inside a window of about 2:1. The window is narrow for a pole that the
lower pair's own capacitance shares. Note 2.6 gives the mechanisms behind
this case and the resistor that replaced it.

2.2 Operating point lost at 3.6 V and 125 C
-------------------------------------------

The first lock testbench found the operating point, set a 2 mV ``.ic`` about
it and reset the circuit. At 3.6 V and 125 C the second operating point failed
in gmin stepping, with the npn13G2 self-heating network reporting NaN. The
imbalance is now a 20 uA current between ldp and ldn that flows during the
operating point and is gone 1 ps later. It holds ld 2.3 mV apart at typical,
and the operating point is found once.

2.3 Slow release from power-down
--------------------------------

After pd fell the divider drew no current for the rest of a 9 ns run. The
bench current charges about 3 pF of sink gates, and a 2 kohm, 1 pF filter on
the bias line slowed it further. The filter was removed. The bias line now
comes within 1% of its final value 19.8 to 23.9 ns after release over the
four corners at 3.6 V (pd testbench, ``bias_settle_ns``), and the supply
current within 1% about 29 ns after release at typical.

Power-down leaves the circuit exactly symmetric and ngspice has no noise, so
the pd testbench applies a start-up imbalance. A fixed kick at 20 ns came
while the bias line was still 2.2% low at typical. The testbench now first
runs a coarse transient with the input and the kick off, measures when the
bias line has settled, and applies the kick 1 ns after that in the fine run.
It stops with an error if the bias has not settled within 60 ns. In these
runs the divider in fact starts from the simulator's rounding 11 to 16.5 ns
after release, before the kick, so pd_release shows that the loop starts as
soon as it has gain, and the kick is a guard for a circuit that would not.

2.4 Level-shift follower Vce
----------------------------

With a 0.36 V collector drop, a level-shift follower would reach 1.5 V Vce at
125 C once ld swings 0.25 V below its rest. The drop is 0.55 V (180 ohm at
3 mA), bypassed by 1 pF. The stress testbench reads 1.22 V worst at
slow_hot, 3.6 V and 125 C while dividing. The planted fault
``tests/faults/shift_collector_on_vcc.patch`` puts the follower collectors on
vcc, and the same run then reads 1.71 V.

2.5 Mismatch samples stuck at fin with an offset
------------------------------------------------

With the lock row judged at every corner, 2 of 30 mismatch samples failed at
slow_hot (samples 6 and 12) and 1 at fast_cold (sample 16), at 40 GHz and
-10 dBm. The shortest run that shows it is sample 6 at slow_hot. Its
operating point, with the input off, holds ld 51 mV apart, and the level
shift adds 26 mV of its own, so lb sits 76 mV apart. Once the input runs, ld
settles near balance but lb keeps the shift's 25 mV. The quad chops that
static offset up to fin, ld then carries 145 mV peak-to-peak at fin and lb
60 mV peak-to-peak at fin, which compresses the lower pair, and the fin/2
mode never grows. The output holds 158 mV peak-to-peak at fin and a DC
offset.

The cause is the kit's HBT mismatch at high current density. The kit draws
each npn13G2 instance's emitter area with a 10% standard deviation, and the
area also scales its series resistances. A single Nx=1 follower at 1.5 mA
runs deep in the ohmic region, so the draw moves its Vbe by tens of
millivolts. The fix puts three followers a side in rfd_shift on the same
sinks, at 0.5 mA each. The offset falls by about the square root of three
from averaging and further from the lower density. All 30 samples now divide
at every corner (lock_mismatch, worst 0.71 deg at slow_cold, sample 17).
At -13 dBm, 3 dB below the specified power, 7 of 30 samples still fail at
slow_hot, so the mismatch margin at that corner is below 3 dB (run
``signoff sim signoff/divider.toml lock --corner slow_hot --at fin=40e9
--at pin=-13 --samples 30``).

2.6 Lower edge at the fast, cold corner
---------------------------------------

At fast_cold and 0 dBm three different ways of not dividing were met below
about 30 GHz, each in a lock run with ld and lb probed.

- A mode at fin with a DC offset (the first cut at 28.5 GHz). A DC
  difference on lb is chopped to fin, and fin on lb is chopped back to DC,
  so the pair DC and fin regenerates when the loop gain at DC times the gain
  at fin is high. Fast_cold has both, because gm is highest when cold and the
  poles are highest at the fast process.
- An output dominated by 3fin/2 (a variant with the lower pair AC-coupled, at
  25 GHz). ld carried 246 mV at 3fin/2 against 195 mV at fin/2, so the output
  crossed zero three times a period. This is the lower limit given in
  Section 1 of "Comparison of GaInP/GaAs HBT RFDs with resistive loads and
  shunt-shunt feedback active loads" (Wei, Meng, Chang, Huang, Microwave and
  Optical Technology Letters, 2008): the minimum operating frequency occurs
  when the 3/2 harmonic component is no longer suppressed by the low-pass
  filter.
- An unlocked pair near fin/2 (a variant with more transimpedance and the
  first cut's series resistor, at 27 GHz): components at 12.5 and 14 GHz
  in place of 13.5 GHz.

All three need loop gain well above fout at the fast process, cold. The cure
that worked is the resistor in series with each lower-pair base, now 141 ohm
(w = 2 um, l = 0.82 um). With the lower pair's diffusion capacitance, which
grows with gm, it makes a pole that falls as the corner gets colder, so it
removes the most gain where there is the most. With it the divider divides
at 27 GHz and 0 dBm at fast_cold. With 121 ohm (l = 0.67 um) the 27 GHz case
still runs unlocked. The price is sensitivity at slow_hot, 40.5 GHz: -14 dBm
divides with 121 ohm and not with 141 ohm.

2.7 Input margin at the slow, hot corner
----------------------------------------

The first cut needed about -11.5 dBm at 40.5 GHz at slow_hot. The threshold
follows VT divided by the loop gain at fout, as review finding G2 found. The
open testbench (``benches/open.sp``, loop opened at the level shift, quad
switched by a 0.4 V offset) reads the gain from the lower-pair drive to ld at
20.25 GHz as 9.4 dB on the first cut at slow_hot and 16.0 dB at fast_cold.
The transimpedance of the active load is the cheapest lever, because it
raises the gain without current. The feedback resistance went from 327 to
413 ohm, with pull-ups of 660 ohm in place of 810 ohm so that the feedback
path still drops only 0.13 V. The gain at 20.25 GHz is now 12.3 dB at
slow_hot, 15.7 dB at typical, 15.5 dB at slow_cold and 18.5 dB at fast_cold
(open testbench, schematic). Attempts recorded on the way, each with the lock
testbench at slow_hot, 40.5 GHz:

- A quad with one device a position in place of two lost about 2 dB, and
  three devices a position gained nothing. Two stay.
- A larger input coupling capacitor (250 fF in place of 150 fF) gained under
  0.2 dB.
- A 4 mA mixer tail in place of 3 mA, with the pull-ups resized, lost
  sensitivity and broke 46 GHz at slow_cold.
- A feedback resistance of about 480 ohm reached -14.5 dBm but split the
  locked state into a period-two pattern at slow_cold, 46 GHz, 0 dBm (the
  output crossings alternate 15 deg apart, a component at fin/4).

``make margins`` at commit ece2cbf finds the lowest dividing power at
slow_hot to be -14.0 dBm at 38 GHz and -13.5 dBm at 40.5 GHz, so the 3 dB
margin row holds there by 0.5 dB. The other corners reach -19.5 dBm or lower.

2.8 AC-coupled lower pair, tried and dropped
--------------------------------------------

Coupling the lower pair through a 384 fF cap_cmim, biased from the followers'
common mode through 2 kohm, removes every static offset ahead of the lower
pair and the loop's gain at DC, and with it the DC and fin mode of note 2.6.
It was dropped for two reasons. The capacitive divider with the lower pair's
input cost 1.7 dB of gain at 20 GHz at slow_hot. Worse, the dividing state at
0 dBm itself carries a DC difference on ld (28 mV at slow_cold, 40 GHz, on the
first cut). With the DC path cut, that component could not settle, and the
loop hunted at a few hundred megahertz (drift 37 deg at slow_cold, 40 GHz,
0 dBm). A shelf in place of the coupling (400 ohm across the capacitor, 185
to 400 ohm to the common mode) kept part of the hunting and lost more gain.

2.9 Forward base-collector bias while dividing
----------------------------------------------

The levels rows look at the input off. Dividing at 0 dBm the quad bases swing
0.39 V a side and the quad collectors dip by up to 0.3 V, so the quad's
base-collector junction reaches 0.64 V of forward bias (fast_cold, 30 GHz,
qbn against xp), and the lower pair's 0.40 V. A DC sweep of one npn13G2 at
0.4 mA of emitter current, with the base held and the collector lowered
(ngspice, the kit's typical HBT model, outside CI), shows what that costs: at
125 C the collector keeps 99.7% of its current at 0.6 V of forward bias,
99.3% at 0.7 V and 94% at 0.8 V; at 27 C and -40 C it keeps over 99.5% at
0.8 V. The charge that the junction stores is part of the same model, so the
division and swing rows of the same runs already include it. The project
rows on forward bias while dividing therefore bound it at 0.7 V, taken from
the 0 dBm runs of the wide row at every corner and from the stress runs.

2.10 Gap in the 0 dBm band at the slow, cold corner
---------------------------------------------------

``make margins`` at commit ece2cbf finds the 0 dBm band at slow_cold to be
18.0 to 46.0 GHz and again 53.9 to 62.6 GHz. Between them the locked state
splits into the period-two pattern of note 2.7: at 46.4 GHz the drift is
20.8 deg and at 48.3 GHz 23.3 deg, with alternate output crossings about
15 deg apart, while 50.6 GHz divides again (0.6 deg). The wide row at 46 GHz
therefore holds less than 1% from the gap. The pattern appears as the loop
gain rises: with 379 ohm of feedback resistance and a 100 ohm series resistor
46 GHz read 0.89 deg, with 413 and 141 ohm 1.17 deg, and with about 480 ohm
45.8 deg. A lower feedback resistance gives back the sensitivity gained at
slow_hot (note 2.7), so the two pull against each other at this loop
bandwidth. Further attempts, each run with the lock testbench at slow_cold
46.4 and 48.3 GHz and 0 dBm, fast_cold 26 and 27 GHz and 0 dBm, and slow_hot
40.5 GHz at -14 dBm, and the best with 30 mismatch samples at slow_hot:

- Emitter degeneration of the lower pair with a bypass, the tail split into
  two 1.5 mA sinks with 50 ohm and 315 fF between them, closes the gap
  (0.15 and 0.16 deg). It loses 27 GHz at fast_cold (8539 deg), and in the
  mismatch samples the dividing state carries a DC difference on ld that
  cuts the output swing to 264 mVpp (drift 2.9 deg, sample 19).
- The same with 490 ohm of feedback and a 185 ohm series resistor closes the
  gap and divides at -14 dBm at slow_hot and at 26 GHz at fast_cold. In the
  mismatch samples at slow_hot, sample 24 divides with 82 mV of DC on ld and
  an output that never crosses zero, so lock_mismatch fails.
- 100 ohm of degeneration behaves like 50 ohm. 200 ohm brings the gap back
  (62 deg at 46.4 GHz).
- Three lower-pair devices a side divide at 26 GHz and at -14 dBm, but run
  unlocked at 46.4 GHz (1829 deg).

The design keeps 413 ohm without degeneration, whose mismatch samples keep
at least 368 mVpp of swing at slow_hot. The project row at 48.3 GHz keeps the
gap visible and stands in signoff/pending until the loop's gain at DC and
fin/4 can be cut without the DC difference that the dividing state then
carries.

3. Crossings
============

``make crossings`` at commit b2d5284 ran every testbench once at the four
combinations of the specified ranges that the sign-off corners leave out, and
wrote every figure to ``doc/crossings.rst``. The crossings are ss devices at
-40 C and 3.6 V, ff devices at 125 C and 3.0 V, ss devices with bcs
passives at -40 C and 3.0 V, and ff devices with wcs passives at 125 C and
3.0 V. Division at 38 and 40.5 GHz with -10 dBm and at 30 and 46 GHz with
0 dBm, swing, Vce, the kick, the loop's phase margin and power-down hold at
all four.

Two cases needed attention. The loop testbench could not find its operating
point at ff devices with wcs passives, 125 C and 3.0 V: gmin stepping, source
stepping and the transient operating point all failed. A 1 Tohm shunt on every
node (``option rshunt=1e12`` in that deck) lets it converge, and the margin
there is 73.5 deg. At ss devices with bcs passives, -40 C and 3.0 V the
lower pair's forward base-collector bias with the input off is 0.31 V,
over the project's 0.3 V bound. The low resistors lift ld while the input
follower's Vbe is at its coldest. At -40 C that bias costs the lower pair no
measurable current (note 2.9), and lowering ld by about 30 mV would cure it at
the cost of the quad's bias at slow_hot, so the case is listed in
signoff/pending (``crossing_lower_forward_bias``) rather than mended in this
step.

``make crossings`` on the kept circuit (commit c32fdb2, extracted core)
holds every division, swing, Vce, kick and power-down figure at all four
crossings, and the lower pair's forward bias at ss devices with bcs passives
is 0.324 V. The loop testbench now fails its operating point at both ff
crossings (125 C, 3.0 V, with bcs and with wcs passives), so the phase
margin there is not judged; it is 79.5 deg and 86.0 deg at the two ss
crossings. Each setting tried in that deck, run on the failing folders and
on the slow_hot corner's, fails somewhere (``ngspice -b`` on the run decks,
one run each):

=====================================  ========  =============  ===========
Setting                                slow_hot  ff, bcs pass.  ff, wcs pass.
=====================================  ========  =============  ===========
rshunt 1e12 (the deck as committed)    solves    fails          fails
rshunt 1e11                            solves    solves         fails
rshunt 1e10                            fails     solves         solves
rshunt 1e12, gmin 1e-13 or 1e-14       not run   fails          fails
rshunt 1e12, gmin 1e-15                not run   solves         fails
rshunt 1e12, noopiter                  not run   fails          fails
rshunt 1e12, itl1 500                  solves    fails          fails
rshunt 1e12, itl1 1000, gminsteps 20   fails     fails          fails
rshunt 1e12, gmin 1e-14, noopiter      not run   fails          fails
=====================================  ========  =============  ===========

The deck keeps rshunt 1e12, which solves the four sign-off corners (CI at
commit a759a60), and where a solved run exists the figures moved by under
1e-3 deg between settings. A deck run by signoff cannot retry a point
without leaving ngspice's error lines in its log, so the cure is an
operating point that does not start from scratch at each AC run, which is
not built; the two crossings stood in signoff/pending.

With the servo of note 9.2 the deck solved at both ff crossings: ``make
crossings`` at commit 57e7b9f (extracted core) gave a phase margin of
82.9 deg at 125 C with bcs passives and 77.2 deg with wcs passives. The deck
and its rshunt were unchanged, so the convergence was not mended but had
moved with the circuit, and with the servo of note 9.7 it failed again at
125 C with bcs passives (``make crossings`` at commit 0dbba83; 77.2 deg
with wcs passives). rshunt 1e11, which solved the model AC deck of note 5.5,
does not solve it (the crossing's run deck run again outside signoff), and
the crossing stands in signoff/pending again
(``crossing_loop_operating_point``).

4. The drawn core
=================

``layout/rfd_core.py`` draws rfd_core (``make layout``); its floor plan and
the matching it keeps are stated at the top of the script and beside the
code that draws each part. In short: the quad is a 2 by 4 array of the kit's
npn13G2 cell in which the two devices of each position mirror through the
array's centre (common centroid), the two rows face their collectors into
one channel, the lower pair is one row in ABBA order under the quad's
emitter columns, and every p net on the left has its n partner mirrored on
the right. The core covers 1996 um2 (1779 um2 before the lb pins moved to its sides, 1654 um2 on the first cut). The figures in this section are extracted unless a line says
schematic.

4.1 Changes that drawing forced
-------------------------------

- The damping resistor was 0.4 um long; the kit's rppd PCell draws 0.5 um at
  the least. It is now 0.5 um. The first drawing kept the series pair at
  412.5 ohm with a 2.15 um feedback resistor (ngspice operating point of
  both pairs), which the redrawn core keeps (note 7.4).
- Each tail sink is two PCell instances, one a side of the axis, and the
  schematic lists the same two instances, so that LVS compares like with
  like.
- The wire loads of rfd_mixer and rfd_load are gone: the extracted netlist
  carries the wiring.

4.2 The first extraction lost 5 dB at the slow, hot corner
----------------------------------------------------------

The first layout passed DRC and LVS, but core_lock failed at slow_hot: no
division at 38 to 40.5 GHz and -10 dBm (``signoff run signoff/core.toml``).
The lowest dividing power at 40.5 GHz at slow_hot was about -8.5 dBm on the
extracted netlist and -14.5 dBm with every wiring capacitor removed from the
same netlist, both from the lock testbench. No record is kept of the edited
netlists or of the commands that ran them. Two causes were found by removing
groups of capacitors:

- Coupling between the two nets of a pair. The partner tracks ran 0.4 um
  apart: ep to en 3.5 fF, xp to xn 2.6 fF, lbp to lbn 2.8 fF and qbp to qbn
  5.7 fF. A capacitor between partners loads each side twice for a
  differential signal. Removing the loop nets' couplings (ep, x, lb) gave
  back about 3 dB; the qb coupling, which loads the input buffer rather than
  the loop, made no difference to the threshold.
- The tail node's wiring, 33 fF, most of it in the sink PCells' own Metal1
  strips beside their sources and gates. Removing it gave back about 2.5 dB:
  the lower pair's common emitter swings at fin while it divides, and that
  capacitance takes current from the pair.

Fixes:

- The x tracks now run 1.4 um apart, the ep and en ties 1.3 um apart, and
  the lb tracks 1.4 um apart, each only as long as its taps need. The
  couplings fell to 1.3, 1.2 and 0.6 fF.
- The bias unit is now 5 um wide in place of 10 um (rfd_bias and every sink).
  A DC sweep of one hv nmos at ss and -40 C (ngspice, outside CI) shows the
  half-width unit at 100 uA giving 81.4 uA at 0.25 V of drain against
  83.2 uA for the full-width one, so the headroom is nearly unchanged, while
  every sink's drain junction and strip capacitance halves. The tail's
  wiring is now 20.5 fF.

With both, slow_hot divides at 40.5 GHz down to -14 dBm (lock testbench,
``signoff sim``), better than the schematic's -13.5 dBm before the change;
note 4.3 then gave part of it back.

4.3 The lower edge at the fast, cold corner moved up
----------------------------------------------------

The lighter tail raised the loop's gain at every corner, and the full
sign-off then failed margin_low: at fast_cold, 27 GHz and 0 dBm the loop ran
as an unlocked pair of tones at 16.5 and 10.5 GHz (drift 8796 deg); the edge
lay between 27.75 and 28 GHz. The open testbench shows why: at fast_cold the
loop's gain is flat, 19.1 dB at 13.5 GHz and 18.0 dB at 25.3 GHz, so a pair
of tones that sum to fin finds as much gain as fin/2 itself. Attempts, each
with the lock testbench at fast_cold, 27 GHz, 0 dBm and at slow_hot,
40.5 GHz, -13 dBm:

- 170 ohm in series with each lower-pair base: still unlocked at 27 GHz
  (6840 deg); divides at -13 dBm.
- 200 ohm: divides at 27 GHz, but slow_hot no longer divides at -13 dBm.
- 183 ohm: divides at 27 GHz (0.07 deg) and at -13 dBm (0.04 deg); 26 GHz
  runs unlocked. The 30 mismatch samples' worst at slow_hot (sample 9) went
  from 0.99 to 1.70 deg.

The design keeps 183 ohm. The two margin rows now pull against each other
through this resistor, and neither has much to spare.

4.4 The gap at the slow, cold corner closed
-------------------------------------------

On the extracted core the period-two pattern of note 2.10 is gone:
48.3 GHz at slow_cold and 0 dBm divides with 0.77 deg of drift and 46 GHz
with 0.80 deg (``make signoff`` at commit 3343fe3), so that row left
signoff/pending.

4.5 Crossings and margins on the extracted core
-----------------------------------------------

``make crossings`` at commit bab36a6 ran every testbench again at the four
crossings with the extracted core. Everything that held on the schematic
holds; the loop's phase margin is 76.8 deg or more. The lower pair's forward
bias with the input off at ss devices with bcs passives, -40 C and 3.0 V is
0.32 V in place of 0.31 V, still over the project's 0.3 V bound, and stays in
signoff/pending (``crossing_lower_forward_bias``).

``make margins`` at commit 5b4f3dc finds the lowest dividing power at
slow_hot to be -13.5 dBm at 38 GHz and -12.5 dBm at 40.5 GHz, where -13 dBm
still divides with 288 mVpp of swing, just under the 300 mVpp that the
search counts. The fast_cold band at 0 dBm starts at 26.9 GHz. Both
project margin rows are therefore met with little to spare, while the
specification's rows keep 2.5 dB and 10%.

4.6 Smaller failures while drawing
----------------------------------

- The first DRC run (``signoff run signoff/core.toml --only drc,lvs``) found
  16 Metal2 spacing errors (M2.b): three single vias side by side on each
  resistor head left 0.1 um between their pads. One pad over a row of three
  vias mended it.
- The first LVS run found ten npn13G2 against eight and three nmos against
  two: the two mixer-tail halves each joined only their own two lower-pair
  emitters, so the tail was two nets. The drain stripes now run across the
  axis and join both halves.
- The lock and levels testbenches stopped with "no such vector ep": the
  extracted netlist is flat, so the mixer's inner nets are xmix_ep, xmix_en
  and xmix_tail inside the core, not xmix.ep. The probes, and the junction
  table of the measurement scripts with their tests, use the flat names.
- The collector via pads of the lower and load pairs (Metal2, 1.63 um wide)
  kept 0.23 um from the npn13G2 cell's emitter pad (1.85 um wide) over a
  1.63 um run, where M2.e (SG13G2 Layout Rules, section 5.17) asks 0.24 um
  beside lines wider than 0.39 um: six places. The kit's KLayout deck, as
  signoff runs it and with its maximal rules, reported none of them. The
  via arrays now sit 0.02 um further out, 0.25 um from the emitter pad
  (commit b8bfe73).

4.7 Current density of the drawn core
-------------------------------------

Every path is held to half the 105 C limits of the SG13G2 Process
Specification (section 2.15, Maximum Current Densities): 0.5 mA/um on
Metal1, 1 mA/um on Metal2 to Metal5, 7.5 mA/um on TopMetal1, 0.15 mA a
contact, 0.2 mA a via from Via1 to Via4, 0.7 mA a TopVia1 and 0.6 mA/um of
rppd width. Currents are the typical ones plus 20% for the worst corner. A
resistor head's bar contact counts as the number of square contacts that fit
along it at the minimum pitch (0.34 um). rc and rpup were widened, and
lengthened so that an ngspice operating point at typical gives the same
value (467.9 ohm for rc, 660.3 ohm for rpup against 660.5 ohm before).

em runs on one TopMetal1 strap along the axis from the load pair to the load
tail. The gnd rail carries TopMetal1 over its Metal4 and Metal5, split at the
axis where em crosses, and the vcc rail now carries TopMetal1 over its Metal3
to Metal5. The ep, en and tail straps are 0.9 um wide, the load-pair
collector risers 1.4 um, and the drain stripes 0.8 um (mixer tail) and
0.6 um (load tail). Each tail drain has a Metal1 pad 0.29 um wide that runs
1 um either side of its stripe, so that the PCell's own 0.16 um strip beyond
it carries at most 60% of its half of the drain current.

The table below lists every supply, collector, emitter and tail path, read
from ``layout/rfd_core.py`` at commit 50ea97b. The twisted qb channel of
commit 524a4de carries base current only and leaves the table unchanged.

=================================  =======  ===================================  ========
Path                               Current  Drawn                                Fraction
=================================  =======  ===================================  ========
rc body                            1.68 mA  4.2 um rppd                          67%
rc heads, contact                  1.68 mA  12 contacts                          93%
rc heads, Via1 to Via4             1.68 mA  10 vias a level                      84%
rpup body                          1.50 mA  3.8 um rppd                          66%
rpup heads, contact                1.50 mA  11 contacts                          91%
rpup heads, Via1 to Via4           1.50 mA  9 vias a level                       83%
rfb and rdamp heads                0.36 mA  6 contacts, 5 vias a level           40%
vcc rail                           6.36 mA  2.6 um TopMetal1 over 2.6 um         33%
                                            Metal3 to Metal5
vcc rail, TopVia1                  6.36 mA  37 vias                              25%
gnd rail                           6.0 mA   2.0 um Metal4 and Metal5,            37%
                                            1.64 um TopMetal1
gnd rail, TopVia1                  6.0 mA   22 vias                              39%
gnd bar to rail, Via1 to Via3      6.0 mA   64 vias a level                      47%
load-pair collector, Via1          1.32 mA  8 vias                               83%
load-pair collector riser          1.32 mA  1.4 um Metal2                        94%
load-pair emitter, Via2 to Via4    1.32 mA  9 vias a level                       73%
em bar at the load pair            1.32 mA  1.4 um Metal5                        94%
em strap                           2.64 mA  1.64 um TopMetal1                    21%
em strap ends, TopVia1             2.64 mA  4 vias                               94%
em strap foot, Via3 and Via4       2.64 mA  14 vias a level                      94%
em bar at the load tail            1.32 mA  1.4 um Metal3                        94%
load-tail taps, Via2               0.66 mA  4 vias                               83%
load-tail drain stripe             0.48 mA  0.6 um Metal2                        80%
quad emitter, Via2, Via3           0.90 mA  6 vias a level                       75%
ep and en straps                   0.90 mA  0.9 um Metal4                        100%
lower collector, Via1, Via2        0.90 mA  8 vias a level                       56%
lower collector, Via3              0.90 mA  6 vias                               75%
lower emitter, Via2, Via3          0.90 mA  6 vias a level                       75%
tail straps                        0.90 mA  0.9 um Metal4                        100%
tail strap feet, Via2, Via3        0.90 mA  6 vias a level                       75%
mixer-tail drain stripe            0.68 mA  0.8 um Metal2                        85%
tail drains, Via1                  0.24 mA  2 vias a drain                       60%
tail drain pads (Metal1)           0.12 mA  0.29 um Metal1                       83%
tail drain strips (PCell)          0.072 mA 0.16 um Metal1, 1 um from the        90%
                                            stripe
quad collectors to x               0.90 mA  0.3 um Metal1, 1 via                 600%
x tracks                           1.8 mA   0.4 um Metal3                        450%
x route from rpup                  1.86 mA  0.4 um Metal4                        465%
tail source strips                 0.23 mA  0.16 um Metal1                       288%
=================================  =======  ===================================  ========

The last four paths are still over the limit. Each was redrawn within it
and extracted (``make netcaps``), and each cost more loop capacitance than
the divider can give, so the drawing keeps them as before:

- Quad collectors and x tracks: a Via1 array on every collector bar, a
  stack to Metal5 beside the emitter strap, 2 um Metal5 tracks and a
  TopMetal1 route from each rpup. xp and xn rose by 7.2 fF each (to 15.1
  and 15.2 fF), xmix_ep by 2.7 fF and xmix_en by 2.3 fF.
- x route alone at 1.9 um on Metal4, tracks and collectors unchanged: xp
  and xn rose by 1.05 and 1.09 fF, xmix_ep by 0.34 fF and the qb nets by
  about 0.2 fF.
- Tail source strips: each source carried on a Metal2 strap with two Via1
  down to the ground bar, the drains on a Metal3 stripe. xmix_tail rose by
  3.0 fF and xload_em by 2.0 fF, most of it between the drain pads and the
  source straps on Metal2.

The x paths need a floor plan in which the pull-ups feed the quad through a
short path of their own. A split of each rpup into four rppd segments, one
above each quad column, was drawn and extracted (``make netcaps`` on commit
524a4de with the change, and rfd_load's two pull-ups replaced by eight
segments). The segment was sized as follows:

- It carries 0.375 mA at the worst corner, a quarter of rpup's 1.50 mA.
- A head needs three contacts (83%), which sets the width to 1 um. The
  body then runs at 63% of the rppd limit and two vias a level carry it
  (94%).
- 10.01 um of length gives 2641.8 ohm at typical, so four in parallel give
  660.4 ohm against 660.2 ohm for the drawn rpup (ngspice operating point
  of both).

The segment bodies stand above row 1 of the quad, from 11 um to 21 um above
row 2's centre, and their tops share a Metal3 vcc bar that rises at the core's sides on
Metal5. The load pair and its resistors move up by 11.7 um to clear them.
At each quad collector, its x track is extended 1.2 um or 1.9 um sideways
on Metal3 to a Metal4 route that runs up past row 1 to the segment. The x
tracks then carry only the feedback current and the difference between
columns, and the route from rpup goes away. The quad collector stubs were
left as drawn. The extracted totals in fF are listed below. "Off" is the
route's distance from the column centre. Without the x risers at 5.8 um
from the axis, each load-pair base is fed over the inner column's route.

================================  =============  =============  =====
Trial                             xp / xn        ep / en        em
================================  =============  =============  =====
none (commit 524a4de)             8.07 / 8.13    8.94 / 8.87    20.70
routes 1.2 um off, x risers kept  12.18 / 11.27  10.48 / 10.08  22.10
routes 1.9 um off, x risers kept  11.16 / 10.69  9.60 / 9.29    22.17
routes 1.9 um off, no x risers    10.88 / 10.28  9.52 / 9.27    22.19
================================  =============  =============  =====

In the best of these, x rises by 2.8 and 2.2 fF (5.9% apart), ep and en by
0.58 and 0.40 fF, qbp and qbn by 0.22 and 0.28 fF and em by 1.5 fF, while
ld and lb stay within 0.02 fF. Most of the rise is the eight routes past
row 1, which run beside the ep and en straps and cross both x tracks and
the row-1 qb tracks, and the segments' heads. The split therefore was not
kept, and no lock run was made on it. The three x paths stay over the limit
as the table gives them.
Even with the split, the quad collector stubs carry a whole device current
and would still need a via array and a wider stub in the x channel.

The source strips can only be relieved inside the PCell, which has no room
for wider Metal1 beside the drain strips. The Metal2-strap trial above was
not repeated; its cost (3.0 fF on xmix_tail and 2.0 fF on xload_em) stands.

4.8 Symmetry and loop capacitance of the drawn core
---------------------------------------------------

The ep straps run on past the ends of the en straps to a 0.2 um Metal5 tie
just above those ends. The en tie, also 0.2 um, spans the whole array below
the quad and crosses the ep straps. Each x track ends at its own outermost
stub, so that each outer ep strap is crossed by one x track rather than two.
The em straps run on TopMetal1 along the axis, away from the qb straps and
the x route. The qb channels sit 0.4 um away from the lower pair, and each qb
track ends at the farthest base of its net in its row. The lower pair's
collector stacks and emitter stacks are set apart by 0.35 um, and each sink
has one drain stripe.

Row 2's qb channel is twisted at the axis. Both nets tap their bases from
the upper track (y = -2.6 um) and reach them over the lower one (y = -3.4 um),
qbp from the left and qbn from the right, so each net runs the lower track,
which faces lbp's track, over half the array. qbn turns on Metal3 at the
axis and qbp crosses under it on Metal2. With the two roles exchanged, the
net that took the Metal2 jog carried 0.3 fF more than its partner. Row 1's
qbn track sits 0.3 um above qbp's (9.56 um against 9.26 um), which keeps the
qb totals within 1.3% of each other.

The lb pins are at the core's sides, level with the ld pins (18.22 um above
the quad's second row) and 12.3 um from them in x. Each lb track runs out on
Metal3 and rises on a 0.4 um Metal5 strap at 17.8 um from the axis, 28 um
long. lbp's track runs 3.4 um past its last tap to balance lbn's longer
riser and the tail's gate bar.

The lb tracks are 0.3 um wide on Metal3. They carry only base current, and
the narrower tracks took 0.15 fF off each lb net and 0.07 fF off the tail.

The table below gives the extracted totals (``make netcaps``) at commits
50ea97b, 963e746 and 524a4de (the twisted qb channel) against the loop
targets.

==============  ==========  ==========  ==========  ======
Net             50ea97b     963e746     524a4de     Target
==============  ==========  ==========  ==========  ======
qbp / qbn       7.03 /      7.03 /      7.13 /      --
                6.97 fF     6.97 fF     7.04 fF
lbp / lbn       5.69 /      5.55 /      5.55 /      3.5
                5.71 fF     5.56 fF     5.56 fF
xp / xn         8.07 /      8.07 /      8.07 /      8.0
                8.15 fF     8.15 fF     8.13 fF
ldp / ldn       2.68 fF     2.68 fF     2.68 fF     2.2
xmix_ep / en    8.94 /      8.94 /      8.94 /      8.0
                8.86 fF     8.86 fF     8.87 fF
xmix_tail       22.85 fF    22.77 fF    22.77 fF    21.0
xload_em        20.68 fF    20.68 fF    20.70 fF    21.9
==============  ==========  ==========  ==========  ======

Before the redraw of commit 50ea97b the totals were 6.90 and 6.83 fF on qb,
3.16 and 3.18 fF on lb, 7.88 and 7.96 fF on x, 2.65 fF on ld, 8.54 and
8.37 fF on ep and en, 21.88 fF on the tail and 20.43 fF on em. Most of the
rise on lb (2.5 fF a side) is the 28 um riser to the new pins. That wire
replaces part of the level shift's output wiring at the divider's level,
which the core's own extraction does not see. The wider straps and stripes
added 0.96 fF on the tail, 0.40 and 0.49 fF on ep and en, about 0.19 fF on
each x net and 0.03 fF on ld. The twist added 0.10 fF to qbp and 0.07 fF to
qbn and left the loop nets within 0.02 fF.

The partner differences are listed below, against a target of 3%.

==================  =======  =======  =======
Pair                50ea97b  963e746  524a4de
==================  =======  =======  =======
qbp / qbn           0.9%     0.9%     1.3%
lbp / lbn           0.4%     0.3%     0.2%
xp / xn             1.0%     1.0%     0.7%
ldp / ldn           0.1%     0.1%     0.0%
fbp / fbn           0.0%     0.0%     0.0%
xmix_ep / xmix_en   0.9%     0.9%     0.8%
==================  =======  =======  =======

The qb couplings into lb and ld before and after the twist are given below,
against a bound of 0.1 fF. Couplings under 0.002 fF are not listed. Before
the redraw of commit 50ea97b, qbp-lbp was 0.088 fF.

=========  ========  ========
Coupling   963e746   524a4de
=========  ========  ========
qbp-lbp    0.113 fF  0.071 fF
qbn-lbp    0.015 fF  0.060 fF
qbn-lbn    0.012 fF  0.016 fF
qbn-ldn    0.002 fF  --
=========  ========  ========

Before the twist, most of the qbp-lbp coupling lay between qbp's Metal3
track under row 2 and lbp's Metal3 track 5.9 um below it, which faced each
other over 21 um with no Metal3 between them. qbn's track was screened by
qbp's and lbn's by lbp's. The twist shares that run between the two qb nets,
so lbp now sees nearly the same coupling from each and almost none of the
differential qb signal. Moving the tracks apart and a grounded screen were
tried first, with ``make netcaps`` on the layout of commit 963e746 and the
change named below.

=======================================  ========  ==========  ==============
Change                                   qbp-lbp   lbp / lbn   Cost
=======================================  ========  ==========  ==============
none                                     0.113 fF  5.55 /      --
                                                   5.56 fF
qb channels under row 2 0.2 um up,       0.110 fF  5.55 /      --
row 1's mirrored                                   5.56 fF
as above, lb tracks at -10.1 and         0.104 fF  5.67 /      lb +0.11 fF
-11.9 um                                           5.66 fF
as above, lb tracks at -10.3 and         0.101 fF  5.72 /      lb +0.17 fF
-12.1 um                                           5.73 fF
0.3 um Metal3 screen on the rings        0.012 fF  5.53 /      qbp +0.30 fF,
at y = -4.8 um, 26 um long                         5.56 fF     ep/en +0.32 /
                                                               +0.37 fF
as above at y = -4.3 um                  0.012 fF  5.53 /      qbp +1.03 fF,
                                                   5.56 fF     ep/en +0.18 /
                                                               +0.21 fF
twist with qbp's Metal3 turn and         0.076 fF  5.55 /      qbn +0.34 fF
qbn's Metal2 jog                                   5.56 fF     (4.7% apart)
=======================================  ========  ==========  ==============

The screen removes the coupling, but it faces qbp's whole track at about
1 um and the lower pair's collector pads below it, so qbp and the emitter
nets gain far more than the 0.1 fF that the loop can give.

The lock testbench of the whole divider (``signoff sim signoff/divider.toml
lock``, one run each, ``--samples 0``) at commit 524a4de gives the drifts
below.

=========  ==========  =======  ==========  ===========
Corner     fin         pin      Drift       Swing
=========  ==========  =======  ==========  ===========
tt         40 GHz      -10 dBm  0.046 deg   453 mVpp
slow_hot   40.5 GHz    -13 dBm  0.049 deg   362 mVpp
fast_cold  27 GHz      0 dBm    0.054 deg   442 mVpp
slow_cold  46 GHz      0 dBm    0.57 deg    456 mVpp
slow_cold  48.3 GHz    0 dBm    0.14 deg    447 mVpp
tt         50.6 GHz    0 dBm    0.82 deg    444 mVpp
=========  ==========  =======  ==========  ===========

These match the figures at commit 963e746 within 0.01 deg and 1 mVpp. At
963e746, slow_hot at 40.5 GHz did not divide at -14 dBm. That point and
``make margins`` were not run again. ``signoff run signoff/core.toml``
passes at commit 524a4de (DRC, LVS, the core lock rows and the layout
fault).

5. The real-number model
========================

The model takes its parameters from one deck of block AC runs at each corner
(``model/model_ac.sp``): the input gain from the pins to the quad bases
with the whole divider at rest, the gain g(v) of the opened outer loop (lower
pair, switched quad, load and level shift) at 1 GHz against a static quad
offset v, and that loop's response with the quad switched, to ld and to the
outputs. ``model/rfdmodel.py`` fits them and writes the parameter include
of ``model/rfd_div2.sv``. The notes below record where the planned equations
of the architecture's model section failed against the transistors and what
replaced them. Every transistor figure is on the extracted core.

5.1 Normalised at 1 GHz, not at DC
----------------------------------

The loop gain with the quad switched is 6.55 at DC and 7.52 from 0.25 to
1 GHz at tt. The difference is the npn13G2 self-heating, whose thermal time
constants the divider never sees at fin/2. g(v) is therefore taken at 1 GHz,
Hn is normalised there, and the pole fit starts at 4 GHz: below that, the
thermal lead near 0.5 GHz left a largest fit error of 0.03 to 0.09 whatever
the order. From 4 to 200 GHz eight poles fit Hn within 0.017.

5.2 Upper edge: the offset mode
-------------------------------

With the first-harmonic rule alone, K(a) |Hn(fin/2)| >= 1, the model's upper
edge at 0 dBm, typical, was 112.7 GHz against 77.3 GHz for the transistors:
45% too high. The transistor records of ``make margins`` show why. From
54 GHz up at 0 dBm the divided state carries a DC difference of 65 to 87 mV
on lb and a fin tone of about 0.17 V on x, and at 40 and 46 GHz neither. The
lower pair's offset is chopped by the quad to fin, returns through the loop
and is chopped back to DC, a latch that steals the lower pair from the fin/2
mode. Its first-harmonic loop gain, the project's own latch rule, is
2 K(a)^2 Re{Hn(fin)}, the quad giving 2K from DC to fin and K from fin back
to DC. Near 77 GHz that gain reaches 1 (0.99 at 77 GHz, typical), and above
it the transistors lose lock (1080 deg of drift at 77.7 GHz). The model
divides only while the latch gain stays below 1, and the upper edge at
0 dBm, typical, moved to 77.1 GHz.

A harmonic transfer matrix of the same loop with the quad as a periodic gain
(13 harmonics) was tried as a start-up rule first. It puts the offset
family's onset at 80 GHz, typical, but also calls the offset mode
regenerative at 20 to 30 GHz, where the transistors divide cleanly, so it
was not kept.

5.3 Lower edge: extra crossings
-------------------------------

Section 1 of "Comparison of GaInP/GaAs HBT RFDs with resistive loads and
shunt-shunt feedback active loads" (Wei, Meng, Chang, Huang, Microwave and
Optical Technology Letters, 2008) states that the minimum operating
frequency occurs when the 3/2 harmonic component is no longer suppressed by
the low-pass filter. Taken as a loop gain, K |Hn(3fin/2)| < 1, that limit
puts the lower edge at 0 dBm, typical, at 37.6 GHz against 21.0 GHz for the
transistors: 79% too high. Three rules were tried against the transistor
search of the lower edge at tt, 0 dBm:

- the letter's limit taken as a loop gain, K |Hn(3fin/2)| < 1: 37.6 GHz,
  79% high;
- the fin/2 eigenvalue of the harmonic transfer matrix leaving the real
  axis (the mode no longer locked to fin/2): 30 GHz, 43% high;
- the project's own rule of a third, the output's 3fin/2 product at most a
  third of its fin/2 product, |Hout(3fin/2)| <= |Hout(fin/2)| / 3, from the
  small-signal path to the outputs: 21.3 GHz, 1.3% high.

Below the edge the transistors still divide. At 20.95 GHz, typical, the
output holds only lines at 10.47, 31.42 and 52.37 GHz, but the 3fin/2 line is
0.58 of the fin/2 line, so outp - outn crosses zero three times around each
edge, and the lock figure, which counts rising crossings, no longer sees one
period per crossing. A next stage would count the same extra edges. A third
is the ratio at which a wave cos x + c cos 3x in phase gets extra crossings.
The rule of a third is kept, and the ``model_lower_edge`` row holds it
to 8% of the transistors' edge at typical.

5.4 Verilog and Icarus
----------------------

- Icarus 13 has no unpacked array parameters, so the fit writes the tables
  of the include as initialised ``real`` variables.
- ``$isunknown`` on a concatenation of known wires returned 1 in Icarus 13;
  the testbench checks X and Z with a reduction XOR compared with ``1'bx``.
- A nonblocking assignment with a delay, ``q <= #d ~q``, dropped toggles
  whenever the delay spanned more than one input period (18 ps at 300 GHz).
  The model flips a phase variable at the edge and passes that through the
  delay.
- The Icarus sweep took 73 s for 1117 grid points; the grid is now 31 fins
  by 21 amplitudes. With one decision per change of frequency or amplitude
  (5.9) the whole testbench takes 1.7 s at tt.
- Icarus 13 refuses a nonblocking assignment inside a function, so the
  model's steps that schedule output words are tasks. ``inside`` and
  ``before`` are keywords of the language and cannot name variables.
- Times and periods are kept as reals. Whole femtoseconds in 64-bit
  integers, with ``$time``, made the model slower (2.5 s against 1.15 s
  for 200k edges), and so did a decision step called as a function on
  every edge.

5.5 Operating point of the block AC deck at fast_cold
----------------------------------------------------

The CI run at commit 9484879 stopped the model testbench and the peer
testbench at fast_cold. ngspice solves the operating point of every AC point
from scratch, and at the 90 mV point of the quad-offset sweep it failed after
gmin and source stepping. The run still wrote that point, with the previous
point's gain, and the testbench refused the log's error. With
``gmin=1e-14`` in place of the default 1e-12 every point converges at every
corner, and the gains and loop responses of the other points move by less
than 1e-4 of themselves (the deck run again on CI's own folders, outside
CI). The deck now sets it.

The next CI run, at commit 75fb8df, passed every corner of the model and peer
testbenches but stopped the same deck in the feedback-resistor fault's copy
at slow_cold, so that fault could not be judged. Run again on that run's
folders outside CI, gmin 1e-13 mends the faulted slow_cold deck and breaks
the faulted slow_hot one, and 1e-15 mends slow_cold and was not run at the
other corners. A fixed gmin therefore only moves the failure.

Cause: every operating point of the deck also solves the divider under test,
which the offset sweep does not read. That divider is a latch at DC with
more than one solution, and the failing points failed in its input buffer
(ngspice: trouble with xdut.xin.xqp1). Fix, in three parts:

- The deck powers the divider under test down (pd at vdd) for the offset
  sweep and up again for the switched-quad run that reads it. The two
  circuits share no node, and the sweep's gains moved by 4e-6 of
  themselves against the gmin 1e-15 run of the faulted slow_cold deck.
- The deck compares ngspice's current plot before and after each AC run. A
  point without a new plot is run again at gmin 1e-13, 1e-15 and 1e-12 in
  turn, each run echoed as a retry line, and a point that none of them
  solves stops the deck with an error. A failed point can no longer reuse
  the previous point's data.
- The bench accepts one failed operating point for each retry line and no
  other ngspice error (tests/test_model_log.py).

With the divider under test powered down but the default gmin, the fast_cold
deck still failed at the 90 mV point, and the retry at gmin 1e-13 solved it
(``signoff sim signoff/divider.toml model`` at fast_cold, deck run again
outside CI with the default gmin). With gmin 1e-14 first, the model
testbench at all four corners, unpatched and in the feedback-resistor
fault's copy, needed no retry; the fault's copy gives -9.02 dBm of model
sensitivity at slow_hot, 40.5 GHz, and is caught (same command on the
patched copy, this commit's deck). The whole CI run at commit a759a60
judged both planted faults, and caught both.

With the servo of note 9.7 (commit 31324b5) the deck's first operating
point, the one that sets the second level shift's levels and has no retry,
failed at slow_hot and fast_cold after gmin stepping, source stepping and
the transient fallback (ngspice: trouble with xdut.xin.xqp1 again), and
``signoff run`` could not judge the model rows nor the feedback-resistor
fault that they catch. Run again on that run's folders outside signoff,
rshunt 1e11 in place of 1e12 solves every corner with no retry, and moves
the offset sweep's gains by at most 1.3e-4 and the loop responses by at
most 1.3e-3 of themselves (slow_hot, whose first operating point had failed
with 1e12). The deck now sets 1e11 (commit 0dbba83).

The CI run at commit 19e05b0 then judged the model rows at every corner,
but not the feedback-resistor fault: in the fault's copy (rfb drawn 1.05 um)
the model testbench's own power-down transistor run at slow_hot no longer
divides (16.8 mVpp), the testbench stops with an error, and signoff counts
no pass-to-fail for ``model_sensitivity``. In the CI run at commit
11456fd, whose core keeps its collector via pads 0.25 um from the emitter
pads, the fault's copy gives no value at two corners: slow_hot as above
(18.1 mVpp), and tt, where the model AC deck's operating point stops at
1 GHz with ngspice's 'Timestep too small' in xdut.xin.xqp1. The same copy
of the layout at commit d08f63a gave -15.3 dBm at tt (``signoff sim
signoff/divider.toml model --corner tt``), a value but no failure. The
fault stands in signoff/pending. A faulted divider that does not divide
should give the row a failing figure rather than an error; that change is
not made yet.

5.6 Start-up and release
------------------------

The model starts dividing a number of input cycles after the input comes on
and after pd falls, and both counts come from the transistors. The output is
taken to divide from the first rising crossing of outp - outn from which on
every output period is within 5% of 2/fin and swings at least 100 mVpp, the
swing below which the lock figures call a record still. Counted from the
start of the source at time zero in the lock testbench and from the end of
the pd edge at 2.05 ns in the power-down testbench, the cycles are listed
below (``make model-startup`` at commit 6a68e72, extracted core, -10 dBm;
the lock testbench at the corner's supply, the power-down testbench at
3.6 V).

=========  ========  ========  ==========  ============  ==========  ==============
Corner     Start,    Start,    Start,      START_CYCLES  Release,    RELEASE_CYCLES
           38 GHz    40 GHz    40.5 GHz                  40 GHz
=========  ========  ========  ==========  ============  ==========  ==============
tt         2.04      2.06      2.07        3             258.1       259
slow_hot   2.20      4.25      4.26        5             390.3       391
slow_cold  2.09      2.12      2.13        3             275.2       276
fast_cold  4.00      1.94      1.95        4             216.0       217
=========  ========  ========  ==========  ============  ==========  ==============

The lock testbench's 20 uA start-up imbalance leaves ld 2 mV apart, so the
divider swings fully within its first or second output period. Where the
first period swings less than 100 mVpp (slow_hot at 40 GHz, 84 mVpp) the
count moves on by one output period, two input cycles. The model takes the
worst of the three frequencies and rounds up, so its first output edge comes
at most about one input period plus DELAY_S after the transistors'.

After release the divider waits for the bias line. As 2.3 records, it starts
from the simulator's rounding before the testbench's kick, here after 5.4 to
9.8 ns, while the bias line settles within 1% after 12.6 to 16.0 ns. The
swing then keeps growing with the bias, from 140 to 180 mVpp at the start
to its full value. The release is a time rather than a count of cycles, so at
38 GHz the model releases 5% later than the transistors and at 40.5 GHz 1%
earlier. A real divider starts from its own noise, which is larger than the
simulator's rounding, so these counts are long rather than short.

5.7 Delay
---------

The delay is measured in the lock testbench from a rising crossing of
v(inp) - v(inn) to a crossing of outp - outn in either direction, averaged
over the lock window. The divider locks in either of two output phases one
input period apart, so only the delay modulo the input period is defined,
and that is what the model's DELAY_S stands for. The fit's first-harmonic
estimate, which takes the lower pair and the level shift to add no phase,
was about 7 ps longer than the transistors' at every corner, 0.28 of an
input period. DELAY_S is therefore the transistors' delay at 40 GHz. The
figures are listed below (transistors from ``make model-startup`` at commit
6a68e72, extracted core, -10 dBm; the estimate from ``signoff sim
signoff/divider.toml model --corner tt,slow_hot,slow_cold,fast_cold -j 1``
at commit 812302c).

=========  ========  ========  ==========  ===============  =================
Corner     38 GHz    40 GHz    40.5 GHz    DELAY_S          First-harmonic
                                                            estimate
=========  ========  ========  ==========  ===============  =================
tt         2.30 ps   2.81 ps   2.94 ps     2.81 ps          9.80 ps
slow_hot   5.75 ps   6.06 ps   6.13 ps     6.06 ps          13.08 ps
slow_cold  3.83 ps   4.05 ps   4.05 ps     4.05 ps          11.35 ps
fast_cold  26.02 ps  0.28 ps   0.40 ps     0.28 ps          7.04 ps
=========  ========  ========  ==========  ===============  =================

At fast_cold and 38 GHz 26.02 ps is -0.30 ps modulo the 26.32 ps period. Over
38 to 40.5 GHz the transistors' delay therefore stays within 0.6 ps of
DELAY_S at every corner, which is 8 deg of the input period at 38 GHz.

5.8 Upper edge: the fit where the latch rule decides
----------------------------------------------------

The latch rule compares Re{Hn(fin)} with 1/(2K^2), and K is never larger
than 2g/pi for the largest g(v), so the rule can only fail where Re{Hn}
comes back above about 0.013 to 0.037 after its negative region. The fit
accepted an error of 0.02 on the whole of Hn, the size of that threshold.
Unweighted, the error of Re{Hn} in that lobe was 7 to 34% of the threshold,
and the upper edge rested on it.

The fit now weights the points of the lobe whose Re{Hn} is at least half
the threshold by 0.02 over a tenth of the threshold, and keeps the lowest
order that holds both 0.02 on the whole and a tenth of the threshold on
Re{Hn} in the lobe. The figures are listed below (the block AC runs of
``signoff sim signoff/divider.toml model`` at commit 812302c, extracted core,
0 dBm, upper edges of the fit).

=========  ===========  =================  ================  =============  ==============
Corner     Threshold    Unweighted error   Weighted error    Upper edge,    Upper edge,
                        in the lobe        in the lobe       unweighted     weighted
=========  ===========  =================  ================  =============  ==============
tt         0.0218       0.0035 (16%)       0.0009 (4%)       74.55 GHz      75.66 GHz
slow_hot   0.0372       0.0028 (7%)        0.0017 (4%)       74.16 GHz      74.42 GHz
slow_cold  0.0211       0.0032 (15%)       0.0013 (6%)       69.06 GHz      71.27 GHz
fast_cold  0.0132       0.0044 (34%)       0.0007 (5%)       92.20 GHz      93.44 GHz
=========  ===========  =================  ================  =============  ==============

At slow_hot the division rule sets the edge, and weighting moves it 0.4%.
At typical the transistors' upper edge is 75.8 GHz (edge testbench), so the
model's error fell from 1.6% to 0.2%. The lower edges did not move, and the
sensitivities at 40 and 40.5 GHz moved by at most 0.06 dB. The Verilog
model gives the same upper edges as the fit within 0.1%.

Away from typical the weighting does not bring the model closer to the
transistors. The edge testbench was run at the other three corners (``signoff
sim signoff/divider.toml edge --corner C -j 1 --at pin=0`` on the tree of
commit 812302c, extracted core; typical from the CI run at commit a759a60),
and its edges at 0 dBm are listed below against the Verilog model's.

=========  ===========  =============  ===========  ===========  ==============
Corner     Transistors  Model, upper   Upper edge   Transistors  Model, lower
           upper edge   (unweighted)   error        lower edge   edge, error
=========  ===========  =============  ===========  ===========  ==============
tt         75.8 GHz     75.6 GHz       -0.2%        20.3 GHz     20.8 GHz, 2.6%
                        (74.6 GHz)
slow_hot   71.3 GHz     74.5 GHz       4.5%         16.0 GHz     17.2 GHz, 7.8%
                        (74.2 GHz)
slow_cold  65.9 GHz     71.2 GHz       8.1%         17.4 GHz     17.6 GHz, 0.9%
                        (69.1 GHz)
fast_cold  83.6 GHz     93.5 GHz       11.8%        25.6 GHz     25.7 GHz, 0.4%
                        (92.2 GHz)
=========  ===========  =============  ===========  ===========  ==============

The weighted fit follows Hn within a tenth of the latch threshold, so the
remaining error at slow_cold and fast_cold belongs to the latch rule itself,
not to the fit, and there the unweighted fit's error had happened to offset
part of it (4.8% and 10.3%). The project's agreement rows judge the edges at
typical only, where both are within 8%. At slow_cold the upper edge is 0.1%
outside 8% and at fast_cold 3.8%, and the lower edge at slow_hot is 7.8%.
The project's rows model_upper_edge_corners and model_lower_edge_corners
now judge the three other corners, and the two upper-edge misses stand in
signoff/pending.

The whole CI run at commit 4f6a2b1 (35 minutes) stopped the feedback-resistor
fault's copy at fast_cold on the model testbench's own agreement check: the
Verilog testbench put the upper edge at 142.4 GHz and the fit at 113.8 GHz.
With the weighted fit the faulted loop latches from 114 to 131 GHz and
divides again from 131 to 142 GHz. The fit's search scans outward from
40 GHz and ends at the gap, while the testbench bisected between 40 and
300 GHz and landed on the island. The testbench now scans the same 200
points first, and on that run's fitted folder it gives 113.82 GHz
(``make model-tb CORNER=fast_cold MODEL_DIR=...``).

5.9 Unknown inputs, power-down and cost
---------------------------------------

The design review (finding H7) found that the first model divided with pd
at X or Z and on edges from X, and that a 10 ps pd pulse left a 3 ps low
pulse on outp, because toggles already in flight landed after pd fell, while
outn fell at the release instant. It evaluated the three rules on every
edge, which cost 1.2 ms of CPU an input edge (``make model-speed``'s
testbench on the first model, 20 000 edges). The model now works as
follows.

- The decision is cached with the input period and the amplitude, and is
  made again only when the period moves by more than 1 fs plus 1e-9 of
  itself or the amplitude by more than 1e-9 of itself. A clock placed on
  absolute times and rounded to 1 fs alternates between two periods 1 fs
  apart, which the 1 fs keeps from counting as a change. A burst costs two
  decisions, one for the pause before it and one for its own frequency.
- Every output word carries a generation number through the transport
  delay. pd, an unknown pd and an unknown clock raise the generation, so
  words in flight are dropped.
- pd drives the outputs high at once, or half an input period after the last
  output edge when that edge is closer. A pd pulse shorter than that wait is
  not seen at the outputs at all.
- Division needs RELEASE_CYCLES rising edges after pd falls, so the release
  waits for an input edge.

The model testbench checks each of these. It sets pd to X and to Z while
dividing and requires both outputs unknown at once and at every input edge
until division starts again, drives the clock to X and to Z and back through
an edge from X, and requires unknown outputs until START_CYCLES clean edges
have passed. It applies pd pulses of 10 ps and of three input periods at
eight phases of the input period, requires both outputs high half an input
period after pd rises and unchanged while pd stays high, and fails on any
output pulse shorter than half an input period in the whole run. It checks
that division starts exactly on edge START_CYCLES of a burst and on the
RELEASE_CYCLES-th edge after a release in mid-period, and that a run of 2000
edges at 38 GHz costs at most two decisions. Seven planted faults in a copy
of the model (tests/test_model_sv.py) are each caught by the check meant
for them.

6. The resistive-load peer
==========================

rfd_rcore keeps the quad and lower pair of rfd_mixer and replaces the active
load by 280 ohm collector resistors to vcc, which put ld 0.70 V below vcc at
typical for 2.5 mA a side. Its tail takes the whole 5 mA of rfd_core (the
mixer's 32 units and the load's 22). The peer testbench bisects the lowest
dividing power at 40 GHz for both dividers from -40 to -5 dBm, to 0.25 dB.
Sizing was screened with the lock testbench, mostly at typical:

- One device a quad position lost 4 dB to high injection at 2.5 mA. Three a
  position gained 1.5 dB at typical but no longer divided at 0 dBm, so the
  peer keeps two, as rfd_mixer does.
- Three lower-pair devices a side gave no division at 0 dBm at typical;
  the peer keeps two.
- A series resistor of about 106 ohm in front of the lower pair lost 1 dB and
  broke the lock at 0 dBm; the peer has none.
- A smaller load over a common drop resistor lost 0.5 to 1 dB. The ld pole
  already sits near 12 GHz, so a larger load would add little at fin/2.

The peer's lock at high power is weak. At 0 dBm it breaks into a jittered
pattern at typical and slow_cold, and at fast_cold it no longer divides at
-5 dBm, where only 14 mVpp of feedthrough remains, while it divides at
-7.5 dBm and below. Its lower pair then runs with 0.25 V of forward
base-collector bias at rest and 0.61 V while dividing, from its large ld
swing; the cause is not confirmed further. The first peer testbench, which
needed division at its -5 dBm end, therefore could not bracket fast_cold. The
search now steps down from the top in 5 dB steps to the first dividing power
before it bisects, so a curve closed at high power still gives its lower end.
The peer stays a reference design and is not mended.

7. Mismatch at the slow corners
===============================

The figures in this section are from the lock testbench on the extracted
core, with the other blocks schematic, run with ``signoff sim`` and 100
fixed-seed samples (the project's own draw, seeds 1 to 100) unless a line
says otherwise. The circuit change that they led to is rhigh series
resistors in rfd_shift (note 7.4).

7.1 The failing samples
-----------------------

Before the changes of this section, division at 40 GHz and -10 dBm failed
in 3 of 100 samples at slow_hot (samples 65, 94 and 97) and in none of 100
at slow_cold. At 40.5 GHz and -13 dBm, 3 dB below the specified power,
16 of 30 samples failed at slow_hot, although the circuit without mismatch
divides there.

Two kinds of failure were seen. At slow_hot, sample 65 holds no fin/2 at
all once it has settled. Its lb node carries -1 mV of DC and 7 mV of fin,
and a 12 ns run shows the fin/2 component, started by the imbalance,
shrinking about five times each nanosecond. The same sample divides at
-8 dBm, and so does sample 94. An ideal current of up to 60 uA between ldp
and ldn, added in a copy of the deck to cancel the DC at ld, did not bring
division back. At slow_cold, in the samples that failed after the changes
of note 7.4 (samples 6, 9, 31 and 97 of its 2.85 um variant), the fin/2
component is present but lb carries 43 to 75 mV of DC and the output crossings come 40 to 62 ps
apart in place of 50 ps.

7.2 Offsets with the input off
------------------------------

``make offsets`` runs the offset testbench (``benches/offset_bench.py``)
in 100 samples at slow_hot and slow_cold. Each sample is one operating
point with the whole mismatch draw and one more for each HBT group with that
group's emitter areas set back to nominal. A group's share is the
difference between the two. The table gives the standard deviation over the
100 samples and the largest magnitude, in mV, at slow_hot, for the circuit
of commit a9483d2, before the changes of note 7.4.

=====================  ============  ==============
Offset                 Sigma (mV)    Largest (mV)
=====================  ============  ==============
ld                     37.1          128.9
lb                     35.7          117.1
level shift (ld - lb)  4.7           11.8
quad share on lb       30.1          88.7
lower pair share       3.9           27.5
load pair share        24.4          185.9
level shift share      17.8          170.1
rest (resistors, MOS)  3.5           10.5
=====================  ============  ==============

At slow_cold the ld offset is 44.4 mV sigma and the quad's share of it
44.9 mV. The shares do not add up, because the loop has gain at DC when the
input is off. A quad whose devices differ in area does not split the lower
pair's current equally, so lb reaches x, and in a few samples (94 at
slow_hot) the loop sits near a latch at rest. The offsets at rest do not
predict the failures. Sample 65 has only 16 mV on ld, and sample 31 at
slow_hot, with 111 mV, divides.

7.3 The cause is the quad's mismatch
------------------------------------

Each failing sample was run again with one group's emitter areas put back
to nominal in a copy of its deck (``alter`` before the transient). At
slow_hot, -10 dBm, the quad's areas alone mend all three samples (65, 94 and
97). The load pair's areas mend 65 and 97, and the lower pair's and the
level shift's mend none. At slow_cold, in the 2.85 um variant of note 7.4,
the quad's areas alone mend samples 31 and 97, the two that fail there in
the kept circuit too, while the level shift's, the load pair's and the
lower pair's do not. Halving the spread of the quad's
areas, as four devices a position in place of two would, mends three of the
five slow_cold samples of the 2.85 um variant of note 7.4 but not samples
31 and 97.

A reading that fits these runs, though they do not prove it, is the
following. The quad's pairs switch at offsets of a few millivolts that differ
from pair to pair. The switched quad then passes part of the lower pair's fin/2
current straight through and rectifies part of the tail current into a DC
difference at x. The load's DC transimpedance, equal to the feedback
resistance, turns that into tens of millivolts at ld and lb. At -40 C,
where 2 VT is 40 mV, 60 to 75 mV on lb unbalances the lower pair. At
125 C the same offsets raise the lowest dividing power by 2 to 4 dB, which
is as much as the nominal circuit had to spare at -10 dBm.

The input buffer is the second source of the same offset. The quad's
switching offset is the sum of its own and the DC that the buffer leaves on
qb, and the two act alike. In the CI run at commit 5d22029 the qb DC while
dividing (mean of qbp - qbn over the last 2 ns of the lock testbench) had a
sigma of 5.8 mV at slow_hot and 4.5 mV at slow_cold, and the failing
slow_hot samples 94 and 97 held the two largest positive values of the 100
(15.8 and 14.2 mV). Samples with negative values as large (79, 60, 21) divided.
Setting the six follower areas of rfd_inbuf back to nominal, in copies of
the decks of that run, mends all five failing samples (slow_hot 65, 94, 97
and slow_cold 31, 97), just as the quad's areas do. An operating point of
rfd_inbuf alone at slow_hot (100 samples, outside CI) gives 6.3 mV sigma on
qb with three followers a side at 0.93 mA, 4.6 mV with four and 3.6 mV with
six. Each npn13G2 instance draws its own area at 10% sigma whatever its
size, so only more instances average the offset down.

The model's rules of note 5.2 agree that this is not the latch mode. The
fit of the circuit before these changes at slow_hot gives a division gain K |Hn(fin/2)| of 1.47 at 40 GHz and
-10 dBm and 1.06 at -13 dBm. The latch gain 2 K^2 Re{Hn(fin)} is -1.7, so
a DC offset and its fin image are damped, not regenerated. At slow_cold the
division gain is 2.84 and the latch gain -10.5. The failures are a loss of
fin/2 gain to the offsets, which only a larger division gain or a smaller
quad offset can cure.

7.4 Attempts
------------

Each attempt was judged with the lock testbench at slow_hot, 40.5 GHz and
-12 to -16 dBm, at fast_cold, 26 and 27 GHz, 0 dBm, at slow_cold, 46, 46.4
and 48.3 GHz, 0 dBm, and at typical, 46 to 53 GHz, 0 dBm, and the promising
ones with the 100 and 30 sample draws. The feedback-resistor variants were
run on the extracted netlist with the two rfb lengths edited, before the
layout was changed.

- rhigh in place of rppd for the level shift's series resistors (about
  183 ohm at 27 C, w = 8 um, l = 0.95 um). Its temperature coefficient of -2300 ppm/K moves the
  lower-pair pole up by about a fifth at 125 C and down by a sixth at
  -40 C. Its process spread (25% against 10%) takes back part of that at
  the slow and fast corners. At slow_hot and -13 dBm the swing rose from
  288 to 393 mVpp, and the slow_cold gap points improved. The 100-sample
  draws fail in 2 samples at slow_hot (94 and 97) and 1 at slow_cold (97),
  and 11 of 30 fail at -13 dBm. Kept.
- The input buffer. 31 sink units (3.5 mA a follower) in place of 25, or
  12 by 12 um coupling capacitors in place of 10 by 10 um, each gained under
  0.25 dB at slow_hot (-13.5 dBm divides and -14 dBm does not, with either).
  Dropped.
- More transimpedance, with rhigh in the shift. rfb of 2.5, 2.85, 3.2, 3.6,
  4.2 and 5.0 um in place of 2.15 um. The lowest dividing power at slow_hot,
  40.5 GHz, fell from between -13 and -14 dBm to -14, -14.5, -15, -15.5,
  -16.5 and -16.5 dBm or lower. From 3.2 um typical no longer divides at
  50.6 GHz, 0 dBm (20 deg of drift at 3.2 um, 415 deg at 3.6 um), and from
  4.2 um the slow_cold gap reopens. At 2.85 um 1 of 100 samples fails at
  slow_hot and 5 of 100 at slow_cold, and 5 of 30 at -13 dBm. At 2.5 um
  1 of 100 fails at slow_hot (97), 2 of 100 at slow_cold (31 and 97), and
  6 of 30 at -13 dBm, and every other row still holds (``signoff sim`` of
  every deck testbench at every corner). On the redrawn core of note 4.8,
  however, 2.5 um failed samples 6, 9 and 10 at slow_cold, inside the
  specification's own 30-sample row, while 2.15 um passed all 30. The
  design therefore keeps 2.15 um, and of this attempt only the rhigh
  resistors stay.

- Six input followers a side at 0.47 mA each in place of three at
  0.93 mA. The qb DC while dividing fell from 5.8 to 3.2 mV sigma at
  slow_hot and from 4.5 to 2.2 mV at slow_cold. Without mismatch nothing
  moved: slow_hot divides at 40.5 GHz and -13 dBm (0.05 deg, 356 mVpp
  against 381 mVpp) and not at -14 dBm, and fast_cold at 27 GHz, slow_cold
  at 46 and 48.3 GHz and typical at 50.6 GHz, 0 dBm, held. The table gives
  the failing samples in the project's draw, on the core of commit 5d22029
  and on the core of commit 6791643, where lb leaves beside ld. Adding
  devices ahead of the core changes every later device's draw, so the two
  variants fail different samples.

  ===========  ==================  =========================  ==========
  Core         Followers           40 GHz, -10 dBm            40.5 GHz,
                                   (100 a slow corner)        -13 dBm
  ===========  ==================  =========================  ==========
  5d22029      3 (CI)              5 of 200: slow_hot 65,     11 of 30
                                   94, 97, slow_cold 31, 97
  5d22029      6 (signoff sim)     3 of 200: slow_hot 7,      12 of 30
                                   slow_cold 1, 7
  6791643      3 (signoff sim)     5 of 200: slow_hot 65,     --
                                   94, 97, slow_cold 31, 97
  6791643      6 (CI at 353b55a)   3 of 200: slow_hot 7,      12 of 30
                                   slow_cold 1, 7
  ===========  ==================  =========================  ==========

  Samples 1 and 7 of the six-follower draw carry the largest positive qb DC
  of that draw (6.8 and 6.7 mV), and setting the follower areas back to
  nominal mends all their failures. Because they fall among the first 30,
  the six-follower circuit failed the specification's own 30-sample row at
  both slow corners (slow_hot 7 at 5.10 deg, slow_cold 1 and 7 at 47 and
  24 deg), which the three-follower circuit meets in the same project's
  seeds (worst 1.77 deg, slow_hot sample 9). Three against five failures in
  200 is within chance, so the attempt showed no lower failure rate for six
  more input devices. It was not kept, and the design keeps three
  followers. Both circuits fail a few per cent of samples at the slow
  corners, and which of them meets the 30-sample row in a given draw is a
  matter of which samples the draw holds (note 7.5).

Two more were tried once and not kept. An rsil feedback resistor, whose
+3100 ppm/K would make the transimpedance rise with temperature, gave about
1 dB at slow_hot, but rsil's 7 ohm per square makes 400 ohm about 60 um
long at a width that its contacts can carry. Capacitive degeneration of the
lower pair (split tails, 200 ohm and a 16 by 16 um MIM between them), which
removes the lower pair's gain at DC, reopened the slow_cold gap (37 and
54 deg at 46.4 and 48.3 GHz) and lost 27 GHz at fast_cold.

Two ways of taking the DC out of the loop were also run once without
mismatch (lock testbench, one run a point) and dropped:

- AC coupling in the level shift: a 13 by 13 um MIM from each follower's
  emitter, and lb biased through 3.3 kohm of rhigh from the followers'
  common mode. It held lb's DC within 5 mV in the failing slow_cold samples
  but still failed them (10 and 15 deg), and without mismatch it lost
  -13 dBm at slow_hot, 46 and 48.3 GHz at slow_cold (47 and 69 deg) and
  50.6 GHz at typical (42 deg).
- AC coupling from the input followers to the quad: a 26 by 26 um MIM a
  side and the quad's bases biased through 1.7 kohm of rppd from the
  followers' common mode. It removes the buffer's offset from qb, but
  slow_hot no longer divided at 40.5 GHz and -13 dBm.

7.5 What stays open
-------------------

Every change that raises the division gain at slow_hot raises the gain that
carries the quad's offset at slow_cold, and the offset itself comes from
two places, the quad and the input followers, each about as large as the
other. The project rows ``mismatch_slow`` (100 samples at each slow corner,
-10 dBm) and ``mismatch_margin`` (30 samples at slow_hot, 40.5 GHz,
-13 dBm) stand in signoff/pending with the figures of the kept circuit.
``mismatch_margin`` is out of reach of the offset alone. Without
mismatch slow_hot divides at -13 dBm and not at -14 dBm, so any spread
loses samples there, and the row needs about 3 dB more division gain at
slow_hot that does not reach fast_cold or slow_cold. A draw of seed 7000 (``signoff sim --seed 7000``, 30 samples at each
corner, 40 GHz and -10 dBm, commit cfb3366 with six input followers) fails
one sample, 70000007, at slow_hot (no division) and at slow_cold (5.8 deg),
while tt and fast_cold hold (worst 0.39 and 0.34 deg). The specification's
own 30-sample row is therefore met in the project's draw but not in every
draw. That
sample's qb DC is only 0.6 mV, and setting the quad's areas to nominal mends
it at both corners, as the load pair's do at slow_hot.

The kept three-follower circuit was drawn with a new seed as well
(``signoff sim signoff/divider.toml lock --corner tt,slow_hot,slow_cold,fast_cold
--at fin=40e9 --at pin=-10 --samples 30 --seed 9100``, commit a759a60,
extracted core). One sample of the 120, 91000028, fails at both slow
corners: 21.9 deg of drift at slow_cold and 5.10 deg at slow_hot. The next
worst are 0.64 deg (slow_hot) and 0.45 deg (slow_cold), and tt and
fast_cold hold with 0.41 and 0.37 deg. So the kept circuit, too, meets the
specification's 30-sample row in the project's draw and not in this one,
with one sample failing at both slow corners as in the seed-7000 draw. The next cures to try
are a larger quad (four devices a position, which costs x and qb
capacitance) together with a follower offset servo whose own devices are
many enough not to add offset, or division gain that tracks temperature,
such as a core current that rises with it.

7.6 The lb node
---------------

The lb node's capacitance at slow_hot, from the operating point of the
lock testbench, is about 17.5 fF of lower-pair base (two devices, 8.2 fF
base-emitter and 0.5 fF base-collector each), 5.55 fF of extracted wiring in
the core (``make netcaps`` at commit 963e746, the 28 um riser to the pins
beside ld included), 1.5 fF of estimated level-shift wiring and about 1 fF
estimated for the rhigh body. The table gives the budget.

==========================  ========  =====
Part                        C (fF)    Share
==========================  ========  =====
lower-pair bases (device)   17.5      69%
core wiring (extracted)     5.55      22%
level-shift wiring (est.)   1.5       6%
rhigh body (est.)           1.0       4%
total                       25.5
==========================  ========  =====

At fast_cold the base holds 7.4 fF a device and at slow_cold 9.0 fF. The
roll-off is set by the lower pair's own capacitance through the series
resistor, and wiring is 28% of the node. The two cases of the design review
now hold on the drawn core (commit 0f558c6 core, lock testbench, one run
each): with 1 fF more on each lb net slow_hot still divides at 40.5 GHz and
-13 dBm (0.04 deg, 308 mVpp), and with the level shift's wire estimate
removed fast_cold still divides at 27 GHz and 0 dBm (0.06 deg).

A drawn MIM on each lb net, with the series resistor shortened to keep the
pole, was tried so that a drawn element would dominate the node. 9.8 fF
with 132 ohm (2.5 by 2.5 um) and 19.3 fF with 104 ohm (3.5 by 3.5 um) both
held fast_cold, slow_cold and typical, but the slow_hot swing at 40.5 GHz
and -13 dBm fell from 354 to 320 and 227 mVpp, and with 1 fF more on lb the
larger one stopped dividing there. A fixed capacitor does not shrink at
125 C as the base's diffusion capacitance does, so it takes the pole down
where gain is shortest. Neither was kept.

8. Added phase noise at the slow corners
========================================

The noise testbench (datasheet section 11, ``signoff sim
signoff/divider.toml noise`` at commit b6f7e62, extracted core) puts the
added floor at -151.0 dBc/Hz at tt and -152.8 dBc/Hz at fast_cold, but at
-143.9 dBc/Hz at slow_hot (71.5 fs) and -148.2 dBc/Hz at slow_cold
(43.8 fs), against the project's -150 dBc/Hz. The solver's own floor lies
at -182.7 dBc/Hz or lower at every corner, so the figures are the circuit's.

At slow_hot 3 dB more input (-7 dBm) improved the floor only to
-145.2 dBc/Hz, so the jitter there does not come from a slow input edge
near the sensitivity limit but from the core's own noise against its
output slope when hot, where the division gain and the swing are at their
least (notes 7.5). A cure would raise the slope at the output crossings at
slow_hot: more core or output-buffer current, within the 5.8 mA left under
the supply-current limit, or less resistance in the noisy paths. None has
been tried yet, and the row stands in signoff/pending.

9. The offset servo on the quad bases
=====================================

Figures in this section are from ``signoff sim`` on ``signoff/divider.toml``
or ``benches/offset.toml``, the drawn core extracted and the other blocks,
the servo among them, schematic, at the commit that each line names.

9.1 What it does
----------------

The input followers leave a DC difference on qb that carries about half of
the switching offset of note 7.3. rfd_servo holds it near zero. An NMOS pair
of 960 um2 a device at 450 uA senses qbp and qbn through 0.90 kohm of rhigh
(27 C; 6.0 kohm before note 9.7), whose resistance with the pair's gate
capacitance is the low-pass filter, far below fin/2, so the
servo stays outside the regenerative loop. Each side of the pair is loaded
by a PMOS diode and a cross-coupled PMOS 2% narrower. The difference of the
two drains steers a 12 uA tail between the followers' two bases through
23 kohm rhigh isolation resistors (27 C). Each base is biased from vcc
through 1.5 kohm, so the whole tail moves a base by 18 mV, and the servo spans
+-18 mV of follower offset, 4 sigma of the 4.3 mV that four followers a
side leave at slow_hot with the servo off. The steering pair is class A:
both halves conduct at every offset in range, and its common mode, 6 uA a
side, lowers both bases by 9 mV. The servo draws 462 uA, and the divider
22.7 mA at tt. It adds to each qb net only the end of its sense resistor,
about 0.1 fF, and to each follower base the end of its isolation resistor,
about 0.4 fF, both estimated from the resistors' size since the servo is
not drawn, against the 2 fF a side of the plan's section 12.

The servo loop testbench (``benches/servo.sp``) breaks the loop at the
servo's sense inputs with Tian probes, the core, level shift and output
buffer in place on qb, and a base current of 3 uA that stands for two sigma
of follower offset. The table gives its figures at every corner (``signoff
sim signoff/divider.toml servo --corner tt,slow_hot,slow_cold,fast_cold
--samples 0`` at commit 31324b5, schematic servo and input buffer,
extracted core).

==============  ============  ============  ==========  ============
Corner          Phase margin  DC loop gain  Crossover   Filter pole
==============  ============  ============  ==========  ============
tt              74.8 deg      11.5          19.1 MHz    52.5 MHz
slow_hot        81.5 deg      8.39          13.9 MHz    62.4 MHz
slow_cold       65.6 deg      14.0          21.8 MHz    31.5 MHz
fast_cold       70.4 deg      14.0          24.3 MHz    51.5 MHz
==============  ============  ============  ==========  ============

The filter pole is that of the differential voltage at the pair's gates,
which the pair's Miller capacitance sets as much as the gate capacitance.
It lies 300 to 600 times below fin/2, against the hundred of the plan's
section 12. With the 6.0 kohm resistors of note 9.2 it lay at 2.0 to
7.3 MHz and the loop's phase margin was 54.5 to 68.2 deg; the lower
resistance moves that pole above the crossover, which raises the margin.

9.2 Failures while sizing it
----------------------------

- The sense resistors load qb with their real part at fin, because the
  pair's gate capacitance is a short there. With 500 ohm slow_hot no longer
  divided at 40.5 GHz and -13 dBm; 1 kohm cost about 0.3 dB of sensitivity
  there, 2 kohm about 0.2 dB and 5 kohm under 0.1 dB (lock testbench, one
  run a point, without mismatch). 4.8 kohm, the value at 125 C (6.0 kohm
  at 27 C), was kept; note 9.7 lowered it to 0.90 kohm at 27 C for noise.
  Each resistor head sits on qb, so qb sees only the resistor's end, and
  the 5 fF wire estimate lies behind the resistor.
- With three followers a side the servo needed about +-20 mV of range
  (5.8 mV sigma at slow_hot). The larger steering current pulled the bases'
  common mode down, which raised the lower pair's forward bias with the
  input off at fast_cold, 3.0 V, to 0.293 to 0.297 V against the project's
  0.3 V bound. A fourth follower a side lowers Vbe by VT ln(4/3), which gives
  back that common mode, and cuts the follower offset to 4.3 mV sigma.
- The first servo had a PMOS mirror load. Its loop rows held (phase margin
  51.5 to 59.5 deg, DC loop gain 11.1 to 20.1), but after power-down it
  took about 45 ns at slow_hot to bring qb within 1 mV, against the power-down
  testbench's release window of about 20 ns (note 9.4). When the sinks
  turn on, qb falls by 0.4 V in common mode. The pair's input on the
  mirror's high-impedance side carries that drain's Miller capacitance, so
  its filter pole lies ten times lower than the other input's, and the
  common-mode step reached the pair as a 57 mV difference. The steering then
  sat at one end for about 25 ns and put 22 mV on qb. Loads that are alike
  on both drains cure it. PMOS current sources with their gates at the
  drains' common mode through two 500 kohm rhigh resistors were tried first;
  the 400 ns time constant of that common-mode node let both drains fall to
  the pair's source after power-down. A diode and a cross-coupled device a
  side settle the common mode as diodes. The cross device's width sets the
  loop gain: 0.8 of the diode's gave a DC loop gain of 1.9 at slow_hot,
  0.96 gave 6.2, 0.98 gave 8.7 and 0.99 10.5, with a 10 uA steering tail.
  0.98 was kept, so that the cross devices' mismatch leaves the load
  positive. A 300 uA pair tail gave no more gain than 150 uA. With a 14 uA
  steering tail the loop gain at slow_hot was 11.5 but the lower pair's
  forward bias at fast_cold, 3.0 V, rose to 0.291 V; 12 uA gives 10.1 and
  0.290 V.
- The servo's input-referred noise at 1 MHz was 15.5 (tt), 18.1 (slow_hot),
  16.0 (slow_cold) and 12.9 nV/rtHz (fast_cold) against the 8 nV/rtHz of
  the plan's section 12 (servo noise testbench at commit fbae9c7), the two
  sense resistors carrying 79 to 87% of the noise power. Note 9.7 gives the
  attempts that brought it within the budget.

9.3 Offsets
-----------

``make offsets`` at commit 31324b5 gives the offsets with the input off in
100 samples at each slow corner, with the servo's own devices in the draw.
qb's offset is the servo's residual. Its own share is what is left with
every HBT at nominal area, and a group's share is the change when that
group's areas are set back to nominal. The table gives the standard
deviation over the 100 samples and, in brackets, the largest magnitude, in
mV. The lb shares of the core's and the level shift's groups are from
commit fbae9c7, with the servo of note 9.2; ``make offsets`` at 31324b5
ran the qb rows and lb as a whole, whose sigma moved by under 0.1 mV, and
not the lb shares.

=============================  ===============  ===============
Offset                         slow_hot         slow_cold
=============================  ===============  ===============
qb, the residual               0.49 (1.33)      0.34 (0.85)
qb, the servo's own            0.31 (0.77)      0.30 (0.73)
qb, the followers' share       0.41 (1.24)      0.19 (0.58)
lb                             35.3 (90.1)      37.2 (95.8)
lb, the quad's share           31.3 (75.2)      34.1 (93.2)
lb, the load pair's share      15.1 (56.1)      15.0 (63.1)
lb, the level shift's share    5.29 (19.1)      4.36 (19.0)
lb, the lower pair's share     2.12 (13.4)      2.47 (17.5)
lb, the followers' share       0.62 (3.25)      0.61 (2.82)
=============================  ===============  ===============

With the steering tail off, operating points of the same 100 slow_hot
samples put 4.3 mV sigma on qb (commit 2d52bec, largest 8.5 mV). The
residual agrees with the budget of the plan's section 12: the followers'
4.3 mV over one plus the loop gain of 8.39 is 0.46 mV, and with the servo's
own 0.31 mV the sum of squares is 0.55 mV against 0.49 mV measured. The
960 um2 pair halves the servo's own offset variance against the 480 um2
pair of note 9.2 (0.45 mV), while the lower loop gain leaves more of the
followers' share (0.35 mV before). No sample latches: the largest residual
is 1.33 mV, inside the +-18 mV range. While dividing at 40 GHz and -10 dBm
the lock testbench reads qb's DC difference with 0.50 mV sigma at slow_hot
(largest 1.63 mV) and 0.35 mV at slow_cold (largest 1.15 mV), 100 samples
each (note 9.5).

9.4 Settling after power-down
-----------------------------

The power-down testbench runs without mismatch, so a servo with nothing to
correct passes its release row whatever its settling. Its deck was therefore
run once more outside signoff with mismatch samples. With the servo of note
9.2 that was sample 3 of the project's -13 dBm draw, which then failed with
the servo's steering tail switched off (gate to ground in a copy of the
deck) and divided with it: the divider released with 0.67 deg of drift and
499 input cycles to division, and with the input off qb's DC difference was
within 2.2 mV from 15 ns after release and within 1 mV from 30 ns (commit
fbae9c7).

With the servo of note 9.7 no sample of the project's draws at slow_hot
fails with the steering off and divides with it. Copies of the lock decks
with the steering tail off (commit 31324b5) divide in all 100 samples at
40 GHz and -10 dBm (worst 2.60 deg, sample 27, against 1.10 deg with the
steering), and at 40.5 GHz and -13 dBm fail samples 3, 14, 16 and 27, the
same four that fail with it. The gain change of note 9.6 mended the
samples that the followers' offset had stopped. The settling is therefore
shown on sample 9 of the 100-sample draw, which holds the largest follower
offset: -11.4 mV on qb with the steering off. A copy of ``benches/pd.sp``
uses that sample's netlist and seed at slow_hot, 40 GHz, -10 dBm and
3.0 V, and saves qb. pd falls at 2.05 ns, the bias settles 16.2 ns later,
the testbench kicks the loop 1 ns after that and reads the last 40 output
cycles.

With the input off, in the testbench's first run, qb's DC difference falls
to -7.6 mV 5 ns after release as the followers and sinks come up, and is
within 1 mV of its final -1.23 mV from 13.7 ns and within 0.3 mV from
16.6 ns. With the steering off it runs to -11.4 mV and stays. The divider
then releases with 0.28 deg of drift and 381 input cycles to division, and
with the steering off with 0.23 deg and 351 cycles (commit 31324b5,
extracted core, one run each).

The same run with the first, mirror-loaded servo, on sample 16 of its own
draw, which also failed without the servo, did not divide inside the
window: qb's DC difference rose to 22 mV 13 ns after release and came back
within 1 mV only about 45 ns after release (note 9.2). That run led to the
symmetric loads.

9.5 Mismatch draws
------------------

The kept circuit, with the servo of note 9.7 and the gain change of note
9.6, was run in the project's draw by ``signoff run signoff/divider.toml``
at commit 31324b5, and in two draws of new seeds by ``signoff sim
signoff/divider.toml lock --corner tt,slow_hot,slow_cold,fast_cold --at
fin=40e9 --at pin=-10 --samples 30 --seed N`` at the same commit, all on
the extracted core. The table gives the failing samples and the worst
drift of those that divide, in degrees.

=====================  ==========  ==========  ==========  ==========  ==========
Draw                   tt          slow_hot    slow_cold   fast_cold   slow_hot,
                                                                       40.5 GHz,
                                                                       -13 dBm
=====================  ==========  ==========  ==========  ==========  ==========
project, 30 samples    0, 0.31     0, 1.10     0, 0.44     0, 0.32     4, 1.23
project, 100 samples   --          0, 1.23     0, 0.52     --          --
seed 2027, 30 samples  0, 0.35     0, 0.55     0, 0.38     0, 0.31     --
seed 3113, 30 samples  0, 0.29     1, 0.65     1, 0.40     0, 0.32     --
=====================  ==========  ==========  ==========  ==========  ==========

The specification's 30-sample row holds at every corner in the project's
draw and in that of seed 2027, and ``mismatch_slow`` holds: every one of
the 100 samples at each slow corner divides. In the draw of seed 3113 one
sample, 31130020, fails at both slow corners: no division at slow_hot and
15.6 deg of drift at slow_cold. With the servo of note 9.2 it failed in the
same way (15.9 deg) with only 0.52 and 0.44 mV on qb, and copies of its
decks with one group's areas set back to nominal (``alter`` before the
transient, commit fbae9c7) divided with the quad nominal (0.09 and
0.11 deg) or the load pair nominal (0.29 and 0.24 deg), and still failed
with the followers, the lower pair or the level shift nominal; those copies
were not run again on the servo of note 9.7, which changes nothing in those
groups. It is the quad's own offset of design review finding J2, which the
servo cannot reach, as in the one sample that failed at both slow corners
in each of the draws of seeds 7000 and 9100 (note 7.5). Sample 9 at
slow_cold, which the quad's own offset had stopped in the draws of the
first servo (52 deg at commit 2d52bec), divides since the gain change of
note 9.6. At 40.5 GHz and -13 dBm samples 3 (7.95 deg), 14, 16 and 27 fail
(note 9.6).

The qb DC while dividing at 40 GHz and -10 dBm has a sigma of 0.50 mV at
slow_hot and 0.35 mV at slow_cold in the project's draw (100 samples), and
of 0.67 and 0.50 mV in the 30 samples of seed 2027 and 0.71 and 0.47 mV in
those of seed 3113, against 5.8 and 4.5 mV for three followers without the
servo (note 7.3). With the servo of note 9.2 the project's draw gave 0.56
and 0.49 mV (commit fbae9c7).

Before the gain change, on the core of note 4.8 with the first servo
(``signoff sim signoff/divider.toml lock`` at commit 2d52bec), the project's
draw failed one sample, slow_cold 9 with 52 deg, in both the 30-sample row
and ``mismatch_slow``, and 19 of 30 at -13 dBm. That sample is the quad's
share of design review finding J2; the followers' nominal areas had not
mended it either.

9.6 Gain at 125 C for the -13 dBm draw
--------------------------------------

The row ``mismatch_margin`` asks for division at slow_hot, 40.5 GHz and
-13 dBm in each of 30 samples. With the servo in place and the core of note
4.8 (rfb 2.15 um, 183 ohm rhigh series resistors in the level shift) the
circuit without mismatch divides there and not at -13.5 dBm (375 mVpp at
-13 dBm), and 19 of 30 samples fail (``signoff sim signoff/divider.toml
lock`` at commit 2d52bec, the mirror-loaded servo). The servo holds qb's
DC within 1.1 mV in every sample of that draw, so the failures come from
the other groups of note 7.2 and the gain that is left. The design review
found 7 of 30 failing with the followers' and the quad's areas nominal
(finding J3). The row therefore needs division gain at 125 C, from the
transimpedance or from the lower pair's series resistance, within the rows
that bound them: typical at
50.6 GHz and 0 dBm, fast_cold at 27 GHz and 0 dBm, and slow_cold at 46 and
48.3 GHz and 0 dBm.

Three variants were run on that tree with the lengths edited, the rfb
variants with the core redrawn by ``make layout``. Each was judged by lock
runs without mismatch at those points and at slow_hot, 40.5 GHz, stepping
the power down by 0.5 dB, and by the 30-sample draw at -13 dBm. The table
gives the drift in degrees where no other unit is named.

=================  ==========  ==========  ==========  ==========  ==========  ==========
Variant            Lowest      tt,         fast_cold,  slow_cold,  -13 dBm     slow_cold,
                   dividing    50.6 GHz    27 GHz      46 and      draw        40 GHz,
                   power,                              48.3 GHz                -10 dBm,
                   slow_hot                                                    30 samples
=================  ==========  ==========  ==========  ==========  ==========  ==========
kept core          -13 dBm     0.83        0.08        0.56, 0.13  19 of 30    1 of 30
rfb 2.5 um         -14 dBm     0.82        0.09        0.46, 0.42  11 of 30    2 of 30
series 0.75 um     -14 dBm     0.58        0.09        0.83, 0.62  11 of 30    not run
both               -14.5 dBm   1.10        0.07        0.68, 0.50  4 of 30     0 of 30
=================  ==========  ==========  ==========  ==========  ==========  ==========

rfb 2.5 um raises rfb and rdamp together from 412 to 458 ohm at 27 C, and
0.75 um of rhigh lowers the series resistor from 183 to 149 ohm. Either
alone gains about 1 dB without mismatch but fails the same 11 samples of
the -13 dBm draw. rfb 2.5 um alone also fails slow_cold samples 9 (65 deg)
and 29 (7.1 deg) at 40 GHz and -10 dBm. Together they gain 1.5 dB, fail
samples 4, 9, 24 and 29 of the -13 dBm draw, and at slow_cold divide in all
30 samples, sample 9 with 0.80 deg. The higher lower-pair pole seems to damp
the period doubling of note 7.1 that the longer rfb alone brought on in
sample 9, though no run isolates the two. The design keeps both changes
(commit 4a11bce). With the symmetric-load servo of note 9.2 the -13 dBm
draw failed 3 of 30 (samples 14, 16 and 27, commit fbae9c7), the best
figure of the attempts, and with the quieter servo of note 9.7, whose
lower sense resistance loads qb at fin, it fails 4 of 30 (sample 3 too,
with 7.95 deg, commit 31324b5). The kept circuit's figures are in note
9.5.

Each change costs margin elsewhere. The lower pair's forward bias with the
input off at fast_cold, 3.0 V, rose from 0.284 to 0.288 V with the two
changes (levels testbench), and to 0.290 V with the servo's 12 uA tail,
against the project's 0.3 V. Typical at 50.6 GHz drifts 1.10 deg against
0.83 deg. ``mismatch_margin`` stays in signoff/pending with the kept
circuit's figure and the best figure of the three attempts.

9.7 Input noise
---------------

The servo of note 9.2, with 6.0 kohm rhigh sense resistors at 27 C
(4.8 kohm at 125 C), had 15.5 (tt), 18.1 (slow_hot), 16.0 (slow_cold) and
12.9 nV/rtHz (fast_cold) of input noise at 1 MHz against the 8 nV/rtHz of
the plan's section 12, the two resistors carrying 79 to 87% of the noise
power and its MOS devices 6.4 nV/rtHz at tt and 8.2 nV/rtHz at slow_hot.
The budget asks for both less resistance and a quieter pair, and the
resistors' real part loads qb at fin, where the pair's gate capacitance is
a short. Each variant below was run with ``signoff sim
signoff/divider.toml servo_noise servo`` at every corner and with the lock
testbench at slow_hot, 40.5 GHz and -14.5, -14 and -13.5 dBm, without
mismatch, schematic servo and extracted core (commit 556d6c1 with the cell
edited). The table gives the noise at slow_hot, the worst corner, the DC
loop gain at slow_hot, whose row asks for at least 8, and the output swing
at -14.5 dBm, where the margins search asks for 300 mVpp.

=====================================  ===========  ===========  ===========
Variant                                Noise,       DC loop      Swing at
                                       slow_hot     gain,        -14.5 dBm
                                       (nV/rtHz)    slow_hot     (mVpp)
=====================================  ===========  ===========  ===========
servo of note 9.2                      18.1         10.1         385
1 sense resistors 1.34 kohm            11.2         10.1         351
2 1.04 kohm, pair 480/2 um at 450 uA,  8.39         8.98         333
  loads 100/4 um
3 as 2, 0.90 kohm, 600 uA              7.77         7.33         316
4 as 2, 0.90 kohm, pair 960/1 um       7.27         7.16         316
5 as 4, 0.99 cross ratio               7.27         7.65         316
6 as 5, pair 640/1.5 um                7.62         9.30         316
7 as 6, loads 100/6 um                 7.59         6.61         316
8 as 6, 0.76 kohm                      7.17         9.30         285
9 as 6, 0.98 cross ratio (kept)        7.62         8.39         316
=====================================  ===========  ===========  ===========

Lower resistance alone (1) left the MOS devices' share over the budget at
slow_hot. A larger tail (2, 3) cut the pair's noise, but at 600 uA the
higher PMOS gm lowered the loop gain below 8. Every pair from variant 2 on
has 960 um2 of gate a device. With L of 1 um (4, 5) the pair lost gain to
its own output conductance, and longer loads (7) left it too little drain
headroom at 3.0 V and 125 C. 0.76 kohm (8) met the noise with 10% to spare
but took the swing at -14.5 dBm below 300 mVpp, a 0.5 dB loss of margin at
slow_hot. The design keeps variant 9 (commit 31324b5), with the 0.98 cross
ratio of note 9.2 rather than 0.99, so that the cross devices' mismatch
cannot latch either side: 6.50 (tt), 7.62 (slow_hot), 6.49 (slow_cold) and
5.46 nV/rtHz (fast_cold), 4.7% under the budget at slow_hot, with a DC loop
gain of 8.39 there, 4.9% over its row. Both rows are thin; what would widen
them is less real load on qb at fin, which no resistor gives. The sense
resistors now carry 65 to 77% of the noise power, the pair 18 to 28% and the
loads 5 to 7%.

The lower resistance costs gain at the edge of the -13 dBm draw: sample 3,
which drifted 3.53 deg with the servo of note 9.2, drifts 7.95 deg, so 4 of
30 samples fail there against 3 (``signoff sim signoff/divider.toml lock
--corner slow_hot --at fin=40.5e9 --at pin=-13 --samples 30`` at commit
31324b5). That row stood in signoff/pending before this change and stays
there (note 9.6).

The servo's area rises with it: the pair takes 1920 um2 of gate and the
loads 1600 um2, against 960 and 400 um2 before, which the drawn macro's
floor plan will have to hold. Its current rises from 162 to 462 uA.
