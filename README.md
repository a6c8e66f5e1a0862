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
 inp/inn ──► rfd_inbuf ──qbp/qbn──┬──► ┌─────────── rfd_core ───────────┐
 (100 Ω diff)  AC-coupled EF,      │    │ rfd_mixer: quad + lower pair   │──ldp/ldn──► rfd_outbuf ──► outp/outn
               100 Ω rppd term.    │    │ rfd_load: shunt-shunt fb load  │     │        two-stage CML
                  ▲ bp/bn          │    └────────────▲───────────────────┘     │
                  └── rfd_servo ◄──┘            lbp/lbn                        │
                      DC offset servo                └──── rfd_shift ◄─────────┘
                                                           one-Vbe EF, 149 Ω rhigh series
 iref (200 uA), pd ──► rfd_bias ──vbnh (every sink)──► every block
```

Each block is one SPICE subcircuit in `cells/`. The top level,
`cells/rfd_div2.spice`, joins the core's feedback returns fbp/fbn to xp/xn
next to the core's pins. Every current sink is a ratio of one 5 um hv nmos
unit of `rfd_bias`.

| Cell | Ports | Contents |
|---|---|---|
| rfd_inbuf | vcc gnd inp inn qbp qbn bp bn vbnh | 100 ohm rppd termination, 150 fF coupling, four followers a side at 2.8 mA |
| rfd_servo | vcc gnd qbp qbn bp bn vbnh | offset servo: NMOS pair of 960 um2 a device at 450 uA behind 0.90 kohm rhigh sense resistors, diode and cross-coupled PMOS loads, 12 uA steered out of the followers' bases |
| rfd_mixer | vcc gnd qbp qbn lbp lbn xp xn vbnh | quad of eight npn13G2, lower pair of four, 3 mA tail |
| rfd_load | vcc gnd xp xn fbp fbn ldp ldn vbnh | shunt-shunt feedback pair at 1 mA a side, 458 ohm feedback path with series damping resistor, 660 ohm pull-ups into x |
| rfd_core | vcc gnd qbp qbn lbp lbn xp xn fbp fbn ldp ldn vbnh | rfd_mixer and rfd_load, drawn by `layout/rfd_core.py` |
| rfd_shift | vcc gnd ldp ldn lbp lbn vbnh | three followers a side sharing 1.5 mA, 149 ohm rhigh series resistors (at 27 C) to the lower pair |
| rfd_outbuf | vcc gnd ldp ldn outp outn vbnh | pre-amplifier at 2.1 mA, output pair at 6.0 mA with 125 ohm loads |
| rfd_bias | vcc gnd iref pd vbnh | mirror master, power-down switch |
| rfd_div2 | vcc gnd inp inn outp outn iref pd | the divider |
| rfd_rcore, rfd_div2_res | as rfd_core, rfd_div2 | resistive-load peer at the same 5 mA core current, schematic only |

## 2 Results

The tables below give the worst figure of each row over the corners, samples
and conditions it names, and follow section 4 of the datasheet
(`doc/datasheet.rst`). They come from `signoff run signoff/divider.toml` at
commit 31324b5, the run that `.ci/run` makes, which leaves the full tables
in `build/signoff/*/spec/table.md`, except the model, edge and peer rows,
whose model AC deck failed its operating point at slow_hot and fast_cold in
that run; those come from `signoff sim signoff/divider.toml model peer edge`
at commit 0dbba83, whose only change is that deck's node shunt (design
notes 5). Every transistor figure is on the
extracted core: the drawn rfd_core is extracted by `signoff extract`
(Magic, capacitance only) and the other blocks are transistors from their
schematics with estimated wire loads. signoff labels these rows "met on the
schematic" because five of the six blocks are schematic. The peer is
schematic, and the model rows are the model's. The corners are tt (3.3 V,
27 C), slow_hot (ss, 3.0 V, 125 C), slow_cold (ss, 3.0 V, -40 C) and
fast_cold (ff, 3.6 V, -40 C).

`signoff/core.toml` ends in SIGNOFF PASS (`signoff run` at commit b8bfe73): zero DRC errors, an LVS
match, the extraction, division on the extracted core at 38, 39.25 and
40.5 GHz and -10 dBm at every corner, and the planted layout fault caught.
`signoff/divider.toml` ends in SIGNOFF OPEN, so the divider is not signed
off. Every specification row and every project row is met except the
-13 dBm mismatch row (design notes 9.6 and 9.7), the noise floor at the
slow corners (design notes 8) and the model's edges away from typical
(datasheet section 5). Of the two planted faults the level shift's
collector on vcc is caught; the feedback resistor drawn short is not
judged, because in its copy the model testbench's own transistor run at
slow_hot no longer divides and its AC deck's operating point fails at tt,
so the row gives no value at those corners (CI at commit 11456fd, design
notes 5.5). Those rows and that fault stand in
`signoff/pending` with the core's four current paths still over the limit,
the draw of seed 3113 and the two crossings of section 2.2.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Division at 40 GHz, -10 dBm, typical | drift at most 5 deg | 0.05 deg | tt |
| Division at 40 GHz, -10 dBm, every corner | drift at most 5 deg | 0.40 deg | slow_hot |
| Division at 38, 39.25 and 40.5 GHz, -10 dBm | drift at most 5 deg | 0.40 deg | slow_hot, 40.5 GHz |
| Mean output period against 2/fin | at most 0.1% | 0.0027% | slow_hot, 40.5 GHz |
| Division in 30 mismatch samples at each corner, 40 GHz, -10 dBm | drift at most 5 deg | 1.10 deg (project draw and seed 2027; in the draw of seed 3113 sample 31130020 fails at both slow corners from the quad's own offset, design notes 9.5) | slow_hot, sample 27 |
| Division at 30 and 46 GHz, 0 dBm | drift at most 5 deg | 0.83 deg | slow_hot, 46 GHz |
| Output swing, 40 GHz input | at least 300 mVpp | 437 mVpp | fast_cold |
| Kicked output 1 ns after the kick, input off | at most 10 mV | 0.09 mV | fast_cold |
| Phase margin of the active-load loop | at least 45 deg | 75.7 deg | fast_cold |
| Largest npn13G2 Vce, dividing at 3.6 V, 125 C | at most 1.5 V | 1.21 V | slow_hot, 0 dBm |
| Supply current, 3.3 V, typical | at most 28 mA | 22.7 mA | tt |
| Model's upper edge at 0 dBm against the transistors' | within 8% | 2.52% | tt |
| Sensitivity advantage over the resistive-load peer at 40 GHz (stretch) | at least 4 dB | 6.0 dB | slow_hot |
| Model's locking range at 0 dBm (stretch) | at least 2:1 | 3.45 | tt |

The project adds rows of its own for levels, power-down, the kick, the stress
runs, forward base-collector bias while dividing, the offset servo, and
margins of 3 dB in input power and 10% in frequency, from the same run.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Mixer tail sink drain, input off, 3.0 and 3.6 V | at least 0.25 V | 0.45 V | slow_cold, 3.0 V |
| Quad forward base-collector bias, input off | at most 0.3 V | 0.13 V | slow_hot, 3.6 V |
| Lower-pair forward base-collector bias, input off | at most 0.3 V | 0.29 V | fast_cold, 3.0 V |
| Quad forward base-collector bias, dividing at 30 and 46 GHz, 0 dBm | at most 0.7 V | 0.62 V | fast_cold, 30 GHz |
| Lower-pair forward base-collector bias, dividing at 30 and 46 GHz, 0 dBm | at most 0.7 V | 0.46 V | fast_cold, 30 GHz |
| Quad forward base-collector bias in the stress runs | at most 0.7 V | 0.60 V | slow_hot, 0 dBm |
| Lower-pair forward base-collector bias in the stress runs | at most 0.7 V | 0.31 V | fast_cold, -10 dBm |
| Kick on ld in the kick runs | at least 200 mV | 268 mV | fast_cold |
| Supply current with pd high, 3.6 V | at most 20 uA | 0.64 uA at the sign-off corners; 4.91 uA at ff devices, 125 C, 3.0 V (make crossings at commit 0dbba83) | slow_hot; ff devices with wcs passives, 125 C |
| Division after pd falls, 3.6 V | drift at most 5 deg | 0.12 deg | slow_hot |
| Division in the stress runs, 3.6 V, 125 C | drift at most 5 deg | 0.71 deg | slow_hot, 0 dBm |
| Swing in the stress runs, 3.6 V, 125 C | at least 300 mVpp | 419 mVpp | fast_cold, 0 dBm |
| Input return loss, 38 to 40.5 GHz, against 100 ohm | at most -10 dB | -12.1 dB | slow_hot |
| Offset servo phase margin | at least 45 deg | 65.6 deg | slow_cold |
| Offset servo DC loop gain | at least 8 | 8.39 | slow_hot |
| Offset servo sense-filter pole | at most 190 MHz | 62.4 MHz | slow_hot |
| Offset servo input noise at 1 MHz | at most 8 nV/rtHz | 7.62 nV/rtHz | slow_hot |
| Division at 38 and 40.5 GHz, -13 dBm | drift at most 5 deg | 0.13 deg | slow_cold, 40.5 GHz |
| Division at 27 GHz, 0 dBm | drift at most 5 deg | 0.04 deg | fast_cold |
| Division at 50.6 GHz, 0 dBm | drift at most 5 deg | 1.13 deg | tt |
| Division at 48.3 GHz, 0 dBm | drift at most 5 deg | 0.88 deg | slow_hot |
| Division at 40 GHz, -10 dBm, 100 mismatch samples at each slow corner | drift at most 5 deg | 1.23 deg | slow_hot, sample 50 |
| Division at 40.5 GHz, -13 dBm, 30 mismatch samples at slow_hot | drift at most 5 deg | 4 of 30 fail (3, 14, 16, 27), pending | slow_hot |
| Quad-base DC while dividing, 100 mismatch samples at each slow corner (stretch) | no limit | 0.50 mV sigma, 1.63 mV largest | slow_hot |
| Model's lower edge at 0 dBm against the transistors' | within 8% | 4.87% | tt |
| Model's lowest dividing power at 40.5 GHz | at most -10 dBm | -15.3 dBm | slow_hot |
| Model's lowest dividing power at 40 GHz against the transistors' | within 2 dB | -0.70 dB | slow_hot |
| Added phase-noise floor at fin/2, 40 GHz, -10 dBm | at most -150 dBc/Hz | -142.4 dBc/Hz, pending (slow_cold -149.0) | slow_hot |
| Model's upper edge at 0 dBm against the transistors', other corners | within 8% | 43.5%, pending (slow_hot 8.1%) | fast_cold |
| Model's lower edge at 0 dBm against the transistors', other corners | within 8% | 8.8%, pending | slow_hot |

### 2.1 The drawn core

![rfd_core layout](doc/rfd_core_layout.png)

`layout/rfd_core.py` draws rfd_core with the kit's fixed npn13G2 cell and the
kit's rppd and nmosHV PCells: the quad as a common-centroid 2 by 4 array
whose rows face their collectors into one channel, the lower pair in ABBA
order under the quad's emitter columns, the load pair and its resistors
mirrored about the same axis, and the two tails below, with em on one
TopMetal1 strap along the axis and vcc and gnd on TopMetal1 over lower
metal. The lb pins sit at the core's sides, level with the ld pins. The
picture is made by `make layout-png` from the GDS that `make layout` writes.
The core covers 1995 um2 (`signoff run signoff/core.toml`). Besides
signoff's DRC, the spacing rules beside wide lines, M1.e, Mn.e and Mn.f
(SG13G2 Layout Rules, sections 5.16 and 5.17), were measured on the GDS of
commit b8bfe73 by a KLayout script run by hand, which the project does not
keep: no space is under its limit. The collector via pads of the lower and
load pairs keep 0.25 um from the npn13G2 cell's emitter pad, where M2.e
asks 0.24 um. The signal nets carry the wiring below (extracted, total to
every other net, `make netcaps` at commit b8bfe73).

| Net | Wiring | Net | Wiring |
|---|---|---|---|
| qbp | 7.13 fF | qbn | 7.04 fF |
| xp | 8.07 fF | xn | 8.13 fF |
| ep (xmix_ep) | 8.87 fF | en (xmix_en) | 8.80 fF |
| lbp | 5.55 fF | lbn | 5.56 fF |
| ldp | 2.64 fF | ldn | 2.64 fF |
| tail (xmix_tail) | 22.64 fF | em (xload_em) | 20.64 fF |

Partners differ by at most 1.3% (qb), and the largest qb coupling into lb or
ld is 0.071 fF (qbp into lbp, with 0.060 fF from qbn into lbp). lb carries
2.5 fF more than before because its riser to the new pins is now inside the
core; the level shift's own lb wire estimate fell by the same amount. Four
current paths remain over half the process limit (design notes 4.7, in
`signoff/pending`).

Against the schematic core the first drawing lost about 5 dB of input power
at slow_hot, to coupling between partner tracks and to the tail's wiring;
design notes 4 record the causes, the fixes and what the drawing changed in
the circuit.

### 2.2 Margins

The row figures show that each point divides, not how far it is from the
edge. The margins below come from `make margins` at commit 31324b5. It
searches the lock testbench at each corner with the extracted core and no
mismatch, and writes `doc/margins.rst`. A point divides when its drift is at
most 5 deg and its swing at least 300 mVpp. The lowest power is the lowest
input power that divides, to 0.5 dB; the bands are the lowest and highest
dividing input frequency, to 1%.

| Corner | Lowest power at 38 GHz | Lowest power at 40.5 GHz | Band at -10 dBm | Band at 0 dBm | Input margin at -10 dBm |
|---|---|---|---|---|---|
| tt | -21.0 dBm | -20.5 dBm | 22.0 to 84.4 GHz | 20.5 to 70.5 GHz | 10.5 dB |
| slow_hot | -15.0 dBm | -14.5 dBm | 20.5 to 53.9 GHz | 16.2 to 59.6 GHz | 4.5 dB |
| slow_cold | -20.0 dBm | -19.5 dBm | 19.2 to 76.4 GHz | 17.7 to 62.6 GHz | 9.5 dB |
| fast_cold | -24.5 dBm | -25.0 dBm | 28.2 to 87.8 GHz | 26.1 to 89.6 GHz | 14.5 dB |

Against the specification every corner keeps at least 4.5 dB of input power
at 38 and 40.5 GHz and at least 10% of frequency below 30 GHz and above
46 GHz. Without mismatch the slow_hot corner divides at 40.5 GHz and
-14.5 dBm, but in mismatch 4 of 30 samples fail there at -13 dBm (design
notes 9.6 and 9.7), which `signoff/pending` lists. The fast_cold band at
0 dBm starts at 26.1 GHz, 3% below the 27 GHz margin row; its upper edge is
the one beyond a gap from 64.6 to at least 71.1 GHz that the edge testbench
finds and the search's 16% grid steps over (datasheet 5).

`make crossings` at commit 0dbba83 runs every testbench at the four
crossings of the specified ranges that the corners leave out, with the
extracted core, and writes `doc/crossings.rst`. Every division, swing, Vce,
kick and power-down figure holds there. The lower pair's forward bias with
the input off reaches 0.323 V at ss devices with bcs passives, -40 C and
3.0 V, over the project's 0.3 V bound, and the loop testbench's operating
point fails at ff devices with bcs passives, 125 C and 3.0 V, so the phase
margin is not judged there (design notes 3). Both stand in
`signoff/pending`.

`signoff/pending` lists those two crossings, the mismatch rows at the margin
and in other seeds' draws, the noise floor at the slow corners, the model's
band edges at three corners and the core's current paths over the limit.
The full model, edge and peer figures at each corner are in the datasheet.

## 3 Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: `signoff run` judges every row; only its last line SIGNOFF PASS means signed off |
| ngspice 45 | every testbench, with the kit's OSDI models |
| IHP SG13G2 PDK (ihp-sg13g2 under `PDK_ROOT`) | devices and corners |
| Python 3 with NumPy and pytest | measurement scripts and their tests |
| KLayout's Python module (the Python named by `PYTHON_EXE`) | `layout/rfd_core.py`, with the kit's PCell library, and the layout picture |
| KLayout, Magic and netgen | run by `signoff` for DRC, LVS and extraction of the drawn core |
| Icarus Verilog 13 | the real-number model and its testbench (`iverilog -g2012`, `vvp`) |
| Matplotlib | `make plots` and `make return-loss-png` only, for the datasheet's curves; CI does not use it |
| GNU make | the commands below |

`signoff run` ends with one of SIGNOFF PASS, OPEN, PARTIAL, FAIL or ERROR.
Only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` it
prints SIGNOFF OPEN, which is not a sign-off. CI (`.ci/run`) installs Icarus
Verilog and git when they are missing, pytest and NumPy, checks that `PYTHON_EXE` has the klayout module, then runs
`make check`, which draws the core, runs the tests, prints `signoff/pending`
and runs `signoff run` on `signoff/core.toml` and `signoff/divider.toml`, and
fails on SIGNOFF FAIL or ERROR.

## 4 Use

Run the divider at typical, 40 GHz and -10 dBm, and print its figures:

    make sim

Run the tests, print the pending list and run the whole sign-off:

    make check

Both draw the core first (`make layout`, into `build/gds/`). The tree holds
the work as follows.

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `layout/` | the core's layout script and the reader of its extracted net capacitances (`make netcaps`) |
| `benches/` | the ngspice testbenches, their post scripts, the edge, offset, peer and noise testbenches, and the measurement library `rfdmeas.py` that they share |
| `model/` | the real-number model, its self-checking testbench, the block AC deck, the fit and the model testbench that runs them, the start-up table with its generator, and the speed testbench |
| `searches/` | `make margins` and `make crossings`, and the point runner they share |
| `plots/` | `make plots`, `make layout-png` and `make return-loss-png` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | the tests of every measurement, with their cases and planted faults |

`make layout-png` redraws `doc/rfd_core_layout.png` from the GDS.
`make return-loss-png` runs the return loss testbench at every corner into
`build/return_loss` and redraws `doc/input_return_loss.png`, stamped and
refused in the same way as `make plots`.
`make margins` and `make crossings` run outside CI (about 23 and 6 minutes on 8 cores)
and rewrite `doc/margins.rst` and `doc/crossings.rst`, each naming the netlist
that its run folders show was simulated. `make plots` runs the
model testbench at each corner and the lock testbench at typical, reads the
transistor points that `make margins` left in `build/margins/points.csv`,
and redraws `doc/sensitivity.png` and `doc/output_40g.png`, stamped with the
commit at HEAD. It refuses to run while `Makefile` or any folder of the table
above but `tests/` differs from that commit. The review of the plan is in `doc/design_review.rst`,
and each design failure met so far, with cause and fix, in
`doc/design_notes.rst`.

## 5 Real-number model

`model/rfd_div2.sv` is the divider's real-number model for chip simulation;
its ports, parameters, equations and agreement with the transistors are in
section 10 of the datasheet, and the reasons for its rules in design notes 5.
The model testbench (`model/model_bench.py`, run by `signoff` at every
corner) runs the block AC deck `model/model_ac.sp` and the lock and
power-down testbench decks through the corner's header and netlist, fits the
parameters (`model/rfdmodel.py`), writes `rfd_div2_params.svh` and the
sweep's grid into its run folder, and runs the self-checking Icarus testbench
`model/tb_rfd_div2.sv`. It must divide at every grid point inside the curve,
stay still outside it, follow pd, drive unknown outputs for X or Z on pd or
the clock and never otherwise, leave no pulse shorter than half an input
period, start exactly START_CYCLES and RELEASE_CYCLES edges late, and decide
once per input frequency. `make model-tb CORNER=tt MODEL_DIR=DIR` runs the
same testbench on a fitted folder, outside signoff.

START_CYCLES, RELEASE_CYCLES and DELAY_S come from the transistors of the
same run. The testbench runs the lock deck (`benches/lock.sp`) at 38, 40 and
40.5 GHz and the power-down deck (`benches/pd.sp`) at 40 GHz, at -10 dBm and
the corner's supply, two ngspice processes at a time beside the block AC
run, and measures them with the arithmetic of the two decks' post scripts.
START_CYCLES is the largest of the three start-up counts and RELEASE_CYCLES
the count after release, both rounded up, and DELAY_S is the delay at
40 GHz. The measured counts and delay are printed as start_cycles,
release_cycles and delay_ps. A run that fails or does not divide fails the
testbench. The four runs add 175 s of CPU at tt and 198 s at slow_hot, and
the testbench takes about 2.5 minutes a corner (`signoff sim
signoff/divider.toml model --corner tt,slow_hot --samples 0 -j 1` at commit
794a1b5, extracted core).

`make model-startup`, outside CI, keeps the same figures for every corner as
a record in `model/rfd_startup.txt`, whose header names the commit of its
runs. The model does not read it.

`make model-speed`, outside CI, measures the model's cost. It runs the same
Icarus testbench (`model/speed_rfd_div2.sv`) for 1 000 000 input edges at
40 GHz three times over, with the clock alone, with a toggle flip-flop and
with the model on that clock, five runs each, and prints the least CPU time
of each per input edge. At commit 812302c, with the test parameters of
`tests/cases`, it printed the figures below (model).

| Run | CPU per input edge |
|---|---|
| clock alone | 0.35 us |
| toggle flip-flop | 0.77 us |
| model | 3.72 us |

The model run costs 4.8 times the toggle run, and the model adds 8.0 times
what the toggle adds to the clock. With the fitted parameters of tt (the run
folder of `signoff sim signoff/divider.toml model` at the same commit) the
figures are the same within 2%.
