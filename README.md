# RFD2: regenerative divide-by-two for SG13G2

RFD2 is a regenerative (Miller) divide-by-two, hard IP in IHP SG13G2 for the
feedback path of a 76 to 81 GHz radar synthesizer. It divides a 38 to
40.5 GHz differential input at -10 dBm into 100 ohm and drives fin/2 as
differential CML into a copy of its own input buffer. It runs from a 3.0 to
3.6 V supply and a 200 uA bench current, from -40 to 125 C, with a power-down
pin and no trim. Its Gilbert core uses differential shunt-shunt feedback
active loads in place of collector resistors: their low input impedance
keeps the pole at the quad collectors well above fin/2, and their
transimpedance turns the quad's small current into the swing that the loop
needs.

## 1 Block diagram

```
 inp/inn ──► rfd_inbuf ──qbp/qbn──► ┌─────────── rfd_core ───────────┐
 (100 Ω diff)  AC-coupled EF,        │ rfd_mixer: quad + lower pair   │──ldp/ldn──► rfd_outbuf ──► outp/outn
               100 Ω rppd term.      │ rfd_load: shunt-shunt fb load  │     │        two-stage CML
                                     └────────────▲───────────────────┘     │
                                             lbp/lbn                        │
                                                  └──── rfd_shift ◄─────────┘
                                                        one-Vbe EF, 141 Ω series
 iref (200 uA), pd ──► rfd_bias ──vbnh (every sink)──► every block
```

Each block is one SPICE subcircuit in `cells/`. The top level,
`cells/rfd_div2.spice`, joins the core's feedback returns fbp/fbn to xp/xn
next to the core's pins.

| Cell | Ports | Contents |
|---|---|---|
| rfd_inbuf | vcc gnd inp inn qbp qbn vbnh | 100 ohm rppd termination, 150 fF coupling, three followers a side at 2.8 mA |
| rfd_mixer | vcc gnd qbp qbn lbp lbn xp xn vbnh | quad of eight npn13G2, lower pair of four, 3 mA tail |
| rfd_load | vcc gnd xp xn fbp fbn ldp ldn vbnh | shunt-shunt feedback pair at 1 mA a side, 413 ohm feedback path with series damping resistor, 660 ohm pull-ups into x |
| rfd_core | vcc gnd qbp qbn lbp lbn xp xn fbp fbn ldp ldn vbnh | rfd_mixer and rfd_load |
| rfd_shift | vcc gnd ldp ldn lbp lbn vbnh | three followers a side sharing 1.5 mA, 141 ohm series resistors to the lower pair |
| rfd_outbuf | vcc gnd ldp ldn outp outn vbnh | pre-amplifier at 2.1 mA, output pair at 6.0 mA with 125 ohm loads |
| rfd_bias | vcc gnd iref pd vbnh | mirror master, power-down switch |
| rfd_div2 | vcc gnd inp inn outp outn iref pd | the divider |

## 2 Results

The table below gives the worst figure of each row over the corners, samples
and conditions it names. Every figure is schematic (transistors with
estimated wire loads), from `make signoff` at commit 0e78d6c, which runs
`signoff run signoff/divider.toml` and leaves the full table in
`build/signoff/divider/spec/table.md`. The corners are tt (3.3 V, 27 C),
slow_hot (ss, 3.0 V, 125 C), slow_cold (ss, 3.0 V, -40 C) and fast_cold (ff,
3.6 V, -40 C). That run ended in SIGNOFF OPEN, which is not a sign-off: the
model's row stands in `signoff/pending`.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Division at 40 GHz, -10 dBm, typical | drift at most 5 deg | 0.06 deg | tt |
| Division at 40 GHz, -10 dBm, every corner | drift at most 5 deg | 0.50 deg | slow_cold |
| Division at 38, 39.25 and 40.5 GHz, -10 dBm | drift at most 5 deg | 0.33 deg | slow_cold, 40.5 GHz |
| Mean output period against 2/fin | at most 0.1% | 0.0023% | slow_cold, 40.5 GHz |
| Division in 30 mismatch samples at each corner, 40 GHz, -10 dBm | drift at most 5 deg | 0.71 deg | slow_cold, sample 17 |
| Division at 30 and 46 GHz, 0 dBm | drift at most 5 deg | 1.17 deg | slow_cold, 46 GHz |
| Output swing, 40 GHz input | at least 300 mVpp | 473 mVpp | tt |
| Kicked output 1 ns after the kick, input off | at most 10 mV | 0.03 mV | slow_cold |
| Phase margin of the active-load loop | at least 45 deg | 71.6 deg | fast_cold |
| Largest npn13G2 Vce, dividing at 3.6 V, 125 C | at most 1.5 V | 1.22 V | slow_hot, 0 dBm |
| Supply current, 3.3 V, typical | at most 28 mA | 23.2 mA | tt |
| Model's upper edge against the transistors' | within 8% | not built | |
| Sensitivity advantage over the resistive-load peer (stretch) | at least 4 dB | not built | |
| Model's locking range at 0 dBm (stretch) | at least 2:1 | not built | |

The project adds rows of its own for levels, power-down, the kick, the stress
runs, forward base-collector bias while dividing, and margins of 3 dB in
input power and 10% in frequency. They come from the same run, except the
48.3 GHz row, which was added after it and run with `signoff sim` on its own
at the four corners.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Mixer tail sink drain, input off, 3.0 and 3.6 V | at least 0.25 V | 0.44 V | slow_cold, 3.0 V |
| Quad forward base-collector bias, input off | at most 0.3 V | 0.12 V | slow_hot, 3.6 V |
| Lower-pair forward base-collector bias, input off | at most 0.3 V | 0.27 V | fast_cold, 3.0 V |
| Quad forward base-collector bias, dividing at 30 and 46 GHz, 0 dBm | at most 0.7 V | 0.64 V | fast_cold, 30 GHz |
| Lower-pair forward base-collector bias, dividing at 30 and 46 GHz, 0 dBm | at most 0.7 V | 0.40 V | fast_cold, 30 GHz |
| Quad forward base-collector bias in the stress runs | at most 0.7 V | 0.62 V | tt, 0 dBm |
| Lower-pair forward base-collector bias in the stress runs | at most 0.7 V | 0.27 V | fast_cold, -10 dBm |
| Kick on ld in the kick runs | at least 200 mV | 234 mV | fast_cold |
| Supply current with pd high, 3.6 V | at most 20 uA | 1.07 uA | slow_hot |
| Division after pd falls, 3.6 V | drift at most 5 deg | 0.03 deg | tt |
| Division in the stress runs, 3.6 V, 125 C | drift at most 5 deg | 0.63 deg | slow_hot, 0 dBm |
| Swing in the stress runs, 3.6 V, 125 C | at least 300 mVpp | 440 mVpp | fast_cold, 0 dBm |
| Division at 38 and 40.5 GHz, -13 dBm | drift at most 5 deg | 0.19 deg | slow_cold, 40.5 GHz |
| Division at 27 GHz, 0 dBm | drift at most 5 deg | 0.08 deg | fast_cold |
| Division at 50.6 GHz, 0 dBm | drift at most 5 deg | 0.64 deg | tt |
| Division at 48.3 GHz, 0 dBm | drift at most 5 deg | 23.3 deg, pending | slow_cold |

The row figures show that each point divides, not how far it is from the
edge. The margins below come from `make margins` at commit ece2cbf, which
searches the lock testbench at each corner (schematic, no mismatch) and writes
`doc/margins.rst`. The lowest power is the lowest input power that divides,
to 0.5 dB; the bands are the lowest and highest dividing input frequency, to
1%.

| Corner | Lowest power at 38 GHz | Lowest power at 40.5 GHz | Band at -10 dBm | Band at 0 dBm | Input margin at -10 dBm |
|---|---|---|---|---|---|
| tt | -20.5 dBm | -20.0 dBm | 22.2 to 87.8 GHz | 20.5 to 69.1 GHz | 10.0 dB |
| slow_hot | -14.0 dBm | -13.5 dBm | 20.5 to 52.3 GHz | 15.7 to 60.2 GHz | 3.5 dB |
| slow_cold | -20.0 dBm | -19.5 dBm | 19.5 to 81.1 GHz | 18.0 to 46.0 GHz, also 53.9 to 62.6 GHz | 9.5 dB |
| fast_cold | -22.5 dBm | -23.5 dBm | 28.5 to 91.4 GHz | 26.9 to 65.8 GHz | 12.5 dB |

Three margins are thin. At slow_hot the input margin at 40.5 GHz is 3.5 dB
without mismatch, and in 30 mismatch samples at 40 GHz and -13 dBm, 7 do not
divide (design notes 2.5). At fast_cold the 0 dBm band starts at 26.9 GHz,
0.4% below the 27 GHz margin row. At slow_cold the 0 dBm band has a gap from
about 46.4 GHz to below 50.6 GHz, where the locked state splits into a
period-two pattern, so the wide row's 46 GHz holds less than 1% from it. The
project row at 48.3 GHz fails there and stands in `signoff/pending` (design
notes 2.10).

`make crossings` at commit b2d5284 runs every testbench at the four crossings
of the specified ranges that the corners leave out, and writes
`doc/crossings.rst`. Every division, swing, Vce, kick, phase-margin and
power-down figure holds there. The lower pair's forward bias with the input
off reaches 0.31 V at ss devices with bcs passives, -40 C and 3.0 V, over the
project's 0.3 V bound, and is listed in `signoff/pending` (design notes 3).

Not built yet, and listed in `signoff/pending`: the real-number model and its
edge and model testbenches, the resistive-load peer, the drawn and extracted
core with its layout fault, the circuit fault that moves a figure of the
model, and the datasheet. Until the core is drawn, the rows that name it run
on its schematic.

## 3 Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: `signoff run` judges every row; only its last line SIGNOFF PASS means signed off |
| ngspice 45 | every testbench, with the kit's OSDI models |
| IHP SG13G2 PDK (ihp-sg13g2 under `PDK_ROOT`) | devices and corners |
| Python 3 with NumPy and pytest | measurement scripts and their tests |
| GNU make | the two commands below |

`signoff run` ends with one of SIGNOFF PASS, OPEN, PARTIAL, FAIL or ERROR.
While rows stand in `signoff/pending` it prints SIGNOFF OPEN, which is not a
sign-off. CI (`.ci/run`) installs pytest and NumPy, then runs `make check`,
which prints `signoff/pending` before the sign-off, and fails on SIGNOFF FAIL
or ERROR.

## 4 Use

Run the divider at typical, 40 GHz and -10 dBm, and print its figures:

    make sim

Run the tests, print the pending list and run the whole sign-off:

    make check

Testbenches are plain ngspice decks in `benches/`, and their post scripts are
in `scripts/`. `make margins` and `make crossings` run outside CI (about 15
minutes each on 8 cores) and rewrite `doc/margins.rst` and
`doc/crossings.rst`. The review of the plan is in `doc/design_review.rst`,
and each design failure met so far, with cause and fix, in
`doc/design_notes.rst`.
