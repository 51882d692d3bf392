# sar10 datasheet

sar10 is a 10-bit charge-redistribution SAR ADC hard macro for IHP SG13G2, one per channel of a
multichannel PET light-sensor readout. It converts 0 to 1 V at 833.33 kS/s from a 10 MHz clock,
12 cycles a conversion, on a 1.2 V core supply (1.08 to 1.32 V) from -20 to 85 C. The input is
sampled straight onto the bottom plates of a binary-weighted cap_cmim array, with no track-and-hold,
while the top plate is held at the mid-scale line vcm. A signed seven-bit trim on the top plate,
set once in production, cancels the channel's offset.

Every figure below names the run that made it and whether it comes from transistors with the
drawn array extracted, from a schematic, or from the real-number model. The converter figures come
from transistors: the capacitor array is drawn and extracted (capacitance only) and every other
block is its hand-written SPICE netlist with estimated wire loads. Nothing else is drawn yet.

## Pins

| pin | direction | function |
|---|---|---|
| vin | analog in | input, 0 to 1 V, sampled for the first two cycles of each conversion |
| vref | analog in | reference, 1.0 V |
| vcm | analog in | mid-scale, 0.5 V |
| vdda, vssa | supply | analog core, 1.2 V |
| vddd, vssd | supply | logic, 1.2 V |
| clk | in | 10 MHz |
| rst_n | in | asynchronous reset, active low |
| trim_sign, trim[6:0] | in | static offset trim code |
| data[9:0] | out | result, held for one conversion |
| valid | out | high for one cycle after each conversion |

The benches drive vin through 500 ohm, vref through 100 ohm, vcm through 2 kohm and clk through
50 ohm with 1 ns edges. These are the source impedances that every figure holds for.

## Timing

A conversion takes 12 clock cycles. The input is sampled during cycles 0 and 1, and the rising edge
that ends cycle 1 is the sampling instant. The comparator decides one bit in the low half of each
of cycles 2 to 11, and the edge that ends cycle 11 loads data, raises valid for one cycle and starts
the next sample.

```
cycle      0     1     2     3    ...    11    0
clk      /‾‾\__/‾‾\__/‾‾\__/‾‾\__ .... /‾‾\__/‾‾\__
smp      /‾‾‾‾‾‾‾‾‾‾‾\___________ .... ______/‾‾‾‾‾
cmp_clk  _______________/‾‾\__/‾‾ .... \__/‾‾\_____
dac      |last code   |bit 9|bit 8 .... |bit 0|code
data     |previous result          ....       |new
valid    ________________________ .... ______/‾‾‾‾\
```

After rst_n rises, the first rising edge of clk starts a sample, and the first valid comes 12 cycles
later. The first edge after reset loads no result.

| event | time |
|---|---|
| conversion rate | 833.33 kS/s (12 cycles at 10 MHz) |
| sampling window | 200 ns, cycles 0 and 1 |
| aperture | the rising clk edge that ends cycle 1 |
| latency, sampling instant to valid | 10 cycles, 1.0 us |
| first valid after rst_n rises | 12 cycles after the first rising edge |

The first conversion after reset starts with the array at code zero instead of the previous code,
and in the trim bench it read up to a quarter LSB lower than the next one at the same input.
The production trim discards it, and a system that needs every code within the specification from
the first conversion should do the same.

## Specification

RESULTS_TABLE

## Offset trim

The offset trim adds or removes up to 63.5 LSB in steps of half an LSB. A tester converts two DC
inputs a quarter LSB either side of the ideal transition from code 306 to 307, 16 times each after
one discarded conversion, and tools/trim.py turns the codes into trim_sign and trim[6:0]. A
noise-free part then sits within 0.25 LSB. The procedure refuses readings that disagree beyond what
the comparator's noise allows. doc/trim_procedure.md gives the inputs, the data format, the
arithmetic, the errors and the tester time, and the study on the model behind the repeat count.

TRIM_PARAGRAPH

![offset before and after trim](plots/trim_offsets.png)

## Linearity and dynamic range on the model

The real-number model (model/sar10_model.sv) takes the bit and trim capacitances and C(top) from
an AC run of the extracted array, the comparator's offset from the comparator-alone bench at the
same seed, its input noise from .noise, and the reset pair's systematic offset from a run of the
pair on its array load, all at the bench's corner. doc/notes/model-real-number.md describes it.

MODEL_PARAGRAPH

![model linearity](plots/model_linearity.png)

![model spectrum](plots/model_spectrum.png)

## Comparator

The comparator is a StrongARM latch with PMOS inputs, followed by a NOR SR latch. Its decision time
is set mostly by its own delay and hardly by the overdrive above about a millivolt.

![decision time against overdrive](plots/decision_time.png)

## Power

POWER_PARAGRAPH

## The drawn array

The capacitor array and the trim array are one common-centroid array of 33 by 33 unit cells in a
ring of 136 dummy cells, drawn by layout/sar10_array.py from the kit's cmim PCell. Each cell holds
one series pair of 2 um by 2 um devices and its private midpoint. Bits 9 to 4 and the trim weights
are placed symmetric about the centre, and bits 3 to 0 and the dummy unit sit at the centre.

ARRAY_PARAGRAPH

![drawn capacitor array](sar10_array_layout.png)

## What was run and what was not

RUN_PARAGRAPH
