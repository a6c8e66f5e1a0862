# Test cases

Every file here was written for this project. The data files are output of
ngspice 45 from the decks beside them, cut short to keep the tests small. To
make one again, run its deck with `ngspice -b DECK`. Only stress_sample.sp
uses the kit, whose HBT corner library it reads through `PDK_ROOT`.

| File | Generator | Cut |
|---|---|---|
| wrdata_tran.txt | wrdata_tran.sp | header and the first five rows |
| wrdata_ac.txt | wrdata_ac.sp | header and the first four rows |
| levels_op.txt | levels_op.sp | whole |
| stress_sample.txt | stress_sample.sp (its stress.txt) | header and six rows |
| stress_run.log | stress_sample.sp (its log) | the `listing e` part |
| tian_toy_loop.txt | tian_toy.sp (its loop.txt) | header and eight rows from 15.8 to 79.4 GHz |
| return_loss_rc.txt | return_loss_rc.sp | header and the 25 rows from 36 to 42 GHz |

The model files are not simulator output. `rfd_div2_params.svh` is a sample
of the model fit's include at tt, in the format that the fit writes, with
START_CYCLES and RELEASE_CYCLES of the typical corner's start-up table
rounded up. It also serves `make model-speed`. The two
grids were written for the Icarus testbench, each point of
`rfd_div2_grid.txt` chosen at least 5% clear of the threshold that decides
it, and `test_model_sv.py` checks that margin and every expectation against
the three rules in NumPy.
In `rfd_div2_grid_planted.txt` the point at 40.5 GHz is marked still although
it divides, so the testbench must report exactly one miss.

| File | Contents |
|---|---|
| rfd_div2_params.svh | sample model parameters at tt |
| rfd_div2_grid.txt | three dividing points and five still ones, one for each failing rule at least |
| rfd_div2_grid_planted.txt | one dividing point and one wrong expectation |

The two run folders are cut from `signoff sim` runs of the levels testbench
at tt, `signoff sim signoff/divider.toml levels --corner tt --samples 0 -j 1
--out DIR`, once as configured and once with `--schematic`. Each keeps the
empty `.signoff` marker and, of every netlist, the first line and the
`.subckt` and `.ends` lines. The schematic run stops in ngspice because the
levels testbench probes the extracted core's net names, but its netlists are
written before the simulation starts.

| Folder | Run | Kept |
|---|---|---|
| run_extracted | core extracted, the other blocks schematic | `.signoff`, `netlists/`, `cells/rfd_core/flat.spice` |
| run_schematic | `--schematic` | `.signoff`, `netlists/` |

`offset_listing.txt` holds eight `listing e` lines cut from an offset
testbench run at slow_hot (`make offsets`), one HBT of each kind the
testbench groups or leaves out, followed by eight printed levels in ngspice's format whose values
were chosen for the test: each differential level is set to a known offset (ld
10 mV, lb 7 mV, x -4 mV, qb -2 mV) so that a wrong sign or factor fails the test.

The netcaps netlists were written for the tests in the format of the
extracted core, and `test_netcaps.py` states each expected total beside its
terms.

| File | Contents |
|---|---|
| netcaps/known.spice | every partner net, f, a, p and bare suffixes, lbp/lbn 5% apart, xp above xn |
| netcaps/garbled.spice | known.spice with one value that does not parse |
| netcaps/no_fbp.spice | known.spice without fbp |

`model_ac_retry.log` is cut from the log of `model/model_ac.sp` run by
`signoff sim signoff/divider.toml model --corner fast_cold` with the default
gmin, which failed one operating point of the offset sweep and solved it on
the deck's first retry: two analysis lines, the retry line, and the failed
point's messages. ngspice writes the errors to stderr, so in the log they
follow every stdout line; the case keeps that order.

| File | Contents |
|---|---|
| model_ac_retry.log | one retry line and one failed operating point |
