# sar10

sar10 is a 10-bit self-sampling SAR ADC hard macro on IHP SG13G2, one per channel of a multichannel
PET light-sensor readout. It converts 0 to 1 V at 833.33 kS/s from a 10 MHz clock, 12 cycles a
conversion, on a 1.2 V core supply (1.08 to 1.32 V) from -20 to 85 C. The input is sampled straight
onto the bottom plates of a binary-weighted cap_cmim array, with no track-and-hold, while the top
plate is held at the mid-scale line vcm. A signed seven-bit offset trim on the top plate, set once in
production by the procedure in tools/trim.py, cancels the channel's offset.

Every analog block is a hand-written SPICE subcircuit, and the conversion logic is SystemVerilog
co-simulated in ngspice and placed and routed through the stock OpenROAD flow on sg13g2_stdcell. The
capacitor array is drawn by a short KLayout Python script from the kit's cmim PCell, checked and
extracted by signoff, and every whole-converter bench simulates it extracted. A real-number
SystemVerilog model of the converter, with its parameters from block simulations at each corner,
carries the linearity and dynamic rows. doc/datasheet.md states the macro's figures, and
signoff/pending lists every row and part that is open.

## Block diagram

```
                 vref ──┬──────────────────────────────────────┐
                        │                                      │
  vin ── sar10_msbswitch (bit 9, gated by conv)                │
     ── sar10_bpswitch x9 (bits 8..0, to the gated rails)      │
     ── sar10_dummyswitch (dummy unit)                         │
                        │ bottom plates b9..b0, bd             │
                 sar10_caparray (1024 Cu, drawn) ── top ──┬────┼── sar10_comparator ── cmp
                 trim capacitors (63.5 Cu) ─┘             │    │   (StrongARM + NOR SR latch)
                        │ t6..t0                          │    │        │ ref
  trim pins ── sar10_trimswitch x7 ───────────────────────┘    │        │
                                                               │        │
  vcm, vref ───── sar10_topreset (two boosted NMOS switches, C(ref)) ── top_rst
  smp ─────────── sar10_smpdriver (transmission-gate and conversion phases,
                                   gated rails vref_sw and gnd_sw, trim phase)

  clk, rst_n, cmp ── rtl/sar10_ctrl.sv (state machine, SAR register) ── smp, top_rst, cmp_clk,
                                                                      dac[9:0], data[9:0], valid
```

| block | file | what it is |
|---|---|---|
| capacitor array | spice/sar10_caparray.spice, layout/sar10_array.py | 1024 units of two series 2 um cap_cmim devices and the trim capacitors (Cu/2 to 32 Cu). The netlist is typed out by tools/write_caparray.py and the layout drawn by layout/sar10_array.py, neither by hand |
| MSB switch | spice/sar10_msbswitch.spice | the MSB slice, gated by conv, hand-written |
| bottom-plate switch | spice/sar10_bpswitch.spice | one slice for each of bits 8 to 0, switching to the gated rails, hand-written |
| dummy-unit switch | spice/sar10_dummyswitch.spice | samples vin, grounded during conversion, hand-written |
| top-plate reset | spice/sar10_topreset.spice | reset pair, C(ref) and the gate boost from vcm and vref, hand-written |
| comparator | spice/sar10_comparator.spice | PMOS-input StrongARM latch and NOR SR latch, hand-written |
| trim switch | spice/sar10_trimswitch.spice | one slice a trim bit, hand-written |
| sampling driver | spice/sar10_smpdriver.spice | transmission-gate and conversion phases, gated rails and trim phase, hand-written |
| core | spice/sar10_core.spice | joins the blocks, comparator first, with estimated wire loads outside the array, hand-written |
| logic | rtl/sar10_ctrl.sv, flow/sar10_ctrl/ | 12-cycle state machine and SAR register, asynchronous rst_n; its config.mk and constraints for the stock OpenROAD flow |
| model | model/sar10_model.sv, model/sar10_convert.sv | real-number model of the analog core, and the Verilator harness that runs it under the logic |

![drawn capacitor array](doc/sar10_array_layout.png)

## Results

Every converter figure below comes from transistors with the drawn array extracted (capacitance
only) and every other block on its schematic with estimated wire loads; none comes from the model,
which does not exist yet. The extracted-array column is the CI run of commit b442edd (`bash .ci/run`
on a clean clone beside shared/, 20 fixed seeds where a row has samples), which ended SIGNOFF OPEN
with every failing item in signoff/pending; the earlier CI run of commit 76b643b, the same circuits,
gave the same figures. The schematic column is the first transistor build's CI
run (commit 8c525a1, schematic array), whose switch slices, reset cell and logic have since changed,
so it is there for comparison and not as a figure of this circuit. The same figures land in
build/signoff/sar10/spec/table.md after `make test`.

| row (limit) | figure | schematic array, first build (tt / ss / ff) | extracted array, this build (tt / ss / ff) |
|---|---|---|---|
| converts_typical, converts_every_corner (at most 2 LSB) | convert.error_max_lsb, 8 DC inputs, trim zero | 1 / 0 / 1 | 1 / 1 / 1 |
| dc_after_trim, row 1 (at most 2 LSB) | dc_trimmed.error_max_lsb, 16 inputs after trim | 1 / 1 / 1 | 1 / 1 / 1 |
| comparator_offset_sigma, row 2 (at most 6 mV) | comparator_offset.offset_mv, sigma of 20 seeds | 1.60 / 1.64 / 1.66 | 1.61 / 1.63 / 1.66 |
| offset_after_trim, row 3 (at most 1 LSB) | trim.offset_after_abs_lsb, largest of 20 seeds | 0.5 / 0.5 / 0.5 | 0.75 / 0.75 / 0.5 |
| offset_after_trim_stretch (at most 0.5 LSB) | the same | 0.5 / 0.5 / 0.5 | 0.75 / 0.75 / 0.5, missed (2 seeds of 60) |
| trim_range, row 3 (at least 24 mV) | trim_range.covered_mv | 54.05 / 54.45 / 53.58 | 50.98 / 51.39 / 50.46 |
| decision_time, row 6 (at most 20 ns) | comparator_delay.decision_ns at 0.42 mV | 2.98 / 5.34 / 2.30 | 2.97 / 5.34 / 2.30 |
| power, row 7 (at most 30 uW, tt) | power.total_uw | 5.37 | 9.96 (VDDA 2.62, VREF 7.34, VCM 0.01) |
| trim_step, project (at most 1 LSB) | trim_range.step_max_lsb | 0.51 / 0.51 / 0.51 | 0.60 / 0.59 / 0.61 |
| trim_weight_order, project (0) | trim_range.order_errors | 0 / 0 / 0 | 0 / 0 / 0 |
| offset_tracking, project (at most 1.25 mV) | trim.offset_tracking_mv, largest of 20 seeds | 0.58 / 0.49 / 0.54 | 0.87 / 0.49 / 0.58 |
| first_conversion, project (at most 2 LSB) | first_conversion.error_lsb after a 1.9 us reset | not built | 0 / 0 / 0 |
| reset_gate_stress, project (at most 1.65 V) | convert.reset_stress_v | not built (1.74 V at ss seen at review) | 1.48 / 1.50 / 1.46 |
| top_plate_min, project (at least -0.3 V) | convert.top_plate_min_v | not built | -0.005 / -0.007 / 0.014 |
| bottom_plate_max, project (vdd less the highest plate, at least -0.3 V) | convert.bottom_plate_headroom_v | not built | 0.147 / 0.002 / 0.280 |
| vcm_error, project (at most 0.1 LSB) | convert.vcm_error_lsb | not built | 0.025 / 0.113, missed / 0.014 |
| model_agreement, linearity_yield, sinad, sfdr_stretch, logic rows | | not built | not built |

The power figure rose because the extracted bottom plates carry far more capacitance than the first
build's wire estimates (b9 about 1.55 pF besides its 1.83 pF to the top plate), and vref charges it
at every trial. The drawn array alone, from `signoff run signoff/sar10_array.toml` in the same CI
run (extracted, no mismatch):

| figure | tt_1p20V_25C | ss_1p08V_m20C | ff_1p32V_85C |
|---|---|---|---|
| array.dnl_max_lsb (project row at most 0.2 LSB, locked row 0.5 LSB) | 0.077 | 0.073 | 0.083 |
| C(array), bits 9 to 0 and the dummy unit (pF) | 4.018 | 4.325 | 3.711 |
| C(top), every plate and wire on the top plate (pF) | 4.768 | 5.093 | 4.442 |
| C(top)'s parasitic, wiring and shields (fF) | 504 | 504 | 504 |
| C(top) / C(array) | 1.187 | 1.178 | 1.197 |

DRC is clean, LVS matches 2,178 devices and 20 ports with the 272 dummy devices dropped as shorted,
and the planted layout fault (a unit of bit 9 wired to bit 8) fails LVS. The locked array_dnl row
is refused by signoff, because its bench never uses {vdd} and the locked row gives no reason; it
stands in signoff/pending. Each block's shortest bench at the crossings of the specification's
ranges, run by `make crossings` outside CI on commit 76b643b, met every row it prints
(doc/crossings.md).

### CPU time

| run | CPU of one conversion at tt | CPU of the whole run | wall time |
|---|---|---|---|
| budget (architecture, 2-core CI) | 15 s | 150 CPU-minutes for all of .ci/run | 120 min at most on 2 cores |
| first build, CI of 8c525a1, schematic array | 44 to 52 s | 328 CPU-minutes (signoff run) | 49 min on 8 cores |
| this build, schematic array (one-conversion deck, `rusage`) | 18.4 s | not run | |
| this build, extracted array, CI of b442edd | 32.1 s (one-conversion deck, `rusage`) | 187 CPU-minutes for all of .ci/run | 27.9 min on 8 cores |

The whole run's CPU is the user and system time of `bash .ci/run` under `/usr/bin/time` (the run of
76b643b, with other simulations on the machine, read 242 CPU-minutes). On a 2-core machine the run
of b442edd would take about 95 minutes, inside CI's 120 but past the 150 CPU-minute budget; the
conversion budget is missed with the extracted array (conversion_cpu_time in signoff/pending, and doc/notes/conversion-cpu-time.md
for the five attempts).

## Set-up and use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45
(with vlnggen), Verilator, Icarus Verilog, KLayout's Python module in $PYTHON_EXE, GNU make, patch
and Python 3.11 with pytest. The IHP SG13G2 kit is read from $PDK_ROOT. Two commands do all set-up:

```
make convert VIN="0.05 0.5 0.95"    # converts these inputs on transistors at tt_1p20V_25C, prints the codes
make test                           # unit tests (pytest), then signoff run on both configurations, whole
```

`make convert` builds the logic library and draws the array, converts one to eight DC inputs in one
transient run at trim code zero with the array extracted, and prints each input, its code and the
ideal code floor(1024 vin / vref). An input outside 0 to 1 V, or one that is not a number, stops it
with an error before any simulation. `make test` runs `signoff run signoff/sar10_array.toml` (the
drawn array alone) and `signoff run signoff/sar10.toml` (the converter); .ci/run installs what it
needs and calls it.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every
failing item stands in signoff/pending with its reason, which is where this build stands.

Other targets: `make cosim` (the logic as a d_cosim library, built from source by ngspice's vlnggen
and never committed), `make layout` (draws build/layout/sar10_caparray.gds, never committed),
`make layout-png` (redraws doc/sar10_array_layout.png from it), `make caparray` (types out the array
netlist again), `make bench BENCH=convert CORNER=tt_1p20V_25C` (one bench at one corner through
`signoff sim`) and `make crossings` (each block's shortest bench at the crossings of the
specification's ranges, outside CI, written to doc/crossings.md).

## Layout of the tree

| folder | contents |
|---|---|
| spice/ | one block a file |
| layout/ | the array's layout script and the script that draws doc/sar10_array_layout.png |
| rtl/ | the logic and its d_cosim wrapper |
| bench/ | plain ngspice decks (fixture, whole-converter, array and block benches, the logic bridge) and the crossings configuration |
| tools/ | the trim procedure (trim.py), the trim and dc_trimmed benches (trim_bench.py), the trim_range figures (trim_range.py), the array's DNL (array_dnl.py), the crossings report (crossings.py), convert.py and write_caparray.py |
| tests/ | pytest tests; tests/cases/ holds inputs written here, tests/faults/ the planted faults |
| signoff/ | the two configurations, the locked limits' copies and the pending list |
| doc/ | the review table (design_review.rst), the crossings report, the layout picture and a note for each design failure (notes/) |

## Known limits of this build

- A conversion costs about 30 s of CPU with the extracted array, twice the budget, and all of
  .ci/run 187 CPU-minutes against 150 (doc/notes/conversion-cpu-time.md,
  doc/notes/array-midpoint-coupling.md).
- The vcm line is 0.113 LSB off its source at the sampling instant at ss_1p08V_m20C with the
  extracted array, against the project's 0.1 LSB (doc/notes/sampling-loop-extracted.md).
- The series midpoints and the top plate reach DC only through rshunt, 5e11 ohm. At 1e12 ohm one
  mismatch sample had no operating point, and below 5e11 ohm the midpoints' leak moves codes
  (doc/notes/converter-operating-point.md).
- The trim procedure reads one DC input at trim zero, so offset after trim reaches 0.75 LSB on two
  seeds of 60, past the 0.5 LSB stretch row. Its two-input form, its repeat count and its checks on
  tester data are not built (signoff/pending).
- The logic resets with the reset switch open and the counter at its last cycle, so the first
  conversion after reset starts one clock cycle after the release and the first edge raises no valid.
