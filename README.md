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
extracted by signoff. Every whole-converter bench simulates the extracted array reduced exactly to
its ports (tools/array_reduction.py), with each mismatch seed's own capacitor draws. A real-number
SystemVerilog model of the converter, with its parameters from block simulations at each corner,
carries the linearity and dynamic rows. doc/datasheet.md states the macro's figures, and
signoff/pending lists every row and part that is open.

## Block diagram

```
                 vref ──┬──────────────────────────────────────┐
                        │                                      │
  vin ── sar10_msbswitch (bit 9, gated by conv)                │
     ── sar10_bpswitch x9 (bits 8..0, series-gated switches)   │
     ── sar10_dummyswitch (dummy unit)                         │
                        │ bottom plates b9..b0, bd             │
                 sar10_caparray (1024 Cu, drawn) ── top ──┬────┼── sar10_comparator ── cmp
                 trim capacitors (63.5 Cu) ─┘             │    │   (StrongARM + NOR SR latch)
                        │ t6..t0                          │    │        │ ref
  trim pins ── sar10_trimswitch x7 ───────────────────────┘    │        │
                                                               │        │
  vcm, vref ───── sar10_topreset (two boosted NMOS switches, C(ref)) ── top_rst
  smp ─────────── sar10_smpdriver (transmission-gate and conversion phases,
                                   series-switch lines railb and rail, trim phase)

  clk, rst_n, cmp ── rtl/sar10_ctrl.sv (state machine, SAR register) ── smp, top_rst, cmp_clk,
                                                                      dac[9:0], data[9:0], valid
```

| block | file | what it is |
|---|---|---|
| capacitor array | spice/sar10_caparray.spice, layout/sar10_array.py | 1024 units of two series 2 um cap_cmim devices and the trim capacitors (Cu/2 to 32 Cu). The netlist is typed out by tools/write_caparray.py and the layout drawn by layout/sar10_array.py, neither by hand |
| MSB switch | spice/sar10_msbswitch.spice | the MSB slice, gated by conv, hand-written |
| bottom-plate switch | spice/sar10_bpswitch.spice | one slice for each of bits 8 to 0, its vref and ground switches each in series with a switch that is open while sampling, the ground switch on a slow-rising gate of its own so a cleared plate falls after the plate set on the same edge has left ground, hand-written |
| dummy-unit switch | spice/sar10_dummyswitch.spice | samples vin, grounded during conversion, hand-written |
| top-plate reset | spice/sar10_topreset.spice | reset pair, C(ref) and the gate boost from vcm and vref, hand-written |
| comparator | spice/sar10_comparator.spice | PMOS-input StrongARM latch with integrating capacitors, cascodes and neutralising devices for its tail step, and a NOR SR latch, hand-written |
| trim switch | spice/sar10_trimswitch.spice | one slice a trim bit, hand-written |
| sampling driver | spice/sar10_smpdriver.spice | transmission-gate and conversion phases, the series switches' gate lines and the trim phase, hand-written |
| core | spice/sar10_core.spice | joins the blocks, comparator first, with estimated wire loads outside the array, hand-written |
| logic | rtl/sar10_ctrl.sv, flow/sar10_ctrl/ | 12-cycle state machine and SAR register, asynchronous rst_n; its config.mk and constraints for the stock OpenROAD flow |
| model | model/sar10_model.sv, model/sar10_convert.sv | real-number model of the analog core, and the Verilator harness that runs it under the logic |

![drawn capacitor array](doc/sar10_array_layout.png)

## Results

doc/datasheet.md holds every row of the specification at every corner, with the run that made it and
whether it comes from transistors with the extracted array, a schematic, the model or the logic
flow, beside the plots in doc/plots/. In short, from the CI run of commit c47acba (`bash .ci/run` on
a clean clone beside shared/), every row is met, rows 4 and 7 at tt and the others at all three
corners: 16 DC inputs after trim within 1 LSB (row 1), comparator offset sigma 1.18 mV at worst
(row 2), offset after trim within 0.5 LSB on all 60 seed runs (row 3 and its stretch), linearity
yield 1.00 over 200 seeds on the model (row 4), SINAD 59.7 dB at worst on the model (row 5), an
ENOB of 9.62 bits at worst against the product's aim of 9.6, decision time 9.15 ns at ss (row 6)
and 14.99 uW at trim code 127 (row 7), and the model agrees with the transistors within 1 LSB on
16 inputs and within 0.21 LSB on three code transitions. The sampled charge forgets the previous
code to 0.057 LSB at worst (row history), the vcm line is within 0.090 LSB of its source at the
sampling instant, no bottom plate goes below -0.21 V, and no device of a switch slice or the
sampling driver sees more than 1.55 V. Both the drawn array alone and the converter end SIGNOFF PASS. signoff/pending keeps two project
items that no check of signoff judges: the planted comparator fault that no longer reaches row 5's
56 dB, and the CPU budget (below).

After `make test`, signoff writes the converter's rows to build/signoff/sar10/spec/table.md, one line
a row with its worst figure over every corner and seed, where that fell, the least and the greatest
figure, and the status. Most rows are labelled there by their description rather than their name,
and a row whose bench uses a block with no extracted layout reads "met on the schematic", even where
the array in it is extracted. The figure of each corner and seed is in spec/values.csv beside it.

### CPU time

| run | CPU of one conversion | CPU of the whole run | wall time |
|---|---|---|---|
| budget (architecture, 2-core CI) | 15 s at tt | 150 CPU-minutes for all of .ci/run | 120 min at most on 2 cores |
| first build, CI of 8c525a1, schematic array | 44 to 52 s at tt | 328 CPU-minutes (signoff run) | 49 min on 8 cores |
| extracted array, CI of b442edd, 5 conversions a trim seed | 32.1 s at tt (one-conversion deck, `rusage`) | 187 CPU-minutes for all of .ci/run | 27.9 min on 8 cores |
| CI of 0437df6, the extracted array reduced to its ports | about 12 s at tt (convert: 98 s for 250 ns of reset and 8 conversions) | 122 CPU-minutes for all of .ci/run | 18.9 min on 8 cores |
| CI of a2a2f09, twice the gate width, 6 conversions a trim seed | about 10 s at tt (convert: 206 s for 250 ns of reset and 20 conversions) | 111 CPU-minutes for all of .ci/run | 18.8 min on 8 cores |
| CI of e1db882, resized comparator, slow ground gates, transitions bench, at most four benches at once | about 14 s at tt (convert: 275 s) | 159.7 CPU-minutes for all of .ci/run | 44.7 min on 8 cores |
| CI of c47acba, the same circuit | convert 16.4 CPU-minutes for three corners | 194.9 CPU-minutes for all of .ci/run (11,540 s user and 155 s system) | 53.7 min on 8 cores |
| this build, CI of 6b4d8cd, the same circuit (documents changed) | convert 15.7 CPU-minutes for three corners | 197.8 CPU-minutes for all of .ci/run (11,700 s user and 166 s system) | 54.0 min on 8 cores |

The whole run's CPU is the user and system time of `bash .ci/run` under `/usr/bin/time`. It is over
the 150 CPU-minute budget, which signoff/pending states. The same deck costs very different CPU
time with the machine's load: one conversion deck took 26.2 s of ngspice analysis alone on the old
circuit and 33.1 s on this one, but 51 s and 58 s with ten runs sharing eight cores, which is why
`make test` runs at most four benches at once. The three CI runs of this circuit gave 151.7, 184.8
and 188.6 CPU-minutes of benches. Each bench's share in the run of c47acba (tools/cpu_table.py):

| bench | runs | CPU-minutes in the run of c47acba |
|---|---|---|
| trim (6 conversions a seed, and each seed's first pass and comparator run) | 60 | 108.1 |
| convert (20 conversions) | 3 | 16.4 |
| dc_trimmed (18 conversions and the model's block runs) | 3 | 15.9 |
| transitions (18 conversions a corner and the model's block runs) | 3 | 15.8 |
| trim_range | 3 | 5.6 |
| model_linearity | 200 | 4.8 |
| array_reduction (including two conversions on the extracted array at tt) | 12 | 4.3 |
| comparator_offset | 60 | 3.8 |
| logic_flow | 1 | 3.4 |
| power | 3 | 3.3 |
| first_conversion | 3 | 1.9 |
| model_dynamic, logic_bench, comparator_delay | 7 | 1.6 |
| all benches of sar10 | | 184.8 |

doc/notes/conversion-cpu-time.md keeps the attempts behind these
figures.

## Set-up and use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45
(with vlnggen), Verilator, Icarus Verilog, OpenROAD (openroad) and Yosys, the OpenROAD flow scripts
in $FLOW_HOME, KLayout's Python module in $PYTHON_EXE, GNU make, patch, and Python 3.11 with its
venv module (Debian's python3-venv). The IHP SG13G2 kit is read from $PDK_ROOT. make builds a
virtual environment of its own in build/venv with pytest and numpy from PyPI, and puts it first on
PATH for the benches, so the machine's python3 needs neither. Two commands do all set-up:

```
make convert VIN="0.05 0.5 0.95"    # converts these inputs on transistors at tt_1p20V_25C, prints the codes
make test                           # unit tests (pytest), then signoff run on both configurations, whole
```

`make convert` builds the logic library and draws the array, converts one to eight DC inputs in one
transient run at trim code zero with the array extracted and reduced to its ports, and prints each
input, its code and the ideal code floor(1024 vin / vref), held to 1023 at full scale, as each
conversion lands. An input outside 0 to 1 V (such as -5e-1), or one that is not a number, stops it
with an error before any simulation. `make test` runs `signoff run signoff/sar10_array.toml` (the
drawn array alone) and `signoff run signoff/sar10.toml` (the converter); .ci/run installs what it
needs and calls it.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off, which is where this build
stands. `SIGNOFF OPEN` would mean that every failing item stands in signoff/pending with its reason.

Other targets: `make model` (the real-number model and its Verilator harness, built into
build/model/), `make logic-bench` and `make logic-flow` (the logic's bench around the model and its
run through the stock OpenROAD flow, the same commands that signoff runs), `make kit-rules` (LU.b and
the wide-line spacing measured on the drawn array by layout/kit_rules.py, part of `make test`),
`make datasheet-plots RUN="..."` (the datasheet's plots from the last `make test`, with matplotlib in
a virtual environment of the build), `make cosim` (the logic as a d_cosim library, built from source by ngspice's vlnggen
and never committed), `make layout` (draws build/layout/sar10_caparray.gds, never committed),
`make layout-png` (redraws doc/sar10_array_layout.png from it), `make caparray` (types out the array
netlist again), `make bench BENCH=convert CORNER=tt_1p20V_25C` (one bench at one corner through
`signoff sim`) and `make crossings` (each block's shortest bench at the crossings of the
specification's ranges, outside CI, written to doc/crossings.md).

## Layout of the tree

| folder | contents |
|---|---|
| spice/ | one block a file |
| layout/ | the array's layout script, the script that draws doc/sar10_array_layout.png, and kit_rules.py |
| rtl/ | the logic and its d_cosim wrapper |
| model/ | the real-number model of the analog core and its Verilator harness |
| flow/ | the logic's config.mk, constraints and track files for the stock OpenROAD flow |
| bench/ | plain ngspice decks (fixture, whole-converter, array and block benches, the reset pair on its array load, the logic bridge) and the crossings configuration |
| tools/ | the trim procedure (trim.py) and its repeat study, the trim and dc_trimmed benches (trim_bench.py), trim_range.py, the array's reduction to its ports (array_reduction.py) and the benches that run on it (reduction_bench.py), comparator_offset.py, the ngspice runner shared by the command benches (simulation.py), the model's Python side and benches (model.py, model_bench.py), DNL and INL (linearity.py), SINAD, SFDR and THD (spectrum.py), the logic bench and flow (logic_bench.py, logic_flow.py), array_dnl.py, crossings.py, datasheet_plots.py, cpu_table.py, convert.py and write_caparray.py |
| tests/ | pytest tests; tests/cases/ holds inputs written here, tests/faults/ the planted faults |
| signoff/ | the two configurations, the locked limits' copies and the pending list |
| doc/ | the datasheet and its plots, the trim procedure, the review table (design_review.rst), the crossings report, the layout picture and a note for each design failure (notes/) |

## Known limits of this build

- One gate drives both the reference and the ground switch of a slice (dacb, or pg in a trim slice),
  so there is no skew between them and no break-before-make. While the gate swings both conduct for
  tens of picoseconds, but the plate's capacitance holds its voltage, so the switch being turned off
  carries only microamps (0.34 fC at the bit 9 edge at ff). The power bench holds the charge passed
  from vref to ground within 10 fC a conversion at every corner (row vref_overlap,
  doc/notes/reference-switch-overlap.md).
- The memory of the previous code is held on four inputs between 0.45 and 0.70 V, each after three
  codes, not on every input and code (doc/notes/sampling-memory.md).
- The production trim's repeat count (16 an input) was chosen on the model at tt on one mismatch
  seed. On the model the offset after trim stays within 1 LSB but not within the 0.5 LSB stretch
  at the 99.9th percentile, because the trim weights from the extracted array are not exact
  half-LSB steps (doc/trim_procedure.md).
- The comparator's kick through the bottom-plate switches is carried by the model as a zero and a
  slope with the share of the bit capacitance on vref, from a block run of the core
  (bench/comparator_kick.spice). Since the comparator neutralises its tail step, the kick's
  code-dependent part is under 0.05 LSB at every corner, and the transitions bench holds the
  model's transitions within 0.25 LSB of the transistors' (doc/notes/comparator-noise-and-kick.md,
  doc/notes/comparator-kick-transitions.md).
- The planted fault with the comparator's input pair at a tenth of its width is caught by the ENOB
  row, not by row 5: the comparator's noise follows its integrating capacitors, so the fault takes
  SINAD to about 58 dB, not below 56 dB (signoff/pending).
- Every node still carries rshunt, 5e11 ohm, because the operating point at ss needs it. On the
  reduced array it leaks 0.0003 LSB from the top plate over a conversion. 1e12, 2e12, 1e13 and
  1e15 ohm each lost operating points at ss (doc/notes/array-reduction.md).
- The logic resets with the reset switch open and the counter at its last cycle, so the first
  conversion after reset starts one clock cycle after the release and the first edge raises no valid.
- OpenSTA infers no clock-gating check on the gate that makes cmp_clk, so only the enable latch's
  own checks bound it (doc/notes/logic-flow-latch-slack.md).
