# sar10

sar10 is a 10-bit self-sampling SAR ADC hard macro on IHP SG13G2, one per channel of a multichannel
PET light-sensor readout. It converts 0 to 1 V at 833.33 kS/s from a 10 MHz clock, 12 cycles a
conversion, on a 1.2 V core supply (1.08 to 1.32 V) from -20 to 85 C. The input is sampled straight
onto the bottom plates of a binary-weighted cap_cmim array, with no track-and-hold, while the top
plate is held at the mid-scale line vcm. A signed seven-bit offset trim on the top plate, set once in
production by the procedure in tools/trim.py, cancels the channel's offset.

This is the first transistor build: every analog block is a first-cut hand-written SPICE subcircuit,
the conversion logic is SystemVerilog co-simulated in ngspice, and the whole converter converts at
the typical corner. Nothing is drawn yet, and the model, the logic flow and the datasheet are still
to come; signoff/pending lists every part and row that is open.

## Block diagram

```
                 vref ──┬───────────────────────────────┐
                        │                               │
  vin ── sar10_bpswitch x11 (transmission gate to vin,  │
         vref/ground switches, break-before-make)       │
                        │ bottom plates b9..b0, dummy   │
                 sar10_caparray (1024 Cu) ── top ──┬────┼── sar10_comparator ── cmp
                 trim capacitors (63.5 Cu) ─┘      │    │   (StrongARM + NOR SR latch)
                        │ t6..t0                   │    │        │ ref
  trim pins ── sar10_trimswitch x7 ────────────────┘    │        │
                                                        │        │
  vcm ─────────── sar10_topreset (two boosted NMOS switches, C(ref)) ── top_rst
  smp ─────────── sar10_smpdriver (transmission-gate and conversion phases)

  clk, rst_n, cmp ── rtl/sar10_ctrl.sv (state machine, SAR register) ── smp, top_rst, cmp_clk,
                                                                      dac[9:0], data[9:0], valid
```

| block | file | what it is |
|---|---|---|
| capacitor array | spice/sar10_caparray.spice | 1024 units of two series 2 um cap_cmim devices, and the trim capacitors (Cu/2 to 32 Cu). Typed out by tools/write_caparray.py, not by hand |
| bottom-plate switch | spice/sar10_bpswitch.spice | one slice a bit, hand-written |
| top-plate reset | spice/sar10_topreset.spice | reset pair, C(ref) and bootstrapped gate driver, hand-written |
| comparator | spice/sar10_comparator.spice | PMOS-input StrongARM latch and NOR SR latch, hand-written |
| trim switch | spice/sar10_trimswitch.spice | one slice a trim bit, hand-written |
| sampling driver | spice/sar10_smpdriver.spice | transmission-gate and conversion phases, hand-written |
| core | spice/sar10_core.spice | joins the blocks, comparator first, with estimated wire loads, hand-written |
| logic | rtl/sar10_ctrl.sv | 12-cycle state machine and SAR register, asynchronous rst_n |

## Results

Every figure here comes from the **schematic** (transistors with estimated wire loads, no extracted
layout) unless the line says otherwise; none comes from the model, which does not exist yet. Each
names the run that made it.

The row figures come from the whole sign-off, `signoff run signoff/sar10.toml` as .ci/run calls it
on a clean clone of this tree (commit 8c525a1 of the sources; its verdict was SIGNOFF OPEN, with
every open item in signoff/pending), with 20 fixed seeds where a row has samples. The same figures
land in build/signoff/sar10/spec/table.md after `make test`.

| row (limit) | figure | tt_1p20V_25C | ss_1p08V_m20C | ff_1p32V_85C |
|---|---|---|---|---|
| converts_typical, converts_every_corner (at most 2 LSB) | convert.error_max_lsb, 8 DC inputs, trim zero | 1 | 0 | 1 |
| power (at most 30 uW, tt) | power.total_uw (VDDA 2.76, VREF 2.59, VCM 0.02) | 5.37 | not run | not run |
| trim_range (at least 24 mV) | trim_range.covered_mv | 54.05 | 54.45 | 53.58 |
| trim_step, project row (at most 1 LSB) | trim_range.step_max_lsb | 0.51 | 0.51 | 0.51 |
| trim_weight_order, project row (0) | trim_range.order_errors | 0 | 0 | 0 |
| offset_after_trim (at most 1 LSB, 20 seeds) | trim.offset_after_abs_lsb, largest seed | 0.5 | 0.5 | 0.5 |
| offset_after_trim_stretch (at most 0.5 LSB) | the same | 0.5 | 0.5 | 0.5 |
| offset_tracking, project row (at most 1.25 mV, 20 seeds) | trim.offset_tracking_mv, largest seed | 0.58 | 0.49 | 0.54 |
| dc_after_trim (at most 2 LSB) | dc_trimmed.error_max_lsb, 16 inputs, schematic array (not extracted) | 1 | 1 | 1 |
| comparator_offset_sigma (at most 6 mV, 20 seeds) | comparator_offset.offset_mv, sigma | 1.60 | 1.64 | 1.66 |
| decision_time (at most 20 ns) | comparator_delay.decision_ns at 0.42 mV overdrive | 2.98 | 5.34 | 2.30 |
| model_agreement, linearity_yield, sinad, sfdr_stretch, logic rows | | not built | not built | not built |

dc_after_trim is met here on the schematic array; the row asks for the extracted array, which is not
drawn yet (drawn_array in signoff/pending). Block figures that no row holds, from
`signoff sim signoff/sar10.toml BENCH --corner CORNER` (`make bench`) on the same sources:

| block figure | tt | ss | ff |
|---|---|---|---|
| comparator input noise, .noise estimate over the integration phase (uV rms) | 203 | 171 | 219 |
| comparator energy a decision (fJ) | 220 | 145 | 342 |
| reset switch on-resistance (kohm) | 0.22 | 0.30 | 0.20 |
| reset injection left between top and ref (mV) | 0.001 | -0.010 | 0.022 |
| top-plate droop over a conversion held at 0.085 V (mV) | 0.001 | 0.000 | 0.124 |
| top minus ref after the MSB trial at mid-scale, trim zero (trim_range injection_mv) | 0.07 | 0.02 | 0.11 |

One conversion on transistors at tt takes 52 s of CPU (the convert run: 8 conversions in 6 min 58 s),
against the plan's 15 s.

## Set-up and use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45
(with vlnggen), Verilator, Icarus Verilog, GNU make, patch and Python 3.11 with pytest. The IHP
SG13G2 kit is read from $PDK_ROOT. Two commands do all set-up:

```
make convert VIN="0.05 0.5 0.95"    # converts these inputs on transistors at tt_1p20V_25C, prints the codes
make test                           # unit tests (pytest), then signoff run signoff/sar10.toml, whole
```

`make convert` builds the logic library, converts one to eight DC inputs in one transient run at
trim code zero, and prints each input, its code and the ideal code floor(1024 vin / vref). An input
outside 0 to 1 V, or one that is not a number, stops it with an error before any simulation.
`make test` ran 328 CPU-minutes of simulation in 49 minutes on 8 cores in the run above, most of it
the trim bench's 60 whole-converter runs; .ci/run installs what it needs and calls it.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every
failing item stands in signoff/pending with its reason, which is where this build stands.

Other targets: `make cosim` (the logic as a d_cosim library, built from source by ngspice's vlnggen
and never committed), `make caparray` (types out the array again), `make bench BENCH=convert
CORNER=tt_1p20V_25C` (one bench at one corner through `signoff sim`).

## Layout of the tree

| folder | contents |
|---|---|
| spice/ | one block a file |
| rtl/ | the logic and its d_cosim wrapper |
| bench/ | plain ngspice decks: fixture, whole-converter and block benches, the logic bridge |
| tools/ | the trim procedure (trim.py), the trim and dc_trimmed benches (trim_bench.py), the trim_range figures (trim_range.py), convert.py and write_caparray.py |
| tests/ | pytest tests; tests/cases/ holds inputs written here, tests/faults/ the planted faults |
| signoff/ | the configuration, the locked limits' copy and the pending list |
| doc/ | the project's review table (design_review.rst) and a note for each design failure (notes/) |

## Known limits of this build

- Whole-converter runs cost 52 s of CPU a conversion at typical, against the plan's 15 s
  (doc/notes/whole-converter-run-time.md).
- The mid-point and top-plate nodes reach DC only through rshunt. It is 1e12 ohm, not the plan's
  1e15 ohm, at which the operating point did not converge (doc/notes/converter-operating-point.md);
  the leak is 0.15 uV a conversion.
- The top-plate reset gate is boosted only from the first release after power-up; the first reset
  runs at a plain vdd gate. No figure is taken before the first complete conversion.
