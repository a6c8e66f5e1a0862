=====================================
RFD2 regenerative divide-by-two
=====================================

-----------------------------------------------
Datasheet, IHP SG13G2
-----------------------------------------------

1. Description
==============

RFD2 is a regenerative (Miller) divide-by-two for the 38 to 40.5 GHz feedback
path of a 76 to 81 GHz radar synthesizer. A double-balanced Gilbert mixer
multiplies the input, on its upper quad, with its own output, on its lower
pair, and the loop sustains only fin/2. The quad drives differential
shunt-shunt feedback active loads in place of collector resistors, with
series damping resistors in their feedback path. The output is differential
CML into a copy of the divider's own input buffer. Bias currents are mirrored
from a 200 uA bench current, and a power-down pin turns every sink off. There
is no trim.

An offset servo holds the DC difference of the quad bases near zero. It
senses them through a low-pass filter with its crossover at 13 to 20 MHz,
far below fin/2, and steers a small current between the input followers'
bases, so that the followers' own mismatch does not reach the quad as a
switching offset.

Every figure below names the run that made it and whether it comes from the
model, the schematic or the extracted layout. "Extracted" means the drawn
core (quad, lower pair, active load and their sinks) extracted by Magic,
capacitance only, with the other blocks as transistors from their schematics
with estimated wire loads.

2. Pins
=======

The divider is the subcircuit rfd_div2 in ``cells/rfd_div2.spice``. Its pins
are listed below.

=====  =========  ===================================================
Pin    Direction  Function
=====  =========  ===================================================
vcc    supply     3.0 to 3.6 V
gnd    supply     ground and substrate
inp    input      input, positive, AC-coupled, 100 ohm differential
inn    input      input, negative
outp   output     fin/2, CML, positive
outn   output     fin/2, CML, negative
iref   input      200 uA bias current into the pin
pd     input      power-down, high turns every current sink off
=====  =========  ===================================================

3. Operating conditions
=======================

The divider is specified over the conditions below. The corners of the
sign-off runs are tt (3.3 V, 27 C), slow_hot (ss devices and wcs passives,
3.0 V, 125 C), slow_cold (ss and wcs, 3.0 V, -40 C) and fast_cold (ff and
bcs, 3.6 V, -40 C).

=====================  =====================================================
Condition              Range
=====================  =====================================================
Supply                 3.0 to 3.6 V
Temperature            -40 to 125 C
Bias current           200 uA
Input                  38 to 40.5 GHz, -10 dBm available from 100 ohm
Output load            one copy of the input buffer (100 ohm termination)
=====================  =====================================================

4. Characteristics
==================

The table gives the worst figure over the corners unless a condition is
named. The division, swing, current, stability, stress, mismatch,
noise-floor and input-match figures come from ``signoff run
signoff/divider.toml`` at commit 31324b5, and the core area from ``signoff
run signoff/core.toml`` at commit b8bfe73. The model and peer figures come
from ``signoff sim signoff/divider.toml model peer edge`` at commit
0dbba83, whose only change is the model AC deck's node shunt (design notes
5.5), and the lowest dividing powers from ``make margins`` at commit
31324b5. The draws of seeds 2027 and 3113 are ``signoff sim`` runs at
commit 31324b5 (design notes 9.5). The core drawn at commit b8bfe73 has its
lower and load pairs' collector via pads 0.02 um further from the emitter
pads than at commit 31324b5; ``make netcaps`` at commit d08f63a, whose
layout script is 31324b5's, and at b8bfe73 gives no net's extracted wiring
a change larger than 0.13 fF (xmix_tail, 22.77 to 22.64 fF).

=====================================  ==========================  ==============  =========
Parameter                              Condition                   Value           Source
=====================================  ==========================  ==============  =========
Phase drift over 40 output cycles      38 to 40.5 GHz, -10 dBm     0.40 deg        extracted
Division in 30 mismatch samples        40 GHz, -10 dBm, each       1.10 deg worst  extracted
                                       corner, project draw
Division in 30 mismatch samples        40 GHz, -10 dBm, each       1 of 240 fail   extracted
                                       corner, seeds 2027, 3113    at both slow
                                                                   corners
Division in 100 mismatch samples       40 GHz, -10 dBm, slow_hot   1.23 deg worst  extracted
                                       and slow_cold
Division in 30 mismatch samples        40.5 GHz, -13 dBm,          4 of 30 fail    extracted
                                       slow_hot
Quad-base DC while dividing            40 GHz, -10 dBm, 100        0.50 mV sigma   extracted
                                       samples, slow_hot
Locking range, model                   0 dBm, tt                   3.45 : 1        model
Lowest dividing power                  40.5 GHz, tt                -20.5 dBm       extracted
Lowest dividing power                  40.5 GHz, slow_hot          -14.5 dBm       extracted
Output swing                           40 GHz input, -10 dBm       437 mVpp        extracted
Supply current                         3.3 V, tt, dividing         22.7 mA         extracted
Supply current, power-down             pd high, 3.6 V, sign-off    0.64 uA         extracted
                                       corners
Active-load loop phase margin          input off                   75.7 deg        extracted
Offset servo phase margin              input off                   65.6 deg        extracted
Offset servo DC loop gain              input off                   8.39            extracted
Offset servo input noise               1 MHz, slow_hot             7.62 nV/rtHz    schematic
Largest npn13G2 Vce                    dividing, 3.6 V, 125 C      1.21 V          extracted
Core area                              drawn rfd_core              1995 um2        extracted
Sensitivity advantage over the         40 GHz, each corner         6.25 dB worst   schematic
resistive-load peer                                                                peer
Added phase-noise floor at fin/2       40 GHz, -10 dBm, slow_hot   -142.4 dBc/Hz   extracted
Input return loss against 100 ohm      38 to 40.5 GHz, slow_hot    -12.1 dB        extracted
=====================================  ==========================  ==============  =========

5. Locking range and sensitivity
================================

The figure shows the lowest dividing power against the input frequency at
each corner. The solid lines are the model's lower boundary and the dashed
lines the power above which its offset rule closes the curve. The circles are
transistor points of ``make margins`` (commit 31324b5, extracted core): the
lowest dividing power at 38 and 40.5 GHz and the band edges at -10 and 0 dBm,
judged by the lock rows' own test (drift at most 5 deg). The plot is made by
``make plots``.

.. image:: sensitivity.png

The model's figures and the transistors' band at 0 dBm are listed below for
each corner. The transistor edges come from the edge testbench, a scan and
bisection of the lock testbench to 0.5% in fin.

=========  ==================  ==================  ==================  ==============
Corner     Model band, 0 dBm   Model range ratio   Model, 40.5 GHz     Transistors
=========  ==================  ==================  ==================  ==============
tt         21.3 to 73.6 GHz    3.45                -20.4 dBm           20.5 to
                                                                       76.0 GHz
slow_hot   17.4 to 64.2 GHz    3.68                -15.1 dBm           16.0 to
                                                                       70.1 GHz
slow_cold  18.3 to 67.0 GHz    3.66                -19.7 dBm           17.7 to
                                                                       64.1 GHz
fast_cold  26.5 to 92.7 GHz    3.49                -25.2 dBm           26.0 to
                                                                       64.6 GHz
=========  ==================  ==================  ==================  ==============

The model's figures and the transistors' edges come from the model and edge
testbenches of ``signoff sim signoff/divider.toml model peer edge`` at
commit 0dbba83, whose only change from 31324b5 is the model AC deck's node
shunt (design notes 5.5). The model's edges lie within 4.5% of the
transistors' at tt and slow_cold, and its lower edge within 8% at every
corner but slow_hot (8.8%). Its upper edge is 8.4% low at slow_hot, and at
fast_cold it is 43.5% high, because the transistors stop dividing at
64.6 GHz and fail up to at least 71.1 GHz with 14 to 108 deg of drift (edge
testbench at commit fbae9c7), a gap for which the model has no rule. These
three misses stand in signoff/pending. The margins search of ``make
margins`` (commit 31324b5, extracted core), which also asks 300 mVpp of
swing, gives bands at 0 dBm of 20.5 to 70.5 GHz at tt, 16.2 to 59.6 GHz at
slow_hot, 17.7 to 62.6 GHz at slow_cold and 26.1 to 89.6 GHz at fast_cold;
its coarse
grid of 16% steps does not land in the fast_cold gap, so its upper edge there
is the one beyond the gap.

The peer testbench finds the lowest dividing power at 40 GHz of the divider
and of its resistive-load peer (rfd_div2_res, schematic, the same 5 mA core
current) by bisection of the lock testbench to 0.25 dB, and compares the
model's figure at the same corner with the divider's. Its results are below.

=========  ===========  ===========  =========  ==========  ===========
Corner     Divider      Peer         Advantage  Model       Model error
=========  ===========  ===========  =========  ==========  ===========
tt         -20.75 dBm   -12.75 dBm   8.0 dB     -20.47 dBm  +0.28 dB
slow_hot   -14.75 dBm   -8.50 dBm    6.25 dB    -15.21 dBm  -0.46 dB
slow_cold  -19.75 dBm   -11.50 dBm   8.25 dB    -19.79 dBm  -0.04 dB
fast_cold  -24.75 dBm   -16.00 dBm   8.75 dB    -25.22 dBm  -0.47 dB
=========  ===========  ===========  =========  ==========  ===========

5.1 Input match
---------------

The input is terminated on chip by a 100 ohm rppd resistor across inp and
inn, which the coupling capacitors and the followers' bases load in
parallel. The return loss is the differential-mode \|S11\| against 100 ohm,
computed from the input impedance in a small-signal AC run of the return
loss testbench. That testbench holds the whole divider at its operating
point with the input off and the next stage's input buffer on the outputs.
The swing of a -10 dBm input is not included. The figures below come from
``make return-loss-png`` at commit 31324b5, which runs ``signoff sim
signoff/divider.toml return_loss`` at every corner on the extracted core,
with the other blocks from their schematics.

The worst figure from 38 to 40.5 GHz at each corner is listed below with the
figures at the two band edges.

=========  ==========  ==========  =====================
Corner     38 GHz      40.5 GHz    Worst, 38 to 40.5 GHz
=========  ==========  ==========  =====================
tt         -14.41 dB   -13.82 dB   -13.82 dB
slow_hot   -12.67 dB   -12.08 dB   -12.08 dB
slow_cold  -13.26 dB   -12.69 dB   -12.69 dB
fast_cold  -15.57 dB   -15.05 dB   -15.05 dB
=========  ==========  ==========  =====================

The match falls with frequency at every corner, and the worst figure lies at
40.5 GHz. The project's bound of -10 dB is met with 2.1 dB to spare at
slow_hot. At commit a6078e3, with the servo of that time, the input looked
like 101 ohm in parallel with 16 fF at tt and like 111 ohm in parallel with
19 fF at slow_hot at 40.5 GHz, where the rppd termination is at its high
corner, the match reached -10 dB at 51 GHz at slow_hot, and with the core
from its schematic (``--schematic``) the worst figure was -14.00 dB at tt
and -12.31 dB at slow_hot, 0.13 and 0.20 dB better than with the extracted
core. The servo of design notes 9.7 moved the worst figures by under
0.06 dB.

The figure shows \|S11\| from 20 to 60 GHz at each corner, with the band
shaded and the -10 dB bound dashed. It is made by ``make return-loss-png``.

.. image:: input_return_loss.png

6. Output
=========

The figure shows the differential output over the last 200 ps of the lock
testbench at tt, 40 GHz and -10 dBm (extracted core), made by ``make plots``.

.. image:: output_40g.png

7. Power-down
=============

With pd high every current sink is off and the supply current is 0.64 uA
worst at 3.6 V over the sign-off corners (extracted). With ff devices at
125 C it reaches 4.91 uA at 3.0 V (``make crossings`` at commit 0dbba83,
extracted core). Both outputs rise toward vcc and the output carries no
edges. Division returns after pd falls: the power-down testbench
releases pd at 2.05 ns, kicks the loop once the bias has settled (16 ns
later at slow_hot) and reads 0.12 deg of drift worst over the last 40
output cycles (``signoff run`` at commit 31324b5).

The offset servo settles inside that window. In one run outside signoff at
slow_hot, 40 GHz, -10 dBm and 3.0 V with the mismatch sample that leaves
the largest follower offset on qb (-11.4 mV with the servo's steering off,
though that sample still divides), the quad-base DC with the input off came
within 1 mV of its final -1.23 mV 13.7 ns after release, and the divider
released with 0.28 deg of drift (design notes 9.4, commit 31324b5).

8. Margins
==========

The lowest dividing power and the bands below come from ``make margins``
(commit 31324b5, extracted core, no mismatch). A point counts there as
dividing when its drift is at most 5 deg and its swing at least 300 mVpp,
which puts the tt band at 0 dBm at 70.5 GHz although the drift alone stays
under 5 deg further up.

=========  ============  ==============  ==================  ==================
Corner     38 GHz        40.5 GHz        Band at -10 dBm     Band at 0 dBm
=========  ============  ==============  ==================  ==================
tt         -21.0 dBm     -20.5 dBm       22.0 to 84.4 GHz    20.5 to 70.5 GHz
slow_hot   -15.0 dBm     -14.5 dBm       20.5 to 53.9 GHz    16.2 to 59.6 GHz
slow_cold  -20.0 dBm     -19.5 dBm       19.2 to 76.4 GHz    17.7 to 62.6 GHz
fast_cold  -24.5 dBm     -25.0 dBm       28.2 to 87.8 GHz    26.1 to 89.6 GHz
=========  ============  ==============  ==================  ==================

In mismatch the slow_hot corner has the least to spare. At 40 GHz and
-10 dBm none of 200 samples (100 at slow_hot and 100 at slow_cold) fails,
the worst drifting 1.23 deg, but at slow_hot, 40.5 GHz and -13 dBm, 4 of 30
fail (signoff run signoff/divider.toml at commit 31324b5, design notes 9.5
to 9.7).

9. Layout
=========

The core is drawn by ``layout/rfd_core.py``: the quad as a common-centroid
2 by 4 array of the kit's npn13G2 cell, the lower pair in ABBA order, the
load pair and its resistors mirrored about the same axis, and the sinks
below. It measures 36.0 by 55.4 um (1995 um2). The lb pins sit at its two
sides, level with the ld pins, so that the level shift can be placed beside
it. ``signoff run signoff/core.toml`` at commit b8bfe73 finds no DRC error
in the kit's KLayout deck. The spacing rules beside wide lines, M1.e, Mn.e
and Mn.f (SG13G2 Layout Rules, sections 5.16 and 5.17), were also measured
on that commit's GDS by a KLayout script run by hand, which the project
does not keep: no space is under its limit. The picture is made by ``make
layout-png``.

.. image:: rfd_core_layout.png

10. Real-number model
=====================

``model/rfd_div2.sv`` is the divider's model for chip simulation, written
for Icarus Verilog (``iverilog -g2012``). Its input is the sign of
v(inp) - v(inn) as logic edges and the input amplitude A, the differential
peak voltage at inp/inn, as a real. With a = |G_in(fin)| A at the quad and
K(a) = (1/pi) times the integral of g(a cos t) cos t over 0 to pi, the point
(fin, A) lies inside the curve when all of these hold:

- K(a) |Hn(fin/2)| >= 1 (the fin/2 mode grows);
- 2 K(a)^2 Re{Hn(fin)} < 1 (an offset on the lower pair does not latch);
- |Hout(3fin/2)| <= |Hout(fin/2)| / 3 (the output keeps one crossing a
  half period).

The second and third rules are the project's own (design notes 5.2 and 5.3).
fin is taken from the time between rising input edges. The rules are
evaluated again only when that period moves by more than 1 fs plus 1e-9 of
itself, or A by more than 1e-9 of itself, so a steady input costs one
evaluation.

While the point lies inside the curve the model toggles outp and outn
DELAY_S after every rising input edge. Division starts on the
START_CYCLES-th rising edge inside the curve after the input comes on, and
not before the RELEASE_CYCLES-th rising edge after pd falls. The first edge
after a pause in the input takes the pause as its period. An edge outside the
curve stops the division, the outputs hold their levels, and the count of
START_CYCLES begins again.

The ports are listed below.

=========  =========  =====  ====  ==========================================
Port       Direction  Type   Unit  Function
=========  =========  =====  ====  ==========================================
clock_in   input      logic        sign of v(inp) - v(inn)
amplitude  input      real   V     differential peak of v(inp) - v(inn)
pd         input      logic        power-down, high turns the divider off
outp       output     logic        fin/2, positive
outn       output     logic        fin/2, negative
=========  =========  =====  ====  ==========================================

The parameters come from the include ``rfd_div2_params.svh``, which the
model testbench writes for one corner into its run folder. The corner is
chosen at compile time by the folder given to ``iverilog -I``. The
parameters are listed below.

==============================  =====  ==========================================
Parameter                       Unit   Meaning and source
==============================  =====  ==========================================
CORNER                                 corner of the fit
GIN_DC, GIN_POLE_HZ             1, Hz  G_in, pins to quad bases, one pole fitted
                                       from 20 to 150 GHz (block AC deck)
G_OFFSET_V, G_GAIN              V, 1   g(v), gain of the opened outer loop at
                                       1 GHz against a static quad offset v
                                       (block AC deck)
HN_POLE_*, HN_RES_*, HN_DIRECT  Hz, 1  Hn, the loop with the quad switched,
                                       normalised at 1 GHz, fitted from 4 to
                                       200 GHz (block AC deck)
OUT_POLE_*, OUT_RES_*,          Hz, 1  Hout, the same drive to the outputs
OUT_DIRECT                             (block AC deck)
SOURCE_GAIN                     1      \|v(inp) - v(inn)\| per volt of
                                       open-circuit peak of a 100 ohm source
                                       at 40 GHz (block AC deck)
DELAY_S                         s      rising input crossing to output
                                       crossing at 40 GHz, -10 dBm, modulo the
                                       input period (transistors)
START_CYCLES                    cycle  input cycles from input on to division
                                       (transistors)
RELEASE_CYCLES                  cycle  input cycles from pd release to
                                       division (transistors)
==============================  =====  ==========================================

The model does not use SOURCE_GAIN. Its testbench uses it to turn dBm into A.
DELAY_S, START_CYCLES and RELEASE_CYCLES come from the lock and power-down
testbenches, which the model testbench runs at its own corner and supply
(design notes 5.6 and 5.7). The cycles are rounded up, so at 40 GHz the
model never divides before the transistors. DELAY_S replaces a
first-harmonic estimate of the fit, which was about 7 ps longer than the
transistors' delay.

Before the first division outp is low and outn high. With pd
high both outputs are high, and they stay high after pd falls until division
starts, when outn goes low first. When pd rises every output edge still in
flight is dropped, and both outputs go high at once, or half an input period
after the last output edge if that edge is more recent. No output pulse is
shorter than half an input period.

X or Z on pd drives X on both outputs. They stay X until pd is high, or
until division starts RELEASE_CYCLES rising edges after pd falls to 0. X or
Z on clock_in with pd low drives X on both outputs. An edge from X or Z does
not count, and division starts again START_CYCLES clean rising edges later.
With pd high both outputs are high whatever clock_in does. A port still at X
or Z 1 fs after time zero counts as unknown.

At 0 dBm, typical, the model divides from 21.3 to 73.6 GHz against 20.4 to
75.5 GHz for the transistors (model and edge testbenches of ``signoff run
signoff/divider.toml`` at commit fbae9c7, extracted core). At the other
corners its upper edge at 0 dBm is 8.1% below the transistors' at slow_hot,
5.2% above at slow_cold and 43.5% above at fast_cold, where the transistors
stop at 64.6 GHz (section 5). These edges and the delay at 38 and 40.5 GHz
against the transistors are in design notes 5.

11. Added phase noise
=====================

The divider's added phase-noise floor at its 20 GHz output, with a 40 GHz
input at -10 dBm, is listed below for each corner. The figures come from
the noise testbench of ``signoff run signoff/divider.toml`` at commit
31324b5, on the extracted core with the other blocks from their
schematics. The floor is
L = 4 pi^2 f0 sigma_t^2, where sigma_t is the RMS difference between 208
output zero crossings of the noisy run and those of the zero-amplitude
reference run. The solver's floor is the same figure between two
zero-amplitude runs with 0.5 ps and 0.35 ps largest steps.

=========  ===============  =========  ===============
Corner     Floor            sigma_t    Solver's floor
=========  ===============  =========  ===============
tt         -151.9 dBc/Hz    28.6 fs    -200.4 dBc/Hz
slow_hot   -142.4 dBc/Hz    85.6 fs    -172.8 dBc/Hz
slow_cold  -149.0 dBc/Hz    40.1 fs    -176.9 dBc/Hz
fast_cold  -153.8 dBc/Hz    22.9 fs    -201.8 dBc/Hz
=========  ===============  =========  ===============

The project's bound of -150 dBc/Hz is met at tt and fast_cold and missed by
7.6 dB at slow_hot and 1.0 dB at slow_cold. With the servo's 6.0 kohm sense
resistors (commit fbae9c7) the slow_hot floor was -143.1 dBc/Hz: the
0.90 kohm resistors of design notes 9.7, whose 4kTR sources this testbench
carries, inject more noise current into qb at fin, and slow_hot lost
0.7 dB.

Every npn13G2 of the divider carries a series source at its base with the
density of its collector shot noise, VT sqrt(2q/Ic), and of its base and
emitter resistances, and every kit resistor a series source of 4kTR, each a
seeded piecewise-linear wave of independent samples every 1 ps, sized from
the operating point and switched on at 2.5 ns once the divider has started.
Crossings are paired from 3 ns on against a run that carries the same
sources at zero amplitude on the same time grid, so that the noise is the
only difference between the two.

The figure is an estimate. ngspice's devices make no noise in a transient,
and a .noise analysis of a divider sees only its balanced operating point,
so the sources stand in for the devices' own noise with densities from that
point. A source at the base is gated by its own device's gm, so a switched
device adds noise only while it conducts. At the operating point the
sources carry 82% (tt), 82% (slow_hot), 71% (slow_cold) and 85%
(fast_cold) of the divider's own .noise density at 20 GHz. The rest is
almost all the base resistance of the npn13G2's parasitic substrate
transistor (17% at tt and slow_hot, 29% at slow_cold, 15% at fast_cold),
which lies inside the model and cannot be reached from the device's
terminals, and the base shot noise (under 1%). Were that share to hold while
dividing, the floor would be up to 1.5 dB higher (slow_cold). The current sinks are
left out, since together they carry 0.01% at tt and their noise enters the
tails in common mode. The source resistance and the next stage are not
part of the divider and carry no sources. With every source doubled, a run
of the same testbench at tt outside signoff gave 63.7 fs against 31.8 fs,
so the noise stays in the small-signal range that the formula assumes.

Inside its band, up to its crossover near 14 to 24 MHz, the offset servo
writes its own input noise onto the quad bases, where a DC difference turns
the output phase. ngspice has no periodic noise analysis and its MOS devices
make no noise in a transient, so this contribution is an estimate. It is the
servo's input-referred density from a .noise analysis at 1 MHz, v_n, times
the output phase per mV of static quad-base offset measured in lock runs, K
in rad/V, as L = 20 log10(K v_n) - 3.01 dB.

The density comes from the servo noise testbench (``signoff sim
signoff/divider.toml servo_noise --corner tt,slow_hot,slow_cold,fast_cold
--samples 0`` at commit 31324b5, schematic). It runs the servo alone, its
sense inputs held at the quad-base level of a replica input buffer with the
input off and its outputs into the followers' 1.5 kohm base resistors. At tt
the replica's level is within 0.4 mV of the quad-base DC in a lock run. The
sensitivity comes from the qb_sensitivity testbench (``signoff sim
signoff/divider.toml qb_sensitivity --samples 0`` at every corner, commit
31324b5, extracted core with the other blocks from their schematics). It
makes three lock runs at 40 GHz and -10 dBm with 0, +2 and -2 mV in series
between the input buffer's qbp, which the servo senses, and the core's quad
base, so the servo cannot take the offset out. The sensitivity is the mean
of the slopes from 0 to +2 mV and from -2 mV to 0, in degrees of the 20 GHz
output. It is negative because a positive offset, which raises the core's
qbp, delays the output.

The servo's input noise, the sensitivity and the estimate are listed below
for each corner.

=========  ===============  ===============  ===============  ===============
Corner     Input noise,     Input noise,     Sensitivity      Estimated
           1 MHz            100 kHz                           phase noise
=========  ===============  ===============  ===============  ===============
tt         6.50 nV/rtHz     7.13 nV/rtHz     -0.382 deg/mV    -150.3 dBc/Hz
slow_hot   7.62 nV/rtHz     8.43 nV/rtHz     -0.244 deg/mV    -152.8 dBc/Hz
slow_cold  6.49 nV/rtHz     7.02 nV/rtHz     -0.234 deg/mV    -154.5 dBc/Hz
fast_cold  5.46 nV/rtHz     5.99 nV/rtHz     -0.386 deg/mV    -151.7 dBc/Hz
=========  ===============  ===============  ===============  ===============

The project's bound of 8 nV/rtHz, the noise of the followers' own two
1.5 kohm bias resistors that the servo replaces inside its band, is met at
every corner, by 4.7% at slow_hot. The two 0.90 kohm rhigh sense resistors
carry 65% (slow_hot) to 77% (slow_cold) of the noise power at 1 MHz, the
input pair 18 to 28% and the four load devices the rest. With 6.0 kohm
resistors and a smaller pair the servo gave 12.9 to 18.1 nV/rtHz and an
estimate of -142.9 to -146.9 dBc/Hz (commit fbae9c7); design notes 9.7
give the attempts between.

Inside the servo's band the estimate lies 1.6 dB above the divider's own
floor at tt and 2.1 dB above it at fast_cold, and 10.4 dB below it at
slow_hot and 5.5 dB below it at slow_cold. It takes the servo's whole input
noise onto qb. With a loop gain T only T/(1+T) of it reaches qb, about
1.0 dB less at the loop gain of 8.4 that the servo_loop_gain row reads at
slow_hot, and above the crossover the contribution falls away. The two
slopes agree within 2% at tt and fast_cold, but differ by 6.5% at slow_hot
(-0.252 and -0.236 deg/mV) and 12% at slow_cold (-0.221 and -0.248 deg/mV),
where the phase is least linear in the offset.
