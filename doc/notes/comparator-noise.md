# Comparator noise over budget in the first sizing

## What failed

The first sizing of the comparator (12 um by 0.4 um input pair, 4 um by 0.13 um tail) gave 371 uV rms
of input noise in comparator_noise at tt_1p20V_25C, against the budget of 0.25 mV rms. The figure is
the .noise estimate on the schematic.

## Cause

The short, wide tail let the input pair run in strong inversion with a large current. The middle nodes
then charged through the integration phase in about 0.3 ns, and the pair integrated its noise over a
bandwidth near 1.7 GHz. The noise of an integrating pair scales with its overdrive over the charge it
moves, so a pair with a high overdrive is noisy for the energy it spends.

## Fix

The tail became a weak 1 um by 0.8 um device that sets the current, and the pair was widened to 24 um
by 0.3 um so that it runs near weak inversion. The integration phase now lasts about 2 ns at
tt_1p20V_25C. The results are in the table below, all from the schematic.

| run (bench, corner) | before | after |
|---|---|---|
| comparator_noise, tt_1p20V_25C | 371 uV | 203 uV |
| comparator_noise, ff_1p32V_85C at vdd = 1.08 V | | 246 uV |
| comparator_delay, ss_1p08V_m20C | 2.0 ns | 5.3 ns |

The fast, hot corner at low supply sits close to the budget, because kT is highest there. Less noise
from here costs energy almost one for one, since both follow the capacitance of the middle nodes.
