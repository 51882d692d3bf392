# sar10

sar10 is a 10-bit self-sampling SAR ADC hard macro on IHP SG13G2, one per channel of a multichannel
PET light-sensor readout. It converts 0 to 1 V at 833.33 kS/s from a 10 MHz clock, 12 cycles a
conversion, on a 1.2 V core supply (1.08 to 1.32 V) from -20 to 85 C. The input is sampled straight
onto the bottom plates of a binary-weighted cap_cmim array, with no track-and-hold, while the top
plate is held at the mid-scale line vcm. A signed seven-bit offset trim on the top plate, set once in
production by the procedure in tools/trim.py, cancels the channel's offset.

Every analog block is a first-cut hand-written SPICE subcircuit, and the conversion logic is
SystemVerilog co-simulated in ngspice. The capacitor array is drawn by a short KLayout Python script
from the kit's cmim PCell, checked and extracted by signoff, and every whole-converter bench
simulates it extracted. The real-number model, the final form of the production trim, the logic's
place-and-route flow and the datasheet are still to come; signoff/pending lists every part and row
that is open.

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
| logic | rtl/sar10_ctrl.sv | 12-cycle state machine and SAR register, asynchronous rst_n |

![drawn capacitor array](doc/sar10_array_layout.png)

## Results

RESULTS_PLACEHOLDER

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

KNOWN_PLACEHOLDER
