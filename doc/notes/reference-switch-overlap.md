# Reference and ground switch overlap (design review R25)

## The fault as reported

R25 says that bits 8 to 0 switch without break-before-make: one inverter (dacb) drives both the
PMOS switch to vref (XSP) and the NMOS switch to ground (XSN) of a bit 8 to 0 slice, and one NAND
(pg) drives both switches of a trim slice. The review measured at ss that a bit 8 or bit 7 edge
draws 2.4 to 3.4 pC from vref against 0.6 to 1.2 pC of useful charge, in peaks of 0.5 to 0.7 mA,
and vref takes 7.34 uW at tt against the 4.4 uW of an ideal conventional switching sequence.

## What power now prints

bench/power.spice keeps vdda_uw, vref_uw, vcm_uw and total_uw, and adds:

- vref_charge_pc: charge from vref per conversion, over the same three conversions (1250 to 4850 ns).
- vref_peak_ma: the largest current drawn from the vref source over those conversions.
- overlap_fc, overlap_slice_fc, overlap_peak_ua: the charge that passes from vref to ground through
  a slice's switches, per conversion, summed over the slices (MSB, bits 8 to 0, trim) and for the
  worst slice, and the largest current at any instant. At each instant the bench takes the smallest
  of the currents along the path from vref to ground (PSP's ids of XSQ, XSP, XSN and XSR, or of XSP
  and XSN for the MSB and trim slices), each counted only when its terminal voltages point from vref
  to ground. Shoot-through has to pass through all of them, so the integral bounds it from above.
  Off-state leakage counts in it too. A plate that is pushed below ground takes current from ground
  through its NMOS switch; that flows the other way and does not count. `ids` is a magnitude (a
  1 um device in a test deck gave the same integral as its source's branch current), so the
  direction has to come from the node voltages.

## Before: no measurable shoot-through

This is commit 6dc0f76 with the new power bench, `signoff sim signoff/sar10.toml power --corner
tt_1p20V_25C` at trim code zero:

| figure | tt |
|---|---|
| vdda_uw | 3.002 |
| vref_uw | 7.375 |
| vcm_uw | 0.008 |
| total_uw | 10.386 |
| vref_charge_pc | 8.850 |
| vref_peak_ma | 0.809 |
| overlap_fc (all slices, per conversion) | 0.48 |
| overlap_slice_fc (xb8) | 0.23 |
| overlap_peak_ua | 1.01 |
| cpu_seconds | 42.4 |

So at tt, about 0.5 fC of the 8.85 pC that vref gives a conversion passes from vref to ground.
That is 5e-5 of the total.

A scratch script, not kept, saved the same currents in the convert
decks at ss and ff. Those decks have 8 inputs, so bits are both set and cleared. It took the
smaller of XSP's and XSN's currents, directed, over every window of 20 ns after a clock edge. The
worst edge of any bit 8 to 0 slice was 0.00004 pC at ss (b8) and 0.0012 pC at ff (b8). A run of
power at tt with trim code 127 showed 0.00007 pC on the worst trim edge (t6). The larger whole-run
sums at ff (0.35 pC over 8 conversions, 0.21 pC of it on b9) are leakage that is spread evenly in
time, not edges. These scratch figures leave out the series switches, so they overstate the overlap.

The 2.4 to 3.4 pC are not overlap. At tt one b8 rising edge takes 2.35 pC through XSP, and the
directed overlap in the same window is 0.001 pC. The b8 plate's whole load is 2.61 pF at cap wcs
(sar10_core): its 256 units and also its coupling to the other plates, to the dummy ring and to
substrate. Charging that load by 1 V takes this charge. The current that passes through the other
plates' ground switches goes from vref to ground through the array's parasitic capacitors, not
through any slice. The 7.37 uW against the 4.4 uW ideal (1363 Cu vref^2, unit capacitors only) is
therefore the drawn array's parasitic load. Break-before-make cannot remove it. Only less
plate-to-plate and plate-to-substrate capacitance, or another switching scheme, can.

## Break-before-make tried, and not committed

The circuit that was tried: in each slice a
split inverter (bits 8 to 0) or a split NAND (trim). Its PMOS side drives only pg, the PMOS
switch's gate, and its NMOS side only ng. A transmission gate held on (0.3 um NMOS with its gate at
vdd, 0.3 um PMOS with its gate at vss) joins pg and ng. So each turn-off edge comes straight from
the driver, and the turn-on edge follows through the transmission gate. That adds 2 MOSFETs a slice,
32 in all (the core has 240).

    * bit 8 to 0 slice (XSP and XSN then take pg and ng in place of dacb)
    XIN ng dac vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
    XIP pg dac vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
    XKN pg vdd ng vss sg13_lv_nmos w=0.3u l=0.13u ng=1
    XKP ng vss pg vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
    * trim slice: the NAND's pull-ups drive pg, its series pull-down drives ng, and XKN and XKP as above

| figure | before (6dc0f76) | after, TG at l=0.13u |
|---|---|---|
| power tt: vref_uw | 7.375 | 7.374 |
| power tt: total_uw | 10.386 | 10.400 |
| power tt: vref_charge_pc | 8.850 | 8.849 |
| power tt: vref_peak_ma | 0.809 | 0.809 |
| power tt: overlap_fc | 0.48 | 0.67 (0.33 on xb9, which was not changed) |
| power tt: cpu_seconds | 42.4 | 48.1 (+13%) |
| convert ss: codes | 51 972 307 716 153 870 460 563 | the same |
| convert ss: error_max_lsb | 0 | 0 |
| convert ss: top_plate_min_v | -0.0004 | 0.0030 |
| convert ss: cpu_seconds | 89.1 | 97.4 (+9.3%) |
| convert ff: codes | 50 971 307 716 153 869 460 562 | the same |
| convert ff: error_max_lsb | 1 | 1 |
| convert ff: top_plate_min_v | 0.0178 | 0.0198 |
| convert ff: cpu_seconds | 86.1 | 95.9 (+11.4%) |

Each pair of columns ran at the same time on the same load (`signoff sim` into scratch run folders,
not kept). Runs made under different loads moved cpu_seconds by up to 8%, so compare only within a
pair.

The variant was not committed, for four reasons:

1. It buys nothing measurable. vref_charge_pc and vref_peak_ma stay the same to 0.02%, because
   there was no overlap to remove.
2. It costs 9 to 13% CPU in every whole-converter run, and the trim bench alone takes most of the
   sign-off's CPU budget. Every added device costs about 0.5 s of
   load time in the 8-conversion convert deck, and nothing else changed: ngspice's rusage gave
   17,204 accepted time points against 17,303 and 79,722 iterations against 80,262.
3. The skew is not enough at every edge. In a tt trim-127 run, the gate thresholds (pg past 0.65 V
   against a 1.0 V source, ng past 0.3 V) gave 0.076 ns of break where b8 sets. Where b8 clears
   there was -0.004 ns, and t6 came out 0.03 to 0.12 ns the wrong way. On the rising side the
   transmission gate's NMOS, with its gate at vdd, conducts hard while both gates are low, so ng
   follows pg almost at once.
4. The power deck at tt with trim code 127 stopped with "timestep too small" at 2.2024 us. It did so
   twice and the same way, and it does not stop on 6dc0f76. The trim bench runs 60 seeds at non-zero
   trim codes.

A longer transmission gate (l=1u) gave a clear break. It cost 19 to 21% CPU (104.5 s against 87.3 s
for the ss convert deck in one controlled pair). Because b8 then floats for about 1 ns, the MSB
clearing at the same edge dragged b8 to -0.40 V at tt, until its NMOS switch conducted from ground;
on 6dc0f76 b8 goes down to -0.31 V. Putting a kit rhigh resistor (30 kohm) in place of the transmission
gate cost 9.6%: r3_cmc loads about as slowly as a PSP MOSFET.

## What we kept

The slices keep one gate for both switches, and the requirement holds as measured. power now runs
at trim code 127, so every trim slice switches too, and its row vref_overlap holds the charge that
passes while both switches of a slice conduct within 10 fC a conversion at every corner. At ff,
85 C the whole sum (overlap_fc) is 35 fC, but nearly all of it is off-state leakage of up to 13 nA
a slice, spread evenly over the conversion. The row therefore counts only current above 0.1 uA
(overlap_edges_fc), which flows only at an edge.

No skew keeps the two switches apart, because one gate (dacb, or pg in a trim slice) drives both.
What limits the current is the plate. Its capacitance holds its voltage through the few tens of
picoseconds in which both switches conduct, so the switch being turned off carries only microamps
(0.34 fC at the bit 9 edge at ff, under 0.03 fC at the others). The plan therefore holds the
overlap within vref_overlap's 10 fC a conversion in place of a break-before-make circuit, and the
pending list no longer carries one.

The figures above are from the circuit of commit 6dc0f76. Since then each bit 8 to 0 slice has its
series switch on the plate side (doc/notes/sampling-memory.md), the measurement follows the new
order, and power runs at trim code 127. The CI run of commit a2a2f09 gave:

| figure (power, trim code 127) | tt_1p20V_25C | ss_1p08V_m20C | ff_1p32V_85C |
|---|---|---|---|
| total_uw | 12.74 | 11.99 | 14.34 |
| vref_uw | 9.51 | 9.71 | 9.33 |
| vref_charge_pc | 11.41 | 11.65 | 11.20 |
| vref_peak_ma | 0.99 | 0.77 | 1.23 |
| overlap_fc, leakage included | 0.64 | 0.03 | 34.93 |
| overlap_edges_fc (row vref_overlap, 10 fC) | 0.16 | 0.01 | 1.08 |
| overlap_peak_ua | 1.65 | 0.20 | 6.41 |

The trim plates add about 2.6 pC a conversion to vref's charge against trim code zero.
