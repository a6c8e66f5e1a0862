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

The model files are not simulator output. `rfd_div2_params.svh` is a sample
of the model fit's include at tt, in the format that the fit writes. The two
grids were written by hand for the Icarus testbench, and
`test_model_sv.py` checks every expectation against the three rules in NumPy.
In `rfd_div2_grid_planted.txt` the point at 40.5 GHz is marked still although
it divides, so the testbench must report exactly one miss.

| File | Contents |
|---|---|
| rfd_div2_params.svh | sample model parameters at tt |
| rfd_div2_grid.txt | three dividing points and five still ones, one for each failing rule at least |
| rfd_div2_grid_planted.txt | one dividing point and one wrong expectation |

The netcaps netlists were written by hand in the format of the extracted
core, with totals worked out beside them in `test_netcaps.py`.

| File | Contents |
|---|---|
| netcaps/known.spice | every partner net, f, a, p and bare suffixes, lbp/lbn 5% apart, xp above xn |
| netcaps/garbled.spice | known.spice with one value that does not parse |
| netcaps/no_fbp.spice | known.spice without fbp |
