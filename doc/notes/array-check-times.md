# Check times of the drawn array

The drawn array (layout/sar10_array.py) is 35 by 35 cells of two 2 um by 2 um cap_cmim, 2,450
devices with the dummy ring, and sign-off checks it flat. Before it went into the converter we
timed DRC, LVS and extraction on two patches drawn by the same script (`--patch 64` and
`--patch 256`, binary bits only, each in its own ring) and on the whole array.

## How it was measured

Each check ran alone on one core, `signoff run CONFIG --only CHECK -j 1`, twice, and the figures
are the seconds that build/signoff/NAME/report.json gives for the check. With one core and one
check, those seconds are the CPU time of the single-threaded tools. The DRC check runs three KLayout
decks one after another; the "completed in" lines of their logs give the time inside the decks,
and the rest is KLayout starting and reading the layout three times. The patches were checked
through small configurations written under build/layout/ for this measurement, with schematics
typed out from tools/write_caparray.py's unit; neither is kept.

| layout | devices (dummies) | DRC (s) | inside the decks (s) | LVS (s) | extraction, pex (s) |
|---|---|---|---|---|---|
| 64-unit patch | 200 (72) | 15.3, 19.9 | 7.8, 10.2 | 0.6, 0.7 | 0.7, 0.4 |
| 256-unit patch | 648 (136) | 14.3, 17.1 | 7.0, 8.8 | 1.2, 1.2 | 1.1, 1.2 |
| whole array | 2,450 (272) | 17.5, 19.5 | 10.7, 12.7 | 6.9, 7.8 | 7.5, 5.2 |

DRC is nearly all fixed cost at these sizes, so the patches predicted about 20 s for the whole
array, which is what it took. LVS grew by 1.8 times from 200 to 648 devices; scaled to 2,450
devices that gives 2.4 s at that rate and 15 s at the N^1.9 that netgen showed on larger test
arrays, and the whole array took 7 s, between the two. The test array of 2,400 devices took 17 s,
6 s and 6 s on this machine, so the drawn array is no slower than expected.

## CPU budget in CI

CI meets the array three times: in its own configuration, signoff/sar10_array.toml, in the
converter's configuration, signoff/sar10.toml, once the array's layout key is there, and in the
run of the planted layout fault. Counting DRC, LVS and extraction in full for each of the three
gives 3 x (20 + 8 + 8) s, about 1.8 CPU-minutes, which is within the plan's 2 minutes for this
line. The real figure is lower, because LVS and pex share one extraction, the converter's
configuration runs no DRC, and the fault only needs LVS.

The whole array configuration, run with `signoff run signoff/sar10_array.toml -j 1`, reported
20 s for DRC, 10 s for the shared LVS and pex extraction, 27 s for the array bench at three
corners with its own extraction (spec check run alone), and 11 s for the layout fault (faults
check run alone, including the copy of the tree and `make layout`). That is about 70 s of CPU for
this configuration. The converter's configuration adds one extraction of about 8 s, and another for
each of its own faults that simulates the array.
