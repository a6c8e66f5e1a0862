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
named. The division, swing, current, stability, stress, mismatch, model,
peer, noise-floor (slow corners) and input-match figures come from
``signoff run signoff/divider.toml`` at commit fbae9c7, and the core area
from ``signoff run signoff/core.toml`` at commit 57e7b9f. The noise
floor at tt and fast_cold comes from the noise testbench at commit 57e7b9f,
whose only change is how the testbench reads its operating point, and the
lowest dividing powers from ``make margins`` at the same commit. The draws
of seeds 2027 and 3113 are ``signoff sim`` runs at commit fbae9c7 (design
notes 9.5).

=====================================  ==========================  ==============  =========
Parameter                              Condition                   Value           Source
=====================================  ==========================  ==============  =========
Phase drift over 40 output cycles      38 to 40.5 GHz, -10 dBm     0.41 deg        extracted
Division in 30 mismatch samples        40 GHz, -10 dBm, each       1.10 deg worst  extracted
                                       corner, project draw
Division in 30 mismatch samples        40 GHz, -10 dBm, each       1 of 240 fail   extracted
                                       corner, seeds 2027, 3113    at both slow
                                                                   corners
Division in 100 mismatch samples       40 GHz, -10 dBm, slow_hot   1.20 deg worst  extracted
                                       and slow_cold
Division in 30 mismatch samples        40.5 GHz, -13 dBm,          3 of 30 fail    extracted
                                       slow_hot
Quad-base DC while dividing            40 GHz, -10 dBm, 100        0.56 mV sigma   extracted
                                       samples, slow_hot
Locking range, model                   0 dBm, tt                   3.45 : 1        model
Lowest dividing power                  40.5 GHz, tt                -20.5 dBm      extracted
Lowest dividing power                  40.5 GHz, slow_hot          -14.5 dBm      extracted
Output swing                           40 GHz input, -10 dBm       437 mVpp        extracted
Supply current                         3.3 V, tt, dividing         22.4 mA         extracted
Supply current, power-down             pd high, 3.6 V              0.61 uA         extracted
Active-load loop phase margin          input off                   75.7 deg        extracted
Offset servo phase margin              input off                   54.5 deg        extracted
Offset servo DC loop gain              input off                   10.1            extracted
Largest npn13G2 Vce                    dividing, 3.6 V, 125 C      1.21 V          extracted
Core area                              drawn rfd_core              1995 um2        extracted
Sensitivity advantage over the         40 GHz, each corner         6.0 dB worst    schematic
resistive-load peer                                                                peer
Added phase-noise floor at fin/2       40 GHz, -10 dBm, slow_hot   -143.1 dBc/Hz   extracted
Input return loss against 100 ohm      38 to 40.5 GHz, slow_hot    -12.1 dB        extracted
=====================================  ==========================  ==============  =========

5. Locking range and sensitivity
================================

The figure shows the lowest dividing power against the input frequency at
each corner. The solid lines are the model's lower boundary and the dashed
lines the power above which its offset rule closes the curve. The circles are
transistor points of ``make margins`` (commit 57e7b9f, extracted core): the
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
tt         21.3 to 73.6 GHz    3.45                -20.6 dBm           20.4 to
                                                                       75.5 GHz
slow_hot   17.4 to 64.0 GHz    3.67                -15.3 dBm           16.0 to
                                                                       69.6 GHz
slow_cold  18.3 to 67.0 GHz    3.66                -19.9 dBm           17.6 to
                                                                       63.7 GHz
fast_cold  26.5 to 92.7 GHz    3.49                -25.3 dBm           25.8 to
                                                                       64.6 GHz
=========  ==================  ==================  ==================  ==============

The model's figures and the transistors' edges come from the model and edge
testbenches of ``signoff run signoff/divider.toml`` at commit fbae9c7. The
model's edges lie within 5.2% of the transistors' at tt and slow_cold, and
its lower edge within 8% at every corner but slow_hot (8.8%). Its upper edge
is 8.1% low at slow_hot, and at fast_cold it is 43.5% high, because the
transistors stop dividing at 64.7 GHz and fail up to at least 71.1 GHz
with 14 to 108 deg of drift, a gap for which the model has no rule. These
three misses stand in signoff/pending. The margins search of ``make margins``
(commit 57e7b9f, extracted core), which also asks 300 mVpp of swing, gives
bands at 0 dBm of 20.5 to 70.5 GHz at tt, 16.2 to 59.0 GHz at slow_hot,
17.7 to 62.0 GHz at slow_cold and 26.1 to 88.7 GHz at fast_cold; its coarse
grid of 16% steps does not land in the fast_cold gap, so its upper edge there
is the one beyond the gap.

The peer testbench finds the lowest dividing power at 40 GHz of the divider
and of its resistive-load peer (rfd_div2_res, schematic, the same 5 mA core
current) by bisection of the lock testbench to 0.25 dB, and compares the
model's figure at the same corner with the divider's. Its results are below.

=========  ===========  ===========  =========  ==========  ===========
Corner     Divider      Peer         Advantage  Model       Model error
=========  ===========  ===========  =========  ==========  ===========
tt         -21.00 dBm   -13.00 dBm   8.0 dB     -20.61 dBm  +0.39 dB
slow_hot   -14.75 dBm   -8.75 dBm    6.0 dB     -15.45 dBm  -0.70 dB
slow_cold  -19.75 dBm   -11.75 dBm   8.0 dB     -19.89 dBm  -0.14 dB
fast_cold  -25.00 dBm   -16.00 dBm   9.0 dB     -25.36 dBm  -0.36 dB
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
``make return-loss-png`` at commit a6078e3, which runs ``signoff sim
signoff/divider.toml return_loss`` at every corner on the extracted core,
with the other blocks from their schematics.

The worst figure from 38 to 40.5 GHz at each corner is listed below with the
figures at the two band edges.

=========  ==========  ==========  =====================
Corner     38 GHz      40.5 GHz    Worst, 38 to 40.5 GHz
=========  ==========  ==========  =====================
tt         -14.46 dB   -13.87 dB   -13.87 dB
slow_hot   -12.70 dB   -12.11 dB   -12.11 dB
slow_cold  -13.29 dB   -12.71 dB   -12.71 dB
fast_cold  -15.63 dB   -15.11 dB   -15.11 dB
=========  ==========  ==========  =====================

The match falls with frequency at every corner, and the worst figure lies at
40.5 GHz. There the input looks like 101 ohm in parallel with 16 fF at tt,
and like 111 ohm in parallel with 19 fF at slow_hot, where the rppd
termination is at its high corner. The project's bound of -10 dB is met with
2.1 dB to spare at slow_hot, where the match reaches -10 dB at 51 GHz. With
the core from its schematic (``--schematic``, same commit) the worst figure
is -14.00 dB at tt and -12.31 dB at slow_hot, 0.13 and 0.20 dB better than
with the extracted core.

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

With pd high every current sink is off and the supply current is 0.61 uA
worst at 3.6 V (extracted). Both outputs rise toward vcc and the output
carries no edges. Division returns after pd falls: the power-down testbench
releases pd at 2.05 ns, kicks the loop once the bias has settled (16 ns
later at slow_hot) and reads 0.20 deg of drift worst over the last 40
output cycles (``signoff run`` at commit fbae9c7).

The offset servo settles inside that window. In one run outside signoff at
slow_hot, 40.5 GHz, -13 dBm and 3.0 V with a mismatch sample that does not
divide without the servo, the divider released with 0.67 deg of drift, and
with the input off the quad-base DC came within 2.2 mV 15 ns after release
and within 1 mV after 30 ns (design notes 9.4).

8. Margins
==========

The lowest dividing power and the bands below come from ``make margins``
(commit 57e7b9f, extracted core, no mismatch). A point counts there as
dividing when its drift is at most 5 deg and its swing at least 300 mVpp,
which puts the tt band at 0 dBm at 70.5 GHz although the drift alone stays
under 5 deg further up.

=========  ============  ==============  ==================  ==================
Corner     38 GHz        40.5 GHz        Band at -10 dBm     Band at 0 dBm
=========  ============  ==============  ==================  ==================
tt         -21.0 dBm     -20.5 dBm       22.0 to 85.2 GHz    20.5 to 70.5 GHz
slow_hot   -15.5 dBm     -14.5 dBm       20.5 to 54.5 GHz    16.2 to 59.0 GHz
slow_cold  -20.0 dBm     -19.5 dBm       19.2 to 77.1 GHz    17.7 to 62.0 GHz
fast_cold  -24.5 dBm     -25.0 dBm       28.2 to 87.8 GHz    26.1 to 88.7 GHz
=========  ============  ==============  ==================  ==================

In mismatch the slow_hot corner has the least to spare. At 40 GHz and
-10 dBm none of 200 samples (100 at slow_hot and 100 at slow_cold) fails,
the worst drifting 1.20 deg, but at slow_hot, 40.5 GHz and -13 dBm, 3 of 30
fail (signoff run signoff/divider.toml at commit fbae9c7, design notes 9.5
and 9.6).

9. Layout
=========

The core is drawn by ``layout/rfd_core.py``: the quad as a common-centroid
2 by 4 array of the kit's npn13G2 cell, the lower pair in ABBA order, the
load pair and its resistors mirrored about the same axis, and the sinks
below. It measures 36.0 by 55.4 um (1995 um2). The lb pins sit at its two
sides, level with the ld pins, so that the level shift can be placed beside
it. The picture is made by ``make layout-png``.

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
input at -10 dBm, is listed below for each corner. The figures at the slow
corners come from the noise testbench of ``signoff run
signoff/divider.toml`` at commit fbae9c7, and those at tt and fast_cold from
``signoff sim signoff/divider.toml noise`` at commit 57e7b9f, whose
testbench reads its operating point from a file of its own. Both are on the
extracted core with the other blocks from their schematics. The floor is
L = 4 pi^2 f0 sigma_t^2, where sigma_t is the RMS difference between 208
output zero crossings of the noisy run and those of the zero-amplitude
reference run. The solver's floor is the same figure between two
zero-amplitude runs with 0.5 ps and 0.35 ps largest steps.

=========  ===============  =========  ===============
Corner     Floor            sigma_t    Solver's floor
=========  ===============  =========  ===============
tt         -152.0 dBc/Hz    28.3 fs    -201.1 dBc/Hz
slow_hot   -143.1 dBc/Hz    79.1 fs    -173.0 dBc/Hz
slow_cold  -149.1 dBc/Hz    39.7 fs    -177.3 dBc/Hz
fast_cold  -153.9 dBc/Hz    22.7 fs    -215.8 dBc/Hz
=========  ===============  =========  ===============

The project's bound of -150 dBc/Hz is met at tt and fast_cold and missed by
6.9 dB at slow_hot and 0.9 dB at slow_cold.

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

Inside its band, up to its crossover near 13 to 20 MHz, the offset servo
writes its own input noise onto the quad bases, where a DC difference turns
the output phase. ngspice has no periodic noise analysis and its MOS devices
make no noise in a transient, so this contribution is an estimate. It is the
servo's input-referred density from a .noise analysis at 1 MHz, v_n, times
the output phase per mV of static quad-base offset measured in lock runs, K
in rad/V, as L = 20 log10(K v_n) - 3.01 dB.

The density comes from the servo noise testbench (``signoff sim
signoff/divider.toml servo_noise --corner tt,slow_hot,slow_cold,fast_cold
--samples 0`` at commit fbae9c7, schematic). It runs the servo alone, its
sense inputs held at the quad-base level of a replica input buffer with the
input off and its outputs into the followers' 1.5 kohm base resistors. At tt
the replica's level is within 0.4 mV of the quad-base DC in a lock run. The
sensitivity comes from the qb_sensitivity testbench (``signoff sim
signoff/divider.toml qb_sensitivity --samples 0`` at every corner, commit
fbae9c7, extracted core with the other blocks from their schematics). It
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
tt         15.5 nV/rtHz     16.1 nV/rtHz     -0.373 deg/mV    -142.9 dBc/Hz
slow_hot   18.1 nV/rtHz     18.9 nV/rtHz     -0.209 deg/mV    -146.6 dBc/Hz
slow_cold  16.0 nV/rtHz     16.5 nV/rtHz     -0.229 deg/mV    -146.9 dBc/Hz
fast_cold  12.9 nV/rtHz     13.4 nV/rtHz     -0.377 deg/mV    -144.5 dBc/Hz
=========  ===============  ===============  ===============  ===============

The project's bound of 8 nV/rtHz, the noise of the followers' own two
1.5 kohm bias resistors that the servo replaces inside its band, is missed
at every corner. The two 4.8 kohm rhigh sense resistors carry 79% (slow_hot)
to 87% (slow_cold) of the noise power at 1 MHz, the input pair 8 to 14% and
the four load devices the rest. With the resistors shorted in a copy of the
testbench run outside signoff, the first, mirror-loaded servo's MOS devices
gave 6.2 (tt), 7.9 (slow_hot), 5.5 (slow_cold) and 5.1 nV/rtHz (fast_cold).
The resistors are sized for the load that they put on qb at fin (design
notes 9.2).

Inside the servo's band the estimate lies above the divider's own floor at
tt (9.1 dB), slow_cold (2.2 dB) and fast_cold (9.4 dB), and 3.5 dB below it
at slow_hot. It takes the servo's whole input noise onto qb. With a loop
gain T only T/(1+T) of it reaches qb, about 0.8 dB less at the loop gain of
10 that the servo_loop_gain row reads at slow_hot, and above the crossover
the contribution falls away. The two slopes agree within 1.6% at tt and
fast_cold, but differ by 14% at slow_hot (-0.224 and -0.195 deg/mV) and 11%
at slow_cold (-0.217 and -0.241 deg/mV), where the phase is least linear in
the offset.
