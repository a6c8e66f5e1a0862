.. ----------------------------------------------------------------------------
.. design_review.rst  findings of the plan's design reviews and their runs
.. ----------------------------------------------------------------------------

=======================
RFD2 Design Review
=======================

1. First review
===============

The plan was reviewed by reading it and the kit's model cards. No record is
kept of any calculation made for the review, and this table was first
committed after the first cut of the cells. Each finding below names the failing
case, its severity, the fix, the run or test that covers it and the result of
the ``signoff run`` on ``signoff/divider.toml`` recorded in the README
(schematic figures). A finding whose run belongs to a part that is not built
yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 22 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - The model counts the core's DC gain twice (in K and in H), so its
       upper edge lands 35% or more above the transistors'.
     - high
     - All DC gain in K, H normalised to Hn(0) = 1.
     - Unit test of the fit on a loop with closed-form edges, and the
       model_agreement row.
     - Met: ``tests/test_model_fit.py`` puts the edges of a one-pole loop
       within 0.1% of their closed form; the model's upper edge at 0 dBm,
       typical, is 0.24% from the transistors' (section 5).
   * - R2
     - Loop gain 1.8 times higher and poles 1.5 times higher at fast_cold than
       at slow_hot leave no window between the upper edge and lower-edge
       suppression.
     - high
     - Each edge budgeted at its own corner. The transistors decide. In the
       design an 82 ohm resistor in series with each lower-pair base rolls the
       loop off (design notes 2.1), in place of degeneration.
     - wide and lock_phase rows at every corner; the recorded lower-edge
       search at fast_cold.
     - The case held: the first cut lost division at fast_cold, 30 GHz,
       0 dBm. After the fix wide is met at every corner (worst 0.33 deg,
       slow_cold, 46 GHz). The lower-edge search is the edge testbench
       (section 5, S2 row).
   * - R3
     - Output followers break the Vce limit, and the hot Vbe was understated.
     - high
     - No followers in the output stage; CML pre-amplifier and output pair
       with collectors at least 0.35 V below vcc.
     - vce row, with the worst device named by the stress testbench.
     - vce met: 1.21 V worst (slow_hot, 3.6 V, 125 C).
   * - R4
     - The quad's DC reaches x only through the feedback resistors, so x sits
       0.3 V below ld and the quad is forward biased when hot.
     - medium
     - Pull-ups in rfd_load feed 1.1 mA of the quad's 1.5 mA into x.
     - levels testbench: tail_headroom, quad_forward_bias and
       lower_forward_bias rows at every corner, 3.0 and 3.6 V.
     - Met: see the README's table for the worst values.
   * - R5
     - A decaying fin/2 mode keeps its zero crossings 2/fin apart and passes
       the lock figure.
     - medium
     - Drift 360 deg and period error 100% below 100 mV peak-to-peak or when
       the last ten cycles are 10% smaller than the first ten.
     - tests/test_lock.py: a decaying sine and a 60 mV sine must give 360 deg.
     - Passed (``make test``).
   * - R6
     - With pd high the mixer tail rises to 2.5 to 2.9 V on an lv sink.
     - medium
     - Every sink is sg13_hv_nmos (design notes 1.1).
     - pd testbench: pd_current and pd_release rows at 3.6 V, every corner.
     - Met: see the README's table.
   * - R7
     - A static quad offset closes the outer loop at DC, so the switched-state
       Tian margin measures a metastable point.
     - medium
     - The loop testbench drives the lower pair from a second rfd_shift on
       fixed levels, with real loads on ld.
     - load_phase_margin row, six cases (DM and CM; balanced and
       qbp - qbn at +0.3 and -0.3 V).
     - Met: 69.3 deg worst (fast_cold).
   * - R8
     - fbp/fbn joined xp/xn inside the core, so the probe could not reach the
       extracted core.
     - medium
     - fbp/fbn are separate pins of rfd_core, joined in rfd_div2.
     - load_phase_margin row, which instantiates rfd_core.
     - Pins kept apart. On the extracted core the row is met: 75.0 deg worst
       (fast_cold), see section 5.
   * - R9
     - The input followers slew at 46 GHz and 0 dBm with a 2 mA sink.
     - low
     - Plan: 3.5 mA a follower. Design: 2.8 mA, with a 277 ohm resistor that
       hides the sink's drain capacitance (design notes 1.4).
     - wide row at 46 GHz; supply_current row.
     - Met: wide at 46 GHz at every corner; supply 22.9 mA at typical.

2. Second review
================

Four more cases were found by reading the plan. Each was checked against the
design with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 24 20 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - S1
     - ld hangs one resistor drop below vcc while every current is mirrored
       from the fixed bench current, so a 10% resistor spread moves it out of
       the plan's 70 mV window at -40 C and 3.0 V.
     - medium
     - ld moved to 0.72 V below vcc (design notes 1.2); the forward-bias bound
       is 0.3 V, not the plan's 0.18 V.
     - levels rows at every corner at 3.0 and 3.6 V: high resistors at
       slow_cold, low resistors at fast_cold.
     - Met in the run. A run outside CI at ss, 3.0 V, -40 C with low
       resistors gave 0.44 V of tail headroom and 0.20 V of lower-pair forward
       bias.
   * - S2
     - The model's range is about 3:1 by construction, so its 2:1 row proves
       nothing and its lower edge can sit where the transistors do not divide.
     - medium
     - The edge testbench also searches the transistors' lower edge at 0 dBm,
       typical, and the model's lower-edge rule is kept only while it lands
       within 8% of it.
     - model_lower_edge row (project), edge testbench.
     - Met: 1.26% (section 5).
   * - S3
     - The model's input amplitude has two readings 6 dB apart.
     - medium
     - A is the differential peak voltage at inp/inn and G_in is taken from
       those pins; the 40 GHz sensitivity is compared with the transistors'.
     - model_sensitivity_agreement row (project), peer testbench.
     - Met at every corner: 0.66 dB worst (fast_cold, -24.16 against
       -23.50 dBm at 40 GHz), 0.51 dB at typical (section 5).
   * - S4
     - The Vce row passes on a divider that is not dividing.
     - medium
     - stress_post.py prints vce_max_v only when the lock window shows
       division (drift at most 5 deg) at full swing (at least 300 mV), and
       fails otherwise.
     - stress_division and stress_swing rows; tests/test_stress.py.
     - Met: see the README's table.

3. Review of the first cut
==========================

The first cut was reviewed by reading its netlists and testbenches and by
running its lock testbench outside CI over a grid of input frequency and
power, the sensitivity at 40.5 GHz, the band edges and 30 mismatch samples at
each corner. Each finding below gives the failing case, its severity, the fix,
the run that covers it and the result on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 24 20 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - F1
     - The mismatch row ran at the typical corner only. At 40 GHz and
       -10 dBm, 2 of 30 samples failed at slow_hot and 1 at fast_cold.
     - high
     - The locked row names all four corners. The cause was a 25 mV offset
       of the single level-shift follower a side, chopped to fin by the quad;
       three followers a side (design notes 2.5).
     - lock_mismatch at every corner.
     - Met: 30 of 30 at every corner, worst 0.71 deg (slow_cold).
   * - F2
     - The lowest dividing power at 40.5 GHz at slow_hot was -11.5 dBm, 1.5 dB
       of margin.
     - high
     - Feedback resistance of the active load from 327 to 413 ohm, pull-ups
       resized (design notes 2.7).
     - margin_power row (38 and 40.5 GHz at -13 dBm, every corner);
       ``make margins``.
     - Met at -13 dBm at every corner. Lowest power at 40.5 GHz -13.5 dBm at
       slow_hot (``make margins``, commit ece2cbf), so 0.5 dB beyond the row
       and 3.5 dB beyond the specification; 7 of 30 mismatch samples fail at
       -13 dBm there.
   * - F3
     - The 0 dBm lower edge at fast_cold was 29 GHz, 3% below the wide row's
       30 GHz.
     - high
     - Three mechanisms found (design notes 2.6); the lower-pair series
       resistor raised from 100 to 141 ohm.
     - margin_low row (27 GHz, 0 dBm, every corner); ``make margins``;
       ``make crossings``.
     - Met: 27 GHz divides at every corner. The fast_cold band at 0 dBm
       starts at 26.9 GHz, 0.4% below the row (``make margins``). A gap in
       the slow_cold band above 46 GHz was found on the way (design notes
       2.10); the margin_gap row that keeps it visible is met on the
       extracted core (design notes 4.4).
   * - F4
     - CI never printed the unmet rows and the parts not yet built.
     - medium
     - ``make check`` prints signoff/pending before the sign-off.
     - CI's log.
     - Done.
   * - F5
     - The quad's base-collector junction reached 0.60 V of forward bias
       while dividing at 0 dBm, unseen by the levels rows.
     - medium
     - The lock and stress post scripts measure it in the lock window; a DC
       sweep of the kit's npn13G2 shows under 1% of collector current lost
       at 0.7 V and 125 C, so the bound is 0.7 V (design notes 2.9).
     - quad_forward_bias_dividing, lower_forward_bias_dividing,
       stress_quad_forward_bias, stress_lower_forward_bias rows;
       tests/test_junction.py.
     - Met: 0.64 V worst (fast_cold, 30 GHz).
   * - F6
     - The 5 ns lock record held fewer than 40 output periods below 16 GHz.
     - low
     - Below 40 GHz the record is 3 ns plus 44 output periods.
     - ``make margins`` band searches down to 10 GHz.
     - Done.
   * - F7
     - The damping resistors carry no stability, so the planned fault that
       shorts them fails nothing.
     - low
     - The fault is dropped; the circuit fault that moves a figure of the
       model is another slip (design notes 1.3).
     - The feedback-resistor fault, caught by the model_sensitivity row.
     - Shorted: 71.0 deg against 71.6 deg at fast_cold.

4. Review of the work after the first cut
=========================================

The plan for closing corners and mismatch was reviewed once more by reading
it against the first cut's figures. No record is kept of any calculation
made for this review.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 24 20 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - G1
     - Core currents that follow VT/R make every load drop follow VT, which
       breaks both forward-bias bounds.
     - high
     - No bias change. The gain came from the feedback resistance, a ratio
       of rppd resistors (design notes 2.7).
     - levels rows at every corner, 3.0 and 3.6 V; ``make crossings``
       (ff, 125 C among them).
     - Met at the corners: quad 0.12 V and lower pair 0.27 V worst with the
       input off. At ss devices with bcs passives, -40 C and 3.0 V the lower
       pair reaches 0.31 V (``make crossings``), listed in signoff/pending.
   * - G2
     - The slow_hot threshold follows the quad's VT law, so a VT/R bias
       recovers only the last dB.
     - high
     - More loop gain at fout from the transimpedance. More quad devices, a
       larger coupling capacitor and more tail current were tried and gained
       nothing (design notes 2.7).
     - margin_power row; ``make margins``.
     - Met by under 1 dB at slow_hot, 40.5 GHz.
   * - G3
     - The lower edge tracks process and passives, not temperature.
     - medium
     - The series resistor's pole falls with gm, so it removes gain where
       the fast process has most (design notes 2.6).
     - margin_low row at every corner; ``make crossings`` (passives against
       devices).
     - Met at the four corners; see the crossings table.
   * - G4
     - Forward bias while dividing is worst away from the stress runs.
     - medium
     - The dynamic figures come from the 0 dBm runs of the wide row at every
       corner as well as from the stress runs.
     - quad_forward_bias_dividing and lower_forward_bias_dividing at every
       corner.
     - Worst 0.64 V at fast_cold, 30 GHz, inside 0.7 V.
   * - G5
     - A fixed start-up kick could come before a slower bias has settled.
     - medium
     - The pd testbench measures the bias settling in a first transient and
       places its kick after it. No self-biased cell is used.
     - pd_release and pd_current rows.
     - Met at every corner.

5. Results on the extracted core
================================

Once the core was drawn, every row ran again with the extracted core in
every testbench (``make signoff`` at commit 3343fe3: ``signoff run`` on
``signoff/core.toml`` and ``signoff/divider.toml``; the other blocks stay
schematic). The model rows come from the edge, model and peer testbenches
(``signoff sim`` at commits 0428717 and 5ea1190). The table gives each finding's result there; the tables above
keep the schematic results they were closed with.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - No.
     - Covered by
     - Result on the extracted core
   * - R1
     - model_agreement row, the fit's unit test
     - Met: the model's upper edge at 0 dBm, typical, is 77.14 GHz against
       77.32 GHz for the transistors, 0.24% (edge testbench). The first
       model, with the first-harmonic rule alone, put it at 112.7 GHz
       (design notes 5.2).
   * - R2
     - wide and lock_phase rows at every corner
     - Met: wide 0.80 deg worst (slow_cold, 46 GHz), lock_phase 0.07 deg
       (fast_cold, 39.25 GHz).
   * - R3
     - vce row
     - Met: 1.20 V worst (slow_hot, 3.6 V, 125 C).
   * - R4
     - tail_headroom, quad_forward_bias, lower_forward_bias rows
     - Met: 0.45 V, 0.11 V and 0.28 V worst.
   * - R5
     - tests/test_lock.py
     - Passed (``make test``); the test does not depend on the netlist.
   * - R6
     - pd_current and pd_release rows
     - Met: 0.61 uA and 0.04 deg worst.
   * - R7
     - load_phase_margin row, six cases
     - Met: 75.0 deg worst (fast_cold).
   * - R8
     - load_phase_margin row on rfd_core
     - Met on the extracted core, 75.0 deg; fbp/fbn and xp/xn are separate
       labelled pins of the layout.
   * - R9
     - wide row at 46 GHz; supply_current row
     - Met: 46 GHz at every corner; 22.2 mA at typical.
   * - S1
     - levels rows at both supplies
     - Met at the corners; the crossings are in section 3's G1 row.
   * - S2
     - model_lower_edge row, edge testbench
     - Met: the model's lower edge at 0 dBm, typical, is 21.29 GHz against
       21.02 GHz for the transistors, 1.26%, with the project's own
       output-harmonic rule of design notes 5.3. The 3/2-harmonic limit of
       "Comparison of GaInP/GaAs HBT RFDs with resistive loads and
       shunt-shunt feedback active loads" (Wei, Meng, Chang, Huang, Microwave
       and Optical Technology Letters, 2008), Section 1, taken as a loop
       gain, gave 37.6 GHz.
   * - S3
     - model_sensitivity_agreement row, peer testbench
     - Met at every corner: 0.66 dB worst (fast_cold), 0.51 dB at typical
       (-19.24 against -19.75 dBm at 40 GHz).
   * - S4
     - stress_division and stress_swing rows
     - Met: 0.14 deg and 420 mVpp worst.
   * - F1
     - lock_mismatch at every corner
     - Met: 30 of 30 at every corner, worst 1.70 deg (slow_hot, sample 9).
   * - F2
     - margin_power row; ``make margins``
     - Met at -13 dBm at every corner (0.10 deg worst, fast_cold, 38 GHz).
       ``make margins`` (commit 5b4f3dc) reads the lowest power at 40.5 GHz
       at slow_hot as -12.5 dBm, because at -13 dBm the swing is 288 mVpp:
       2.5 dB beyond the specification by the swing, 3 dB by the drift.
   * - F3
     - margin_low row; ``make margins``
     - Met: 27 GHz divides at every corner (0.07 deg at fast_cold). The
       fast_cold band at 0 dBm starts at 26.9 GHz, 0.4% below the row,
       after the series resistor went to 183 ohm (design notes 4.3).
   * - F4
     - CI's log
     - Done; the list no longer holds the drawn core or its fault.
   * - F5
     - forward-bias rows while dividing and in the stress runs
     - Met: quad 0.64 V and lower pair 0.44 V worst (fast_cold, 30 GHz).
   * - F6
     - ``make margins`` band searches
     - Done.
   * - F7
     - the feedback-resistor fault of ``signoff/divider.toml``
     - With both rfb drawn 1.05 um long in place of 2.15 um the model's
       lowest dividing power at 40.5 GHz, slow_hot, reads -9.0 dBm, over the
       model_sensitivity row's -10 dBm (model testbench at each corner on a
       patched copy, ``signoff sim``, outside CI). At 1.0 um the fast_cold
       model run stopped on its own agreement check, and at 1.15 um the
       slow_hot AC operating point failed, so neither was kept.
   * - G1
     - levels rows; ``make crossings``
     - Met at the corners: quad 0.11 V and lower pair 0.28 V worst with the
       input off. At ss devices with bcs passives, -40 C and 3.0 V the lower
       pair reaches 0.32 V (``make crossings``, commit bab36a6), listed in
       signoff/pending.
   * - G2
     - margin_power row; ``make margins``
     - Met by under 1 dB at slow_hot: the drawn core lost about 5 dB to
       partner coupling and tail wiring, and gained it back by spacing and a
       5 um bias unit (design notes 4.2).
   * - G3
     - margin_low row; ``make crossings``
     - Met at the four corners; the crossings are in ``doc/crossings.rst``
       (``make crossings``, see G1).
   * - G4
     - forward-bias rows while dividing
     - Met: 0.64 V worst (fast_cold, 30 GHz).
   * - G5
     - pd_release and pd_current rows
     - Met at every corner.

6. Review of the drawn core and the model
=========================================

The landed design was read and run once more, with mismatch draws of seeds
that the project had not used, and the plan for the whole drawn macro was
read. The table gives each finding, the run or test that covers it and its
result. Findings H5, H6 and H11 belong to the drawn macro, which is not built
yet, and say so.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 22 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - H1
     - Other fixed-seed draws fail at 40 GHz and -10 dBm at the slow
       corners, settling at fin with a DC offset.
     - high
     - The offsets measured and their cause found: the quad's area
       mismatch and the input followers' offset on qb, each about half
       (design notes 7.2, 7.3). rhigh series resistors in the level shift
       raise the division gain at slow_hot. Six input followers halve qb's
       offset but did not lower the failure rate and were not kept (design
       notes 7.4).
     - mismatch_slow (100 samples at slow_hot and slow_cold) and
       mismatch_margin (30 samples at slow_hot, 40.5 GHz, -13 dBm) rows;
       ``make offsets``; draws of seed 7000 (six followers, commit
       cfb3366) and seed 9100 (kept circuit, commit a759a60).
     - Not met, both rows in signoff/pending. CI on a clean clone at commits
       9484879 and a759a60: 5 of 200 samples fail at -10 dBm (slow_hot 65, 94, 97;
       slow_cold 31, 97) and 11 of 30 at -13 dBm. The specification's own
       30-sample row holds at every corner in the project's draw (worst
       1.77 deg), but in the seed-9100 draw of the kept circuit sample
       91000028 fails at slow_cold (21.9 deg) and slow_hot (5.10 deg), as
       one sample failed at both slow corners in the seed-7000 draw.
   * - H2
     - The drawn core carries its currents on signal-width metal and
       single vias, 3 to 5 times over the process limits.
     - high
     - Resistors widened, via arrays at every device terminal and resistor
       head, vcc on Metal3 to TopMetal1 and gnd on TopMetal1, ep, en and
       tail straps 0.9 um, drain stripes 0.6 to 0.8 um.
     - Design notes 4.7, read from the layout script at commit 6791643.
     - Partly met. Every path but four is within half the limit. The quad
       collectors to x (600%), the x tracks (450%), the x route from the
       pull-ups (465%) and the tail source strips (288%) are not, and stand
       in signoff/pending (core_current_density). Each fix drawn and
       extracted cost the loop: split pull-ups 2.2 to 2.8 fF on x, wide x
       tracks 7.2 fF, source straps 3.0 fF on the tail.
   * - H3
     - qb and lb partners differ by 9% and 17%, qbp couples 0.12 fF into
       lbp, and fb is joined to x outside the drawing.
     - medium
     - x runs moved, lb stubs crossed once each, qb channels moved away
       from the lower pair, row 2's qb channel twisted at the axis, lb
       brought out to pins level with ld.
     - ``make netcaps`` on the extracted core at commit 524a4de (design
       notes 4.8).
     - Met for partners and coupling: qb 1.3%, x 0.7%, lb 0.2%, ld 0.0%,
       fb 0.0%, ep/en 0.8%. qbp couples 0.071 fF and qbn 0.060 fF into lbp,
       so lbp sees little of the differential qb signal, and qbn couples
       0.016 fF into lbn. The lb pins sit at the core's sides, level with
       ld and 12.3 um from it. fb is still joined to x in the divider's
       netlist only.
   * - H4
     - The loop's roll-off is set by femtofarads of wiring on lb.
     - high
     - The lb node's budget recorded (design notes 7.6): 69% lower-pair
       base, 22% core wiring with the riser to the pins, 6% estimated
       level-shift wiring, 4% resistor body. A drawn MIM on lb with a
       shorter series resistor was tried and dropped, because a fixed
       capacitor takes the pole down at 125 C and cost slow_hot swing.
     - Lock testbench on the drawn core (commit 0f558c6), one run each,
       and the margin rows.
     - The two cases now hold: with 1 fF more on each lb net slow_hot
       divides at 40.5 GHz and -13 dBm (0.04 deg, 308 mVpp), and with the
       level shift's wire estimate removed fast_cold divides at 27 GHz and
       0 dBm (0.06 deg). Wiring is still 28% of the node.
   * - H5
     - Coupling from qb into lb breaks the margin point.
     - high
     - Inside the core the largest qb coupling into lb or ld is below
       0.1 fF (H3). The macro's wiring is not drawn yet.
     - ``make netcaps``; the macro's extraction, not built.
     - Core met; macro not built.
   * - H6
     - Extraction has no resistance, so no testbench sees supply and ground
       drops.
     - medium
     - The macro's generated strap resistances, not built.
     - levels rows on the macro, not built.
     - Not built.
   * - H7
     - The model hides X and Z, costs 1 ms an input edge and releases pd
       with a runt.
     - high
     - X or Z on pd or the input drives X on both outputs; the rules are
       worked out once per change of period or amplitude; pd drops edges in
       flight, release waits for an input edge, and no output pulse is
       shorter than half an input period (datasheet section 10).
     - Model testbench cases for X, Z, runts, start-up and the decision
       count, with seven planted model faults (``tests/test_model_sv.py``);
       ``make model-speed``.
     - Done at every corner (``signoff sim signoff/divider.toml model`` at
       commit 812302c). 3.72 us of CPU an input edge against 0.77 us for a
       toggle flip-flop in the same run (``make model-speed``, 812302c).
   * - H8
     - The model's upper edge rests on a figure of the size of its fit
       tolerance.
     - medium
     - The fit of Hn weighted where the latch rule decides the upper edge
       (design notes 5), and project edge rows at slow_hot, slow_cold and
       fast_cold beside the typical rows.
     - model_agreement, model_lower_edge, model_upper_edge_corners and
       model_lower_edge_corners rows (edge testbench).
     - Partly met. tt 0.2% (upper); away from typical the upper edge is
       4.5% (slow_hot), 8.1% (slow_cold) and 11.8% (fast_cold) high, and
       the lower edge 7.8% at slow_hot (edge testbench on commit 812302c).
       The two misses stand in signoff/pending.
   * - H9
     - Records that overstate.
     - medium
     - The review table lists only pending entries that signoff/pending
       holds. The peer's arithmetic is one function with a test in both
       orders. The margins and crossings tables take the netlist kind from
       their run folders. ``make plots`` refuses to stamp while its
       generators differ from HEAD. The level-shift fault patch applies
       without fuzz. "By hand" records now say what was run or read, and
       the 3/2-harmonic limit is cited by title and section.
     - ``tests/test_peer.py``, ``tests/test_margins.py``,
       ``tests/test_stamp.py``; ``patch --dry-run`` of each fault patch.
     - Done; the tests pass (``make test``).
   * - H10
     - The noise-floor method must see switching and the solver.
     - medium
     - Seeded sources at every npn13G2 base and kit resistor, sized from
       the operating point and .noise; a zero-amplitude reference on the
       same grid; a second zero-amplitude grid for the solver's floor; 208
       crossings (datasheet section 11).
     - noise_floor row (noise testbench), ``tests/test_noise.py``.
     - Not met at the slow corners: -143.9 dBc/Hz at slow_hot and -148.2 at
       slow_cold against -150; tt -151.0, fast_cold -152.8; solver floor
       -182.7 dBc/Hz or lower (``signoff sim`` at commit b6f7e62). In
       signoff/pending.
   * - H11
     - Drawn leaves make every transient slower.
     - medium
     - The core's sinks each have one drain stripe; the other leaves are
       not drawn yet.
     - CI's wall time.
     - The whole of ``.ci/run`` took 25 min on 8 cores at commit
       75fb8df, with the 230 mismatch runs of the project rows.

7. Review of the mismatch work and the offset servo
===================================================

The design with six and then three input followers was run on a clean clone
and read at its failing samples, and the plan's section on the offset servo
was read against the circuits. The table gives the findings that this step
covers, with the run or test and its result. J2, J5, J6 and J7 belong to
the redraw of the core and are not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 22 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - J1
     - The input followers' offset on qb carries half of the failures
       (slow_hot sample 97: 14.2 mV on qb, no division).
     - high
     - rfd_servo holds qb's DC difference near zero by steering current
       out of the followers' bases, and a fourth follower a side cuts the
       offset that it must span (design notes 9).
     - ``make offsets`` (100 samples at slow_hot and slow_cold, servo's
       devices in the draw); the mismatch_slow row.
     - Met. Residual on qb with the input off 0.49 mV sigma at slow_hot and
       0.34 mV at slow_cold (``make offsets`` at commit 31324b5), and
       0.50 and 0.35 mV while dividing. mismatch_slow: 0 of 200 samples
       fail, worst 1.23 deg (``signoff run`` at commit 31324b5); the draws
       of seeds 2027 and 3113 divide in 238 of 240 runs; sample 31130020
       fails at both slow corners from the quad's own offset (J2)
       (design notes 9.5).
   * - J3
     - The -13 dBm mismatch margin is a gain limit at 125 C.
     - medium
     - Three recorded attempts at gain at 125 C: a longer rfb, a shorter
       level-shift series resistor, and both (design notes 9.6). Both are
       kept.
     - mismatch_margin row; the attempts' lock runs and draws.
     - Not met, in signoff/pending: 4 of 30 fail (samples 3, 14, 16 and
       27, ``signoff run`` at commit 31324b5). The attempts failed 11, 11
       and 4 of 30 with the first servo, and the kept pair 3 of 30 with the
       second (commit fbae9c7); the quieter servo's lower sense resistance
       costs sample 3 (design notes 9.7).
   * - J4
     - The model's start-up table can fall behind the circuit.
     - medium
     - The model testbench measures START_CYCLES, RELEASE_CYCLES and DELAY_S
       from its own lock and power-down runs at its corner; the start-up
       table is a generated record.
     - The model rows (``signoff sim signoff/divider.toml model``).
     - Done at every corner. START_CYCLES is 3 (5 at fast_cold) and
       RELEASE_CYCLES 253 (tt), 363 (slow_hot), 279 (slow_cold) and 213
       (fast_cold), from the testbench's own runs; model_agreement reads
       2.52% at tt (``signoff run`` at commit fbae9c7).
   * - J8
     - The servo writes its input noise onto qb.
     - medium
     - Input noise from .noise of the servo alone, and the in-band phase
       noise estimated from it and the output phase per mV of static
       quad-base offset (datasheet section 11).
     - servo_input_noise row (servo noise testbench); qb_sensitivity
       testbench.
     - Met: 5.46 to 7.62 nV/rtHz against 8, worst at slow_hot, with
       0.90 kohm sense resistors and a 960 um2 pair at 450 uA after nine
       recorded variants (design notes 9.7). The estimate is -150.3 (tt),
       -152.8 (slow_hot), -154.5 (slow_cold) and -151.7 dBc/Hz (fast_cold),
       datasheet section 11 (commit 31324b5).
   * - J9
     - The residual and the servo's own offset must be budgeted together.
     - medium
     - A MOS input pair of 960 um2 a device and a DC loop gain of at least
       8.
     - ``make offsets`` (qb_offset and qb_servo_offset rows);
       servo_loop_gain row.
     - Met. The servo's own offset is 0.31 mV sigma at slow_hot and
       0.30 mV at slow_cold, the DC loop gain 8.39 to 14.0, and the
       residual 0.49 and 0.34 mV (commit 31324b5).
   * - J10
     - The servo's settling after power-down is never exercised with an
       offset.
     - medium
     - One power-down run at slow_hot with a mismatch sample that fails
       without the servo (design notes 9.4). It showed the first,
       mirror-loaded servo held at one end after release, which the
       symmetric loads cure. Since the gain change no sample of the
       project's slow_hot draws fails without the servo, so the kept servo
       is shown on the sample with the largest follower offset.
     - That recorded run.
     - Settling shown, the failing case not: with the kept servo, slow_hot
       sample 9 (40 GHz, -10 dBm, 3.0 V; -11.4 mV on qb with the steering
       off, yet dividing) releases with 0.28 deg of drift, and qb's DC is
       within 1 mV of its final -1.23 mV 13.7 ns after release (design notes
       9.4, commit 31324b5). With the second servo, sample 3 of the -13 dBm
       draw failed with the steering off and released with 0.67 deg
       (commit fbae9c7).
