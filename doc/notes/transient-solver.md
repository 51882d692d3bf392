# Timestep too small in trim runs

The CI run of commit b6db499 (`bash .ci/run` on a clean clone) lost two trim seeds to ngspice
stopping with "Timestep too small": tt_1p20V_25C seed 4 at 3.603 us, 2.6 ns after the comparator
clock edge of bit 2 in the third conversion, and ss_1p08V_m20C seed 13 at 8.404 us, with "trouble
with node xcore.xcmp.clk_n". The trim bench now makes 7 conversions a seed at inputs a quarter LSB
off a code transition, and no earlier CI run had stopped this way with the same circuits.

Both decks ran again from their run folders as batch decks, to 3.8 us and 8.51 us.

| run (tt seed 4, then ss seed 13) | tt | ss |
|---|---|---|
| as in CI: Sparse, gmin 1e-12 | stopped at 3.603 us | not run again |
| itl4 = 50 | stopped at 3.603 us | not run |
| KLU | ran through, 77 s | ran through, 179 s |
| gmin = 1e-13 | ran through, 94 s | ran through, 223 s |

KLU was the faster, so commit 679e752 put every simulation on KLU and took Sparse back for the
noise analysis only, which KLU does not support. Its CI run was stopped part way. With KLU the
operating point failed at ff_1p32V_85C in nearly every run (gmin and source stepping both failed,
so ngspice fell back to a transient operating point, which leaves latches undefined), a trim_range
reading at ff took 90 to 130 s instead of 10 s, and vcm_error at ss moved from 0.113 to 0.149 LSB.

Commit ceb5622 then set gmin to 1e-13 for every simulation. Its CI run, stopped once the trim bench
at tt was through, ran tt seed 4 through but stopped dc_trimmed at ff_1p32V_85C and tt seed 18
the same way, both of which had run through at the default gmin. A different setting only moves
where such a point falls.

Commit d13f708 kept the default gmin and let tools/trim_bench.py run a stopped seed again from the
start with `.option gmin=1e-13`. Both seeds then ran through (tt seed 4: offset after trim 0 LSB,
tracking 0.47 mV; ss seed 13: 0 LSB, 0.33 mV), but signoff voided both runs, because the command's
output reports the first stop, and any ngspice error voids a run. Hiding that report would defeat the
check, so the rerun was taken out again. The two seed runs stand in signoff/pending under
offset_after_trim and offset_tracking, with the figures of the other 58, after these three
attempts. Every other figure of the runs of b6db499 and d13f708 was the same to the printed digit
when their run folders were compared. The repository keeps neither folder, so nothing here can show
that comparison again.

Note that vcm_error, at about 0.1 mV, lies near the solver's own tolerance on a 0.5 V node (reltol
1e-4 gives 50 uV), which is why a change of solver moved it by a third.

## On the reduced array

With every whole-converter bench on the array reduced to its ports (array-reduction.md), the
trim bench ran all 20 seeds at each of tt_1p20V_25C, ss_1p08V_m20C and ff_1p32V_85C through under
the default options (Sparse, gmin 1e-12, rshunt 5e11), in `signoff sim` runs of this build, tt seed
4 and ss seed 13 among them. The matrix is a fifth of its former size and the 1,088 shunted inner
nodes beside the top plate are gone, so the solver takes other steps, and neither stop recurred. No
stop remained to trace, so the node and device behind the two stops were not found. Offset after trim
was at most 0.5 LSB and offset tracking at most 0.26 mV at every corner.
