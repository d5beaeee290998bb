# chroma_lb

chroma_lb is a 16-word by 16-bit line buffer hard macro for the chroma samples of a mobile video
decoder, on SKY130 at 1.62 to 1.98 V and -40 to 125 C. Each word holds one Cr byte (bits 15 to 8)
and one Cb byte (bits 7 to 0). The array is made of 8T cells with a decoupled read port, and its read
is data-aware. Each column's read stack is gated so that reading the column's probable value leaves
the precharged read bitline charged. Bits 15 and 7 are type-1 (probable value 1) and the other
fourteen bits are type-0, so reading the probable word 0x8080 discharges no bitline. A PMOS header
gates the periphery in power-down while the array keeps its data on vdd, and a synthesised wake-up
sequencer raises ready a pin-set number of clock cycles after release. Two static pins act on the
data itself: code stores each byte in sign-magnitude form, so that chroma near 128 reads mostly
probable bits, and truncate drops the five least significant chroma bits from the array.

The macro has no feedback amplifier and no self-biased block, so no stability or start-up row
applies to it.

The circuits are SPICE subcircuits on the kit's nfet_01v8 and pfet_01v8, one block a file under
cells/. Every cell is hand-written except cells/control.spice, whose regular latch and gate groups
were first typed out by a script that is not kept, and which is edited as source since. The top
netlist and the array benches are typed out by short scripts, which are committed beside their
output. The read column is drawn in Magic, and every macro bench simulates its extracted layout in
all sixteen columns.

## Block diagram

```
              vdd                                                      vdd
               |                                                        |
  pd, rst_n  +-+-----------------+   ready, clamp   +-------------------+-+
  wake_cycles| wake_sequencer    |----------------->| data_out x16        |--> q[15:0]
  clk ------>| (sky130_fd_sc_hd) |---+              | polarity or decoder,|
             +-------------------+   |              | latch, isolation NOR|
                                     | header_enable| on vdd              |
                                     |              +---------^-----------+
                                     v                        | sn
             +-------------------+  vddp  +-----------------+ | +-----------------------+
  vdd ------>| header            |------->| control         | | | read_column x16       |
             | PMOS and discharge|        | latches, pchb,  |-+-| 16 bitcells, precharge|
             +-------------------+        | pulses, sample  |   | and keeper, sense     |
                                          +--------+--------+   +-----------^-----------+
  clk, en, we, addr[3:0], d[15:0], pd ------------>|                        | rwl, wwl, wbl, wblb
                                          +--------v--------+   +-----------+-----------+
                                          | predecoder and  |-->| write_driver x16      |
                                          | wordline_driver |   | (wbl, wblb swapped on |
                                          | with clamps     |   | bits 15 and 7), coding|
                                          +-----------------+   +-----------------------+
  code, truncate -> code_select, read_code and read_decode (coding), truncation (five columns)
```

The array, the isolation NORs, the header, the sequencer and the truncated columns' holds and
clears are on vdd. The control, row decoder, write drivers, precharge, sense, the polarity stage and
the coding cells are on vddp, which the header gates.

## Results

The figures below come from one run of `.ci/run` on a fresh clone of commit 522fb61, read from the
tables that `signoff run` wrote (build/signoff/NAME/spec/values.csv) and from the run logs. Every block
configuration ended in SIGNOFF PASS and signoff/chroma_lb.toml in SIGNOFF OPEN, with only
frames_energy failing, which signoff/pending then held. In the CI run of commit fda0ecd, after the
model and its bench were changed, signoff/chroma_lb.toml again ended in SIGNOFF OPEN with only
frames_energy failing, at 1.964 pJ, and signoff/pending holds it. In the rw, rw_code, truncation, energy, energy_code, sleep,
standby and model benches four drawn blocks are extracted with capacitance only: the sixteen read
columns, the sixteen write drivers, the sixteen wordline drivers and the three predecoders ("four
extracted blocks" below). The output stages, the control, the header, the coding and read path cells
and the truncation cells are schematic, and the synthesised sequencer is kit cells. The decoder bench
simulates the extracted predecoders and wordline drivers with the schematic control, and the hold
bench a schematic bitcell. The first rows are the specification's, with its limits, and the rows
from vdd_dip down are the project's own. The specification's rows are measured in code 0 with
truncate at 0. doc/datasheet.rst gives the same rows with their margins, and the plots.

| Row | Limit | tt | ss_1v62_m40 | sf_1v62_m40 | ff_1v98_125 | fs_1v98_125 | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| function_tt, function_corners (bits wrong) | 0 | 0 | 0 | 0 | 0 | 0 | four extracted blocks | rw |
| read_access, clk to q | at most 5 ns | 1.79 ns | 2.85 ns | 2.73 ns | 1.37 ns | 1.58 ns | four extracted blocks | rw |
| single_q_edge (extra q edges) | 0 | 0 | 0 | 0 | 0 | 0 | four extracted blocks | rw |
| read_energy_ratio | at most 0.5 | 0.240 | | | | | four extracted blocks | energy |
| active_power | at most 0.6 mW | 0.342 mW | | | | | four extracted blocks | energy |
| wakeup_time | at most 20 ns | 12.73 ns | 13.72 ns | 13.65 ns | 12.32 ns | 12.55 ns | four extracted blocks | sleep |
| retention (bits) | 256 | 256 | 256 | 256 | 256 | 256 | four extracted blocks | sleep |
| powerdown_floor | at least -200 mV | -64 mV | -42 mV | -30 mV | -81 mV | -98 mV | four extracted blocks | sleep |
| powerdown_current | at most 30 uA | | | | 3.17 uA | | four extracted blocks | standby |
| hold_margin, mean minus 3 sigma of 30 samples at 1.62 V, 125 C | at least 150 mV | 536 mV | 569 mV | 461 mV | 499 mV | 567 mV | schematic | hold |
| decoder_select (wrong wordline pulses) | 0 | 0 | 0 | 0 | 0 | 0 | extracted predecoders and wordline drivers | decoder |
| model_energy, largest error of nine words | at most 15% | 2.20% | | | | | model against the four extracted blocks | model |
| sequencer_bench (failed checks) | 0 | 0 | | | | | model with the sequencer RTL, Icarus | sequencer |
| sequencer_reset (unknown outputs) | 0 | 0 | | | | | sequencer RTL with the kit's cell models, Icarus | sequencer_reset |
| sequencer_routing (violations) | 0 | 0 | | | | | routed sequencer, stock flow | sequencer_flow |
| sequencer_setup, worst of slow and fast | at least 0 | 0.250 ns | | | | | routed sequencer, stock flow | sequencer_flow |
| sequencer_hold, worst of slow and fast | at least 0 | 0.325 ns | | | | | routed sequencer, stock flow | sequencer_flow |
| vdd_dip, lowest vdd at wake-up below its value | at most 5% | 0.87% | 0.59% | 0.69% | 1.06% | 0.89% | four extracted blocks | sleep |
| read_energy_probable, 0x8080 between reads of it | at most 0.70 pJ | 0.608 pJ | | | | | four extracted blocks | energy |
| read_energy_bit, slope over k = 0 to 16 | at most 0.12 pJ | 0.1199 pJ | | | | | four extracted blocks | energy |
| idle_energy, clk running and en low | at most 0.15 pJ | 0.065 pJ | | | | | four extracted blocks | energy |
| frames_energy, mean read on the project's frames | at most 1.95 pJ | 1.964 pJ, missed | | | | | model, figures from the four extracted blocks | model |
| model_figures_current, largest difference of a shipped energy figure from the block run | at most 0.5% | 0.036% | | | | | model against its block run | model |
| model_energy_shipped, model as shipped, worst of 19 reads of a written line | at most 15% | 3.00% | | | | | model as shipped against the four extracted blocks | model |
| model_energy_after_write, model as shipped, worst of nine reads right after a write | at most 15% | 6.60% | | | | | model as shipped against the four extracted blocks | model |
| model_energy_after_complement, model as shipped, worst of two reads of 0x8080 right after 0x7F7F | at most 15% | 3.71% | | | | | model as shipped against the four extracted blocks | model |
| model_energy_both_groups, model as shipped, worst of two reads of 0x8080 right after it where all four address bits flip | at most 15% | 5.63% | | | | | model as shipped against the four extracted blocks | model |
| model_energy_one_group, model as shipped, worst of two reads of 0x8080 right after it where both bits of one group flip | at most 15% | 8.40% | | | | | model as shipped against the four extracted blocks | model |

The rows of the model bench (model_energy, frames_energy, model_figures_current and the five
model_energy rows of the model as shipped) come from the CI run of commit fda0ecd, which changed the
model and its bench. That run gave every other row of this table the same figure as the run of
522fb61.

The sequencer rows sit at tt by the locked file, and their benches simulate no process corner: the
flow times the routed sequencer at the kit's slow and fast Liberty corners with a 5% derate. The
stretch row read_access_fast (at most 3 ns) is met at every corner by the same figures. signoff prints every row of
signoff/chroma_lb.toml as met on the schematic, because most cells are schematic. Each run's
cells.spice holds the extracted blocks in place of their schematics.

The rows of the two modes, all the project's own, come from the same run.

| Row | Limit | tt | ss_1v62_m40 | sf_1v62_m40 | ff_1v98_125 | fs_1v98_125 | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| code_function_tt, code_function_corners (bits wrong) | 0 | 0 | 0 | 0 | 0 | 0 | four extracted blocks | rw_code |
| code_stored (cells not holding the coded word) | 0 | 0 | 0 | 0 | 0 | 0 | four extracted blocks | rw_code |
| code_read_access, clk to q | at most 3 ns | 1.78 ns | 2.82 ns | 2.69 ns | 1.37 ns | 1.58 ns | four extracted blocks | rw_code |
| code_single_q_edge (extra q edges) | 0 | 0 | 0 | 0 | 0 | 0 | four extracted blocks | rw_code |
| truncation_function (bits wrong) | 0 | 0 | | | 0 | | four extracted blocks | truncation |
| truncation_single_q_edge (extra q edges) | 0 | 0 | | | 0 | | four extracted blocks | truncation |
| truncation_write_kept (truncated cells changed by a write) | 0 | 0 | | | 0 | | four extracted blocks | truncation |
| truncation_rbl, farthest truncated rbl from vss | at most 50 mV | 15.5 mV | | | 20.8 mV | | four extracted blocks | truncation |
| decode_energy, a byte read with MSB 0 | at most 0.12 pJ | 0.108 pJ | | | | | four extracted blocks | energy_code |
| model_energy_code, largest error of four words in code 1 | at most 15% | 1.82% | | | | | model against the four extracted blocks | model |
| frames_energy_code, mean read on the frames in code 1 | at most 1.75 pJ | 1.725 pJ | | | | | model, figures from the four extracted blocks | model |
| frames_energy_truncated, the same with truncation | at most 1.35 pJ | 1.348 pJ | | | | | model, figures from the four extracted blocks | model |

The column bench of signoff/read_column.toml holds one extracted column with its control, row
decoder, write driver and output stage, and draws 30 fixed-seed mismatch samples at each corner.
The column is read as a byte's MSB in code 1, through its polarity inverter and read_code, and one
decoded bit's read_decode and output stage hang on its select, so the bench gives the margin at sn
and at the decoded bit's latch input in one run. The worst sample at each corner is given below,
from the same CI run.

| Row | Limit | tt | ss_1v62_m40 | sf_1v62_m40 | ff_1v98_125 | fs_1v98_125 |
|---|---|---|---|---|---|---|
| column_sample_margin_nominal, no mismatch | at least 0.15 ns | 0.547 ns | 0.822 ns | 0.926 ns | 0.419 ns | 0.432 ns |
| column_sample_margin, 30 samples | at least 0.15 ns | 0.485 ns | 0.761 ns | 0.878 ns | 0.384 ns | 0.403 ns |
| column_code_sample_margin_nominal, code 1 | at least 0.15 ns | 0.336 ns | 0.489 ns | 0.617 ns | 0.239 ns | 0.248 ns |
| column_code_sample_margin, code 1, 30 samples | at least 0.15 ns | 0.266 ns | 0.436 ns | 0.580 ns | 0.205 ns | 0.205 ns |
| column_probable_trips, 30 samples | 0 | 0 | 0 | 0 | 0 | 0 |
| column_write_margin, 30 samples | at least 0 | 5.03 ns | 5.06 ns | 5.22 ns | 4.99 ns | 4.89 ns |

The column's sample margin is smallest with fs at 1.98 V and -40 C, which is not a corner of the
sign-off. In a run of the column bench there on commit d7476e2, outside CI, the worst of 30 samples
was 0.247 ns at sn and 0.092 ns at the decoded bit's latch input in code 1, below the 0.15 ns limit
of the sign-off corners (doc/failures.rst). The crossing runs of doc/crossings.rst came before the
coding and the present column bench.

In the energy bench at tt of the CI run of commit e229936, with the four extracted blocks, a read
between reads of the same word took the energy below for a word with k non-probable bits. The
probable word 0x8080 is k = 0 and its complement k = 16. That run gave the same probable read
(0.608 pJ) and slope over k (bit_pj, 0.1199 pJ) as the run of 522fb61, an idle cycle took 0.065 pJ
(idle_energy) and a write of the checkerboard or its complement 4.23 pJ. The sequencer's kit
cells are simulated from the kit's netlists without their layout wiring, so the figures with clk
running are low. The first release took 0.915 pJ at k = 0 and 3.216 pJ at k = 16.

| k | 0 | 4 | 8 | 12 | 16 |
|---|---|---|---|---|---|
| read energy | 0.608 pJ | 1.098 pJ | 1.583 pJ | 2.049 pJ | 2.530 pJ |

The model bench of the CI run of commit fda0ecd split a steady read of 0x0F8F (nine non-probable
bits) by block, each block on a supply of its own and the header on the vdd pin.

| Block | Energy |
|---|---|
| wake-up sequencer, its output buffers and the header | 0.041 pJ |
| control | 0.419 pJ |
| row decoder | 0.149 pJ |
| sixteen read columns | 1.053 pJ |
| sixteen write drivers and the two write coding cells | 0.003 pJ |
| sixteen output stages, fourteen decoders, the two polarity inverters and two select buffers | 0.001 pJ |
| truncation cells | -0.002 pJ |
| total | 1.665 pJ |

A steady read moves no q bit, so the output stages draw almost nothing. From the same run the model
took FIXED_PJ 0.6087 pJ, BIT_PJ 0.1174 pJ, RISE_PJ 0.0468 pJ, FALL_PJ 0.0145 pJ, GROUP_PJ 0.1583 pJ,
GROUP_BOTH_PJ 0.2312 pJ, TURN_PJ 0.2471 pJ, IDLE_PJ 0.0620 pJ, DECODE_PJ 0.1040 pJ and
FIXED_TRUNCATED_PJ 0.5616 pJ, which are the tt figures of model/chroma_lb_corners.svh. With these
the model gives a mean read of 1.964 pJ on the six frames of tests/cases/frames in code 0, above
the 1.95 pJ of frames_energy, 1.725 pJ in code 1 and 1.348 pJ in code 1 with truncation, with the
words read in the order written and no read right after a write. A line buffer that writes a word before every read pays TURN_PJ more on each, 2.211 pJ on these frames in
code 0. On the first 16 words of row 10 of a frame, written to addresses 0 to 15 and read back in
order in code 0, the model gives 2.009 pJ a read for the portrait frame and 2.350 pJ for the foliage
frame. These frame and stream figures are the model's, and no transistor run of the frames or
streams was made.

In the sequence run of the same model bench, which writes a line after release, reads it back with
address changes and then mixes writes with reads, the model as shipped was within 3.00% of the
macro on each of the line's 19 reads, within 6.60% on the nine reads right after a write, within
3.71% on the probable word read right after its complement, within 5.63% on the probable word read
right after itself where all four address bits flip and within 8.40% where both bits of one group
flip, and the sum of all 34 reads was 0.5% low. The model charges no change of d in a read. With d falling from the word written to 0 at a
read right after a write, the macro drew about 0.08 pJ more a changed bit, in a run of the model
bench's compared cycles at tt outside CI, because the write drivers' data latches are open in a
read.

In the energy_code bench of the CI run of commit e229936, repeated reads of 0x7F7F in code 1 (stored
as 0x0000, both bytes decoded) took 1.070 pJ and repeated reads of 0x8181 (stored as it is, the same
number of discharged columns, no byte decoded) 0.854 pJ, so decoding took 0.108 pJ a byte, as in the
run of 522fb61. The model's DECODE_PJ (0.1040 pJ) comes from the block run's word 0x0F8F, whose decoded byte discharges four of its seven columns where
0x7F7F discharges none. A decoded bit whose column stays charged swings its latch input in every
read, so the decoding costs more on bytes near 128.

The row decoder's rwl delay was 0.31 ns at tt and 0.46 ns at ss_1v62_m40 in the decoder bench of the
same run.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | an access starts at the rising edge, and clk may stop in power-down |
| en | input | access enable |
| we | input | 1 writes, 0 reads |
| addr[3:0] | input | word address |
| d[15:0] | input | write data |
| q[15:0] | output | read data, held through writes until the next read, and low from power-down entry until the first read after release |
| pd | input | power-down request |
| wake_cycles[2:0] | input | static, clock cycles from release to ready, 1 to 7 (0 acts as 1) |
| code | input | static, 1 stores each byte whose MSB is 0 with its other seven bits inverted and decodes them on reading |
| truncate | input | static, 1 leaves bits 9, 8, 2, 1 and 0 unwritten and unprecharged, and reads them as 0 |
| ready | output | accesses are taken while it is high |
| rst_n | input | asynchronous reset, low at power-up, which puts the macro in power-down |
| vdd, vss | supply | 1.62 to 1.98 V |

en, we, addr, d and pd are taken into latches that close at the rising edge of clk. They must be
stable from the setup time before that edge to the hold time after it. The rw bench drives every
input only inside that window and its complement outside it.

| Input timing | Value used in the rw bench |
|---|---|
| setup to the rising edge of clk | 1.0 ns |
| hold after the rising edge of clk | 0.1 ns |

## Operation

An access is taken at a rising edge when en is high, pd is low and ready is high. While clk is high
the selected read or write wordline is high. The precharge turns off only in a read, and stays on
through write and idle cycles. While clk is low every wordline is low and the read bitlines are
precharged. In a read the output latch opens once the sense output has settled and closes at the
falling edge, so q changes once per read.

Power-down is entered at the rising edge at which pd is sampled high. An access launched at the edge
before completes, and an access presented at that edge is ignored, because control latches pd beside
en. ready falls just after the edge, which clamps every wordline and holds q low. The header turns off
at the following falling edge and vddp is discharged to 0 V. Power-down is released at the rising
edge at which pd is sampled low. vddp ramps up and ready rises wake_cycles - 1/2 clock periods later.

## Coding and truncation

Half the bits of a chroma byte are close to even on the project's frames, because the samples
cluster around 128 where the MSB flips and the low bits follow it. In code 1 each byte whose MSB is 0
is stored with its other seven bits inverted (sign-magnitude coding), so a byte near 128 on either
side is stored with most of its low bits at the probable value 0. On the 4,608 words of
tests/cases/frames this takes a word from 8.29 to 5.22 non-probable bits, and truncation with it to
3.02, in a count made by a short script that is not kept. The coding is lossless and adds no column.

| Part | Cell | What it does |
|---|---|---|
| write coding | cells/code_select.spice, one a byte | latches the byte's MSB beside the data, after the same input delay, and drives invert to the byte's seven other write drivers |
| write driver | cells/write_driver.spice | inverts its data while invert is high, and writes nothing while truncated |
| select buffer | cells/read_code.spice, one a byte | buffers the MSB column's sn, gated by code, into select and select_b, and gives the truncated columns' pass pfets their own select |
| decoder | cells/read_decode.spice, one a bit but the MSBs | ahead of the output latch, passes sn through a transfer gate or inverts it through a stack gated by select |
| truncation | cells/truncation.spice, cells/read_truncation.spice | holds the five truncated columns' pchb high and their rbl at vss, leaves their sense outputs unclamped, clears their output latches and cuts their decoders' pass devices |

The decoding sits ahead of the output latch, and the latch opens after the select has settled, so q
still moves once per read in code 1. An XOR after the latch would glitch q when a stored low bit and
the MSB change together. With truncate at 1 the truncated columns are neither precharged nor written,
their read bitlines are held at vss by the hold nfet under the precharge, and their q bits read 0.
The hold gate is driven from truncate on vdd, and the sense outputs of these columns are not clamped
while truncated, so through a wake-up the hold is on and the keepers are off.

Both pins are static. They may change only while en has been low for a whole clock cycle, and data
written in one code must be read in the same code. The model flags any other change and spoils the
accesses around it.

Truncation costs picture quality. benches/psnr.py reads the frames of tests/cases/frames, clears
bits 9, 8, 2, 1 and 0 and prints the PSNR of the chroma against the original: 38.04 dB over both
components, 42.69 dB for Cr (bits 9 and 8) and 35.84 dB for Cb (bits 2, 1 and 0).

## Header and decoupling

The header is one pfet of 300 um at l = 0.25 um (30 fingers of 10 um), sized from the peak vddp
current of a write at ss, about 1.7 mA, for a drop of about 40 mV. At l = 0.25 um it leaks about
1.4 nA at ff 1.98 V 125 C, where l = 0.15 um would leak about 55 uA. Its gate is pulled down
through two 1 um nfets in series, so that vddp ramps up in about 1.3 ns at tt, and the 4 pF on vdd
carries that inrush edge, which the 1 nH feed cannot. vddp carries 4 pF of its own for the load
pulses. The decaps are nfet gate capacitors with source, drain and body at vss. These figures are
those of the sizing comments in cells/header.spice, from runs of the header with its loads outside
signoff, and the vdd dip at every corner is in the results above.

| Part | Devices | Gate area | Gate, drain and source area |
|---|---|---|---|
| header pfet | 30 of 10 by 0.25 um | 75 um2 | 249 um2 |
| vdd decap | 20 of 5 by 5 um | 500 um2 | 558 um2 |
| vddp decap | 20 of 5 by 5 um | 500 um2 | 558 um2 |
| gate drive, sense and discharge | 13 small devices | 4 um2 | 14 um2 |
| total | | 1,079 um2 | 1,379 um2 |

The areas are summed from the device sizes in cells/header.spice, because the header is not drawn
yet. The budget is 1,800 um2. The first release had a 1,500 um header and 41 pF on vdd, about
5,900 um2 of gate area.

## Layout

Five blocks are drawn, each by a short Magic script under layout/ that places the kit's device
generators and draws the wells, taps and wiring by hand, with the shared drawing procedures in
layout/shapes.tcl. `make layout` writes build/layout/BLOCK.gds for each, and no GDS is committed.

| Block | Script | Placed | Size | Area | Extracted wiring |
|---|---|---|---|---|---|
| read_column | layout/read_column.tcl | sixteen side by side | 2.60 by 72.34 um | 188.1 um2 | 94.2 fF |
| write_driver | layout/write_driver.tcl | one under each column | 2.60 by 27.10 um | 70.5 um2 | 27.4 fF |
| data_out | layout/data_out.tcl | one under each column, lower in the slice | 2.60 by 14.25 um | 37.1 um2 | 14.0 fF |
| wordline_driver | layout/wordline_driver.tcl | sixteen stacked at the row pitch, left of the array | 8.70 by 4.22 um | 36.7 um2 | 11.3 fF |
| predecoder | layout/predecoder.tcl | three stacked beside the wordline drivers | 5.05 by 16.88 um | 85.2 um2 | 31.4 fF |

Sizes are at the placement pitch. The bounding boxes that signoff reports are slightly larger,
because implants and the generators' wells reach past the pitch (191.9, 75.2, 39.8, 36.7 and
85.2 um2). The wiring is the extracted capacitance of one block, from the CI run below.

The read column stacks sixteen instances of one bitcell with row 0 farthest from the periphery, and
the precharge, the keeper, the hold nfet and the sense inverter sit at the row 15 end on their own
vddp well. The bitcell's two inverters and their access devices are placed mirror-symmetric about one
vertical line, with equal sizes. rbl runs on metal4 over the gap between the vdd and wblb tracks and
moves to the sense gate's column below the array. wbl, wblb and the supplies run on metal2, and the
wordlines across the column on metal1. wbl, wblb and sn leave the column at its sense end on metal2
at x = 0.62, 2.38 and 1.94 um.

The write driver and the output stage are slices one column wide, so that sixteen of each abut the
columns. Shared nets (data_gate, data_gate_b, write_pulse, sample, sample_b and the supplies) run as
metal1 rails across the full width and join by abutment, and the per-bit nets (invert, truncate,
clamp) stop 0.07 um short of each side. The write driver takes wbl and wblb from the column above and
leaves x = 1.94 um free of metal2 and metal3, where sn is to pass down to the read path cells that
sit between the two slices. The output stage keeps its isolation NOR in a vdd well of its own,
5.85 um from its vddp well. The wordline driver is one bitcell row high, takes its three select lines
at its left edge and drives rwl and wwl at its right edge on the bitcell's metal1 bands, with
write_pulse, clamp and the supplies on metal2 tracks that join when sixteen are stacked. The
predecoder is four rows of 4.22 um with the line outputs at its right edge, and three stack.

Each block has its own configuration (signoff/BLOCK.toml) with the five corners of
signoff/corners.toml. It passes the kit's KLayout DRC deck and Magic's rules, matches its schematic in
LVS, is extracted with capacitance only and meets one row of its own at the five corners.

| Row | Bench | Load | Limit |
|---|---|---|---|
| write_driver_pull | benches/write_driver.sp | one drawn column | at most 0.5 ns from write_pulse at half supply to the pulled bitline at a tenth, worse write |
| data_out_delay | benches/data_out.sp | sky130_fd_sc_hd__buf_1 and 5 fF | at most 0.6 ns from sample, or from a read_data that arrives while sample is high, to q at half supply |
| wordline_driver_delay | benches/wordline_driver.sp | sixteen drawn columns | at most 0.4 ns from read_select to rwl and from write_pulse to wwl at half supply, worst edge |
| predecoder_delay | benches/predecoder.sp | four schematic wordline drivers a line | at most 0.5 ns from enable or an address to a select line at half supply, worst edge |

The limits come from the timing budgets of the first release: a tenth of the 5 ns write pulse, the
0.6 ns from the output latch to q, and shares of the 0.6 ns from clk to rwl at ss.

In the CI run of commit 522fb61, on the extracted blocks, the rows gave the figures below.

| Row | Limit | tt | ss_1v62_m40 | sf_1v62_m40 | ff_1v98_125 | fs_1v98_125 |
|---|---|---|---|---|---|---|
| write_driver_pull | at most 0.5 ns | 0.234 ns | 0.247 ns | 0.171 ns | 0.234 ns | 0.325 ns |
| data_out_delay | at most 0.6 ns | 0.299 ns | 0.511 ns | 0.434 ns | 0.210 ns | 0.263 ns |
| wordline_driver_delay | at most 0.4 ns | 0.215 ns | 0.346 ns | 0.334 ns | 0.162 ns | 0.196 ns |
| predecoder_delay | at most 0.5 ns | 0.255 ns | 0.396 ns | 0.361 ns | 0.195 ns | 0.219 ns |

The write driver's worst figure at every corner is the write of 0, which pulls wbl.

signoff/chroma_lb.toml lists the layouts of the read column, the write driver, the wordline driver
and the predecoder, so every macro bench (rw, rw_code, truncation, energy, energy_code, sleep,
standby, the model bench and the decoder bench) simulates their extraction in place of their
schematics, with the wiring that the layout gives. The output stage is drawn and passes its own
configuration, but the macro benches still simulate its schematic. With its extraction in place the
macro missed five rows, because its sample, sample_b and clamp rails and its latch nodes carry 1.1 to
4.2 fF of wiring a slice, which every read or the power-down entry swings sixteen times. The
predecoders' address and complement tracks run the block's height and switch at every change of an
address bit, and the model's GROUP_PJ (0.158 pJ, one bit of a group flipping) and GROUP_BOTH_PJ
(0.231 pJ, both bits) hold their wiring. signoff/pending holds the
output stage open with its figures and attempts, and doc/failures.rst gives the causes. The control, the header, the coding and read path cells, the truncation cells and
the input latches are not drawn and stay schematic, with no wire load. The select bus between the
predecoders and the wordline drivers and the clk wire are not drawn either, and the top netlist
keeps its 3 fF estimate on clk.

A macro assembled from the drawn blocks would place the sixteen columns with their write drivers and
output stages in a block 41.6 um wide and 113.7 um tall (72.34 + 27.10 + 14.25 um), the wordline
drivers 8.70 um to its left along the 67.5 um of the array, and the three predecoders 5.05 um wide
beside them. That is 55.4 by 113.7 um, 6,293 um2, against 5,573 um2 for the drawn blocks themselves.
The figure leaves out what is not drawn: the read path cells between the slices, the control, the
header and its decaps (1,379 um2 of device area), the coding and truncation cells, the select bus and
the routed sequencer.

![The write driver slice, top edge at the column](doc/write_driver.png)
![The output stage slice](doc/data_out.png)
![The predecoder](doc/predecoder.png)

![One wordline driver, rwl and wwl leaving at the right edge](doc/wordline_driver.png)

![The sense end of the drawn column, rows 15 and 14 above the precharge, keeper and sense stage](doc/read_column.png)

`make pictures` draws doc/read_column.png and one picture of each other block from the built GDS
with layout/picture.py, and the datasheet's plots (read energy, read access, wake-up and hold
butterfly) with doc/plots.py from the folder of a whole `signoff run` of signoff/chroma_lb.toml.
matplotlib is installed from PyPI for it.

## Timed model

model/chroma_lb_model.sv is a timed SystemVerilog model of the macro for an SoC's simulations, with
the macro's ports. It holds the real RTL of the wake-up sequencer, so ready follows the same count as
the macro, and a bit-statistics counter (rtl/bit_statistics.sv) on every word written. A read drives
q with the stored word after the access time of the chosen corner, and power-down and reset follow
the Operation section. en, we, addr, d and pd are checked against the input setup and hold, and a
violation is printed, counted in `violations` and turns the access it spoils into x.

```systemverilog
chroma_lb_model #(.CORNER("ss_1v62_m40")) line_buffer (
  .clk, .en, .we, .addr, .d, .q, .pd, .wake_cycles, .code, .truncate, .ready, .rst_n);
```

```
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -I model \
  $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
  $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v \
  rtl/wake_sequencer.sv rtl/bit_statistics.sv model/chroma_lb_model.sv soc_tb.sv -s soc_tb
```

The kit's Verilog is needed because the sequencer instantiates the kit's clock gate. rst_n must fall
from x or 1 to 0 after time zero, since the RTL's asynchronous reset acts on the falling edge.

Each read's energy is

    E = FIXED_PJ + BIT_PJ k + RISE_PJ r + FALL_PJ f + GROUP_PJ g + GROUP_BOTH_PJ b + TURN_PJ t

where k is the number of bits of the word read that differ from the probable word 0x8080, r and f
the numbers of q bits that the read raises and lowers, g and b the numbers of predecoder groups
(addr[1:0] and addr[3:2]) in which one address bit and both address bits flipped since the access
before, and t is 1 for a read at the edge right after a write and 0 otherwise. The first access
after reset or power-down counts every address bit as flipped, since the address latches then hold
none. A clock cycle with ready high and en low costs IDLE_PJ, and a
read after one is not right after a write. In code 1 each byte read whose stored MSB is 0 adds
DECODE_PJ, and k counts the bits as stored. With truncate at 1 the fixed part is FIXED_TRUNCATED_PJ
and the five truncated bits count neither in k nor in r and f. A q bit that is unknown counts at the
larger of RISE_PJ and FALL_PJ. A change of code or truncate that breaks the rule of the Coding and truncation
section is printed, counted in `violations` and spoils the accesses around it. The model keeps the
last read's energy (read_energy_pj), their sum, the number of reads, the number of idle cycles and
their energy, and prints the totals at the end of the simulation. expected_read_energy_pj() gives
the mean read energy from the 0/1 and toggle probabilities that it has counted on the words written,
in the mode in force, with the words read in the order written, so that each q bit rises as often
as it falls and costs the mean of RISE_PJ and FALL_PJ, and the predecoder groups charged as the
addresses written change. It adds TURN_PJ times the share of the reads
counted so far that came right after a write, and nothing while no read has been counted. Write
energy is not modelled, nor is a change of d in a read, and the figures hold for d held at the last
word written. Each timing and energy figure is a parameter, with per-corner values in
model/chroma_lb_corners.svh. The energy figures are measured at tt only, so at the other corners the
model prints that read energy is not characterised and returns NaN.

The model bench (benches/model.py, bench model) measures the energy figures at tt. In each of its
macro runs every input moves 1 ns before its edge, and each read is charged from 1.2 ns before its
own edge to 1.2 ns before the next, so that the read's own address and we changes fall in its
window, as the model charges them. The block run simulates the macro with each block on a supply
of its own (control, row decoder, each column, each write driver and each output stage) and the
sequencer and the header on the vdd pin, the header's vddp output left unloaded, and reads the
figures from reads of that run. FIXED_PJ and BIT_PJ come from a steady read of 0x0F8F at address 0,
GROUP_PJ from the same word read at 5, where one bit of each group flips, GROUP_BOTH_PJ from it read
next at 10, where both bits of each group flip, FALL_PJ from 0x0000 read
right after 0x0F8F, RISE_PJ from 0xFFFF read right after 0x0000, each against the steady read of
its own word, and TURN_PJ from a read right after a write that leaves q and the groups as they
were, against the read after it. The lowered and raised reads flip one address bit in each group,
whose energy is taken off at GROUP_PJ. IDLE_PJ is an idle cycle between idle cycles of the same run. The bench
then runs nine reads through the model in Icarus with those figures and through the whole macro on
one supply, and prints the largest difference as energy_error_pct. The compared reads are the middle
one of three reads of the probable word, 0x8281, 0x8479, 0x807F, 0x7B86, 0x5555 and the
complement, and the first read after each write of an alternation between 0xAAAA and 0x5555 at one
address, in which all sixteen q bits change and d stays at the word written.

Both runs then go on in code 1, with the pin changed after an idle cycle that follows another. The
block run reads the stored word 0x0F8F steadily in code 1 and then with truncate at 1. DECODE_PJ is
the difference from the code-0 read for its one byte with MSB 0, and FIXED_TRUNCATED_PJ what the
truncated read leaves once its discharged columns and its decoding are taken off. The macro run reads
0x8080, 0x7F7F, 0x7B86 and 0x8B2A three times each, stored coded, and the middle read of each is
compared with the model in code 1 (energy_code_error_pct).

With the same figures the model bench writes every frame of tests/cases/frames through the model, a
frame row of consecutive words to consecutive addresses as a line buffer fills, and prints the
model's expected read energy from the statistics that it counted, in code 0 (frames_pj), in code 1
(frames_code_pj) and in code 1 with truncation (frames_truncated_pj), which the project's rows
frames_energy, frames_energy_code and frames_energy_truncated hold. It also writes the first 16 words of row 10 of the portrait and foliage frames
to addresses 0 to 15, reads them back in order and prints the model's mean read energy of those
reads (stream_portrait_pj, stream_foliage_pj).

The model that ships takes its tt figures from model/chroma_lb_corners.svh, and the bench holds them
to its block run. It prints them as the model reads them in Icarus (shipped_fixed_pj to
shipped_fixed_truncated_pj) and their largest difference from the block run's figures, in percent of
the latter (figures_drift_pct, row model_figures_current). A third macro run writes eight words after
release (0x8677, 0x936F, 0x996B, 0x8578, 0x7370, 0x6D67, 0x8080 and 0x7F7F to addresses 0, 1, 2, 3,
4, 8, 12 and 13) and reads them back 19 times in a varied order (0, 1, 2, 3, 4, 8, 12, 13, 13, 3, 0,
4, 2, 12, 1, 8, 8, 12, 12) with d held at the last word written. It then writes 0x7F7F to 13 and
reads 12, 13 and 12, and writes 0x8181 to 5, 0x7F7F to 6, 0x8080 to 7, 0x8A79 to 9, 0x7B86 to 10
and 0x7F7F to 13, each followed by a read of 12, 1, 7, 12, 0 and 13, and reads 12. Last it writes
0x8080 to 15, 3 and 0 and reads 0, 3, 15, 0 and 15. The same cycles run through the model as it
ships, with no figure overridden. The largest difference over the line's 19 reads is
sequence_error_pct (row model_energy_shipped), over the nine reads right after a write
after_write_error_pct (row model_energy_after_write), over the two reads of 0x8080 right after
0x7F7F after_complement_error_pct (row model_energy_after_complement), over the reads of 0x8080
right after 0x8080 where all four address bits flip (15 after 0, 0 after 15) both_groups_error_pct
(row model_energy_both_groups) and where both bits of one group flip (3 after 0, 15 after 3)
one_group_error_pct (row model_energy_one_group), and the difference of the sums of all 34 reads
sequence_sum_error_pct.

## Wake-up sequencer

rtl/wake_sequencer.sv counts wake_cycles clock cycles from release and raises ready. Its counting
flops run on a clock gated by the kit's integrated clock gate, sky130_fd_sc_hd__dlclkp_1, on the
inverted clk, so that they act at the falling edge of clk and the flow and its timing see a clock
gate. The gate is enabled only while the count runs after release, or while a count is still to be
cleared in power-down, so an awake macro whose count is done clocks only the pd flop. Yosys maps it
to kit cells for the transistor benches, and flow/sequencer_flow.py takes it through the stock
OpenROAD flow on sky130_fd_sc_hd with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty corners, a 100 MHz clock, the stock port delays of 2 ns and a 5% derate (late 1.05, early
0.95). After the flow it times the routed design with its extracted parasitics at both corners and
prints the routing and antenna violations and the worst setup and hold slack.

benches/sequencer.py runs a self-checking testbench around the model in Icarus. It drives rst_n, a
one-cycle power-down, a release during a wake, a power-down during a wake count and every
wake_cycles value from 0 to 7, checks ready against the Operation section and checks that accesses
are ignored and q is low while ready is low. benches/sequencer_reset.py checks in Icarus that no
output of the sequencer is unknown after rst_n falls, for every wake_cycles value and both pd levels.

## Chroma frames and bit statistics

tests/cases/frames.py writes six synthetic BT.601 4:2:0 chroma frames of 32 by 24 words into
tests/cases/frames/ (skin, sky, foliage, grey and saturated patches, gradients and camera noise),
with Cr in bits 15 to 8 and Cb in bits 7 to 0, and counts their ones and toggles itself. The
known-answer tests of the bit-statistics counter (tests/test_bit_statistics.py) run it in Icarus on
words of known statistics and on these frames. doc/datasheet.rst gives the per-bit probabilities and
the read energy that they imply.

## Benches

| Bench | Deck or command | Prints | Run time of one run in the CI run |
|---|---|---|---|
| rw | benches/rw.sp | bit_errors, access_ns, extra_edges, start_errors | 6.2 min at tt, 7.4 min at sf_1v62_m40 |
| energy | benches/energy.sp | read_ratio, active_mw, probable_pj, bit_pj, idle_pj, write_pj, read_k0_pj to read_k16_pj | 7.0 min at tt |
| sleep | benches/sleep.sp | wake_ns, bits_retained, q_raised, floor_mv, vdd_dip_pct, start_errors | 5.5 min at tt, 5.1 min at ff_1v98_125 |
| standby | benches/standby.sp | pd_current_ua (clk running), pd_stopped_current_ua (clk stopped), start_errors | 8.9 min at ff_1v98_125 |
| rw_code | benches/rw_code.sp | bit_errors, stored_errors, access_ns, extra_edges, start_errors | 3.1 min at tt, 3.8 min at sf_1v62_m40 |
| truncation | benches/truncation.sp | bit_errors, extra_edges, written_truncated, rbl_mv, start_errors | 2.3 min at tt, 2.1 min at ff_1v98_125 |
| energy_code | benches/energy_code.sp | decode_pj, read_decoded_pj, read_plain_pj, bit_errors | 2.0 min at tt |
| decoder | benches/decoder.sp | wrong_lines, rwl_delay_ns | about 10 s |
| hold | benches/hold.sp, benches/snm.py | snm_mv | under 1 s a sample |
| model | benches/model.py | energy_error_pct, energy_code_error_pct, fixed_pj, bit_pj, rise_pj, fall_pj, group_pj, group_both_pj, turn_pj, idle_pj, decode_pj, fixed_truncated_pj, shipped_fixed_pj to shipped_fixed_truncated_pj, figures_drift_pct, sequence_error_pct, after_write_error_pct, after_complement_error_pct, both_groups_error_pct, one_group_error_pct, sequence_sum_error_pct, energy of each block group, frames_pj, frames_code_pj, frames_truncated_pj, stream_portrait_pj, stream_foliage_pj | 40.7 min at tt (see below) |
| sequencer | benches/sequencer.py | failures | a few seconds |
| sequencer_reset | benches/sequencer_reset.py | unknown_outputs | a few seconds |
| sequencer_flow | flow/sequencer_flow.py | violations, setup_slack_ns, hold_slack_ns | 1.3 min |
| column | benches/column.sp, benches/column.py | read_ns, sample_margin_ns, select_ns, code_read_ns, code_sample_margin_ns, probable_trips, write_ns, write_margin_ns | about 8 s a sample |
| write_driver | benches/write_driver.sp | pull_ns | a few seconds |
| data_out | benches/data_out.sp | delay_ns | about 1 s |
| wordline_driver | benches/wordline_driver.sp | delay_ns | about 30 s |
| predecoder | benches/predecoder.sp | delay_ns | a few seconds |
| clock, clock_held (outside CI) | benches/clock.py | high_ns, low_ns, period_ns, period_high_ns, period_low_ns, period_access_ns, or held_bit_errors, held_extra_edges, held_access_ns, held_rbl_droop_pct | one macro run a point, CLOCK_WORKERS points at once |

Each ngspice run uses one thread, and the times are wall times in the CI run of commit fa6bcfa, with
seven runs at once on this 8-core machine, except the model bench's, which is that of the CI run of
commit fda0ecd, with five runs at once. A macro-level run holds about 3 GB. The
macro benches start from the array contents with `uic` and KLU and with every supply at its value,
and each checks at the first clock edge that all 256 storage nodes hold their initial contents
(start_errors), so that a start that loses a bit fails the run.

benches/psnr.py is not a signoff bench. It prints the PSNR of the frames' chroma after truncation,
for the datasheet.

The rw, energy, sleep, standby, rw_code, truncation and energy_code decks are typed out by
benches/generate.py, and the top netlist
cells/chroma_lb.spice by cells/top_netlist.py. `make generate` writes them again after a change to
either script. `make crossings` runs the shortest bench of each block at the crossings, outside CI,
and writes doc/crossings.rst.

## Continuous integration

`.ci/run` installs make from the distribution where it is missing, checks that the other tools and
the OpenROAD flow under FLOW_HOME are present and runs `make check`, which runs the unit tests under
tests/, then `signoff run` on the configuration of each drawn block (signoff/read_column.toml,
write_driver.toml, data_out.toml, wordline_driver.toml and predecoder.toml) and on
signoff/chroma_lb.toml, and prints signoff/pending. `make check` runs as many simulations at once as the machine has cores, and no more
than one for each 4 GB of free memory, since a macro run with the drawn blocks extracted holds about
3.5 GB and seven at once ran out of the 23 GB of this machine.

On a fresh clone of commit fda0ecd with an empty HOME, beside the shared folder so that the lock
was compared, on this 8-core machine with five runs at once, `.ci/run` took 6630 s of wall time
(110.5 minutes) and 15827 s of CPU time (264 minutes), and exited 0 with every block configuration
in SIGNOFF PASS and signoff/chroma_lb.toml in SIGNOFF OPEN, with only frames_energy failing, which
signoff/pending holds. The project's budget is 130 CPU-minutes, and it stays open in signoff/pending
with its attempts. The run of commit a109128 took 239 CPU-minutes and 91.1 minutes of wall time,
the one of e229936 273 CPU-minutes and 100.5 minutes, the one of 522fb61 182 CPU-minutes and 55.2 minutes, the one of fa6bcfa,
before the periphery was drawn, 161 CPU-minutes, and the one of 307f669, before the coding and
truncation benches, 134. Against 522fb61, the model bench's sequence run adds a macro run of 54
cycles to the model bench and to its planted fault, which reruns the whole bench after the rows.
Each macro run also took longer than in the run of fa6bcfa whose times the benches table gives (rw
at tt 7.0 against 6.2 minutes, the energy bench 8.4 against 7.0), which was not looked into. On a
2-core machine 264 CPU-minutes need about 132 minutes of wall time at the least. The figures in this
README and the datasheet come from the runs of fda0ecd, e229936, 522fb61 and fa6bcfa where they name
them.

The seven planted faults are patches that signoff applies to copies of the project, and the CI run
of fda0ecd caught each one.

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/short_sample_delay.patch | the long devices of control's sample delay chain drawn at 0.5 um | column_sample_margin_nominal, -0.33 to -0.18 ns at the five corners |
| tests/faults/keeper_gate_via.patch | the via to the keeper gate left out of the layout script | LVS, the column unmatched |
| tests/faults/complement_track_via.patch | the vias that take the address complements onto their metal2 tracks left out of the predecoder script | LVS, the predecoder unmatched (a0_b and a1_b) |
| tests/faults/type_map_off_by_one.patch | the type-1 columns on bits 14 and 6, one bit low | model_energy, 44.5% at tt |
| tests/faults/wake_count_kept.patch | power-down no longer clears the sequencer's wake count | sequencer_bench, 505 failed checks |
| tests/faults/pchb_from_clock.patch | pchb driven from an inverted clk, so it rises at every edge | idle_energy, 0.187 pJ at tt |
| tests/faults/low_byte_decoded_from_high_msb.patch | the low byte's read_code fed from the high byte's MSB column | code_function_tt, 14 bits wrong and 11 extra q edges at tt, and twelve access measures without a value |

## Use

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice,
Yosys, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME
and the sky130A kit under PDK_ROOT. Only a last line
of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is
listed in signoff/pending.

```
make                # build the sequencer netlist and the GDS of the drawn blocks
make check          # build, run the project's tests, then signoff run and print signoff/pending
make layout         # build the GDS of every drawn block into build/layout
make pictures       # draw the datasheet's plots from build/signoff/chroma_lb (PLOT_RUN=folder) and the blocks
make -j 3 clock CLOCK_WORKERS=2   # the clock's shortest phases and the held clock, outside CI
make crossings      # the shortest bench of each block at the crossings, outside CI
signoff sim signoff/chroma_lb.toml rw --corner ss_1v62_m40   # one bench at one corner
```
