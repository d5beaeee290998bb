chroma_lb datasheet
===================

chroma_lb is a 16-word by 16-bit line buffer hard macro for the chroma samples of a mobile video
decoder, on SKY130 at 1.62 to 1.98 V and -40 to 125 C. Each word holds one chroma pair, Cr in bits 15
to 8 and Cb in bits 7 to 0. The array is made of 8T cells whose read port is gated from q or from qb,
so that a column reads its probable value without discharging its precharged read bitline. Bits 15
and 7 are type-1 columns (probable value 1) and the other fourteen are type-0, which makes 0x8080
the probable word. A PMOS header gates the periphery in power-down while the array keeps its data on
vdd, and a synthesised sequencer raises ready a pin-set number of clock cycles after release.

Figures in this datasheet name their source. "Extracted column" means the whole macro in ngspice with
all sixteen read columns taken from the extracted layout (capacitance only) and every other block as
its schematic with estimated wire loads. "Schematic" means schematic cells alone. "Model" means the
timed SystemVerilog model. Unless a figure says otherwise, it comes from the CI run named under
Characteristics.

Block diagram
-------------

::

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

The array, the isolation NORs, the header, the sequencer and the truncated columns' holds and
clears are on vdd. The control, row decoder, write drivers, precharge, sense, the polarity stage and
the coding cells are on vddp, which the header gates.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - An access starts at the rising edge. clk may stop in power-down.
   * - en
     - input
     - Access enable.
   * - we
     - input
     - 1 writes, 0 reads.
   * - addr[3:0]
     - input
     - Word address.
   * - d[15:0]
     - input
     - Write data.
   * - q[15:0]
     - output
     - Read data, held through writes until the next read, and low from power-down entry until the
       first read after release.
   * - pd
     - input
     - Power-down request.
   * - wake_cycles[2:0]
     - input
     - Static. Clock cycles from release to ready, 1 to 7 (0 acts as 1).
   * - code
     - input
     - Static. 1 stores each byte whose MSB is 0 with its other seven bits inverted and inverts them
       again on reading (sign-magnitude coding), 0 stores words as written.
   * - truncate
     - input
     - Static. 1 leaves bits 9, 8, 2, 1 and 0 unwritten and unprecharged, and reads them as 0.
   * - ready
     - output
     - Accesses are taken while it is high.
   * - rst_n
     - input
     - Asynchronous reset, low at power-up, which puts the macro in power-down.
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V.

Operation
---------

An access is taken at a rising edge of clk when en is high, pd is low and ready is high. While clk is
high the selected read or write wordline is high. The precharge turns off only in a read, and stays
on through write and idle cycles. While clk is low every wordline is low and the read bitlines are
precharged. In a read the output latch opens once the sense
output has settled and closes at the falling edge, so q changes once per read, one access time after
the edge.

Power-down is entered at the rising edge at which pd is sampled high. An access launched at the edge
before completes, and an access presented at that edge is ignored. ready falls just after the edge,
which clamps every wordline and holds q low. The header turns off at the following falling edge and
vddp is discharged to 0 V. The array keeps its contents on vdd. Power-down is released at the rising
edge at which pd is sampled low. vddp ramps up and ready rises wake_cycles - 1/2 clock periods later.
rst_n low puts the macro in power-down at once, and its release is followed by a wake-up as after
a release of pd.

Coding and truncation
---------------------

Chroma bytes cluster around 128, where the MSB is close to even and the other bits follow it. In
code 1 a byte with MSB 0 is stored with its seven other bits inverted, so that a byte near 128 on
either side is stored with most of its low bits 0, the probable value of those columns. The coding
is lossless and needs no extra column. The write drivers invert the data after the same input delay
as the data, so the input timing is unchanged. On reading, each bit other than the MSBs passes a
decoder ahead of its output latch, which passes the sense output through a transfer gate or inverts
it, as selected by the MSB column of the same byte. The sample pulse opens the latch after the
decoding has settled, so q still changes once per read.

With truncate at 1, bits 9, 8, 2, 1 and 0 keep their precharge off, their read bitlines are held at
vss by an nfet, writes to them are gated off and their output latches stay cleared, so those q bits
read 0 whatever the code. The cells keep what they held before truncation.

Both pins are static. They may change only while en has been low for a whole clock cycle, and data
written with one value of code must be read with the same value. The model flags any other change.

Input timing
------------

en, we, addr, d and pd are taken into latches that close at the rising edge of clk.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Parameter
     - Value
   * - setup to the rising edge of clk
     - 1.0 ns
   * - hold after the rising edge of clk
     - 0.1 ns

The rw bench drives every input inside this window only and its complement outside it, and meets
every row so. The model flags any input that moves inside the window.

Clock timing
------------

The high phase of clk carries the read, from the wordline through the sense to the output latch,
which closes at the falling edge. The low phase precharges every rbl and opens the input latches.
The rows below are measured with a 100 MHz clock of two 5 ns phases, and no shorter phase is
specified.

``make clock`` (benches/clock.py) finds the shortest phases on the macro as the benches simulate it.
It runs rw again with the high or the low phase shortened while the other stays at 5 ns, narrowing
on the shortest phase that passes to 0.1 ns, and then both at once, lengthened together in 0.1 ns
steps until a run passes. A run passes when it holds its start contents, reads no wrong bit, moves
each q once a read, reads within the 5 ns access limit and finds every rbl within 10% of the supply
at the rising edge of each read. The same target runs rw at ff_1v98_125 with the clock held high for
1 us in the read of row 0 and then held low for 1 us. Its runs were not made for this release.

Characteristics
---------------

The rows below come from one run of ``.ci/run`` on a fresh clone of commit 522fb61 (``signoff run``
on signoff/chroma_lb.toml, which ended in SIGNOFF OPEN with frames_energy then open in signoff/pending,
and on the five block configurations, which ended in SIGNOFF PASS). In the CI run of commit fda0ecd,
after the model and its bench were changed, signoff/chroma_lb.toml again ended in SIGNOFF OPEN with
only frames_energy failing, at 1.964 pJ. The macro benches simulate the
four extracted blocks (read column, write driver, wordline driver and predecoder) and the schematics
of the rest. The value is
the worst over the corners that the row names, and the margin is its distance from the limit. The
corners are tt (1.8 V, 27 C), ss_1v62_m40, sf_1v62_m40, ff_1v98_125 and fs_1v98_125 (process, supply
and temperature), with high resistance and capacitance at ss and low at ff.

.. list-table::
   :header-rows: 1
   :widths: 30 12 11 11 12 14 10

   * - Row
     - Limit
     - Value
     - Margin
     - Corner
     - Source
     - Bench
   * - function_tt, bits wrong at 100 MHz
     - 0
     - 0
     - 0
     - tt
     - four extracted blocks
     - rw
   * - function_corners, bits wrong at 100 MHz
     - 0
     - 0
     - 0
     - every corner
     - four extracted blocks
     - rw
   * - read_access, clk to q
     - at most 5 ns
     - 2.85 ns
     - 2.15 ns
     - ss_1v62_m40
     - four extracted blocks
     - rw
   * - read_access_fast (stretch)
     - at most 3 ns
     - 2.85 ns
     - 0.15 ns
     - ss_1v62_m40
     - four extracted blocks
     - rw
   * - single_q_edge, extra q edges
     - 0
     - 0
     - 0
     - every corner
     - four extracted blocks
     - rw
   * - read_energy_ratio, 0x8080 over 0x7F7F
     - at most 0.5
     - 0.240
     - 0.260
     - tt
     - four extracted blocks
     - energy
   * - active_power, checkerboard at 100 MHz
     - at most 0.6 mW
     - 0.342 mW
     - 0.258 mW
     - tt
     - four extracted blocks
     - energy
   * - wakeup_time, release to first correct read
     - at most 20 ns
     - 13.72 ns
     - 6.28 ns
     - ss_1v62_m40
     - four extracted blocks
     - sleep
   * - retention, bits kept through 1 us
     - at least 256
     - 256
     - 0
     - every corner
     - four extracted blocks
     - sleep
   * - powerdown_floor
     - at least -200 mV
     - -98 mV
     - 102 mV
     - fs_1v98_125
     - four extracted blocks
     - sleep
   * - powerdown_current, clk running
     - at most 30 uA
     - 3.17 uA
     - 26.83 uA
     - ff_1v98_125
     - four extracted blocks
     - standby
   * - hold_margin, mean minus 3 sigma of 30 samples at 1.62 V and 125 C
     - at least 150 mV
     - 461 mV
     - 311 mV
     - sf_1v62_m40
     - schematic
     - hold
   * - decoder_select, wrong wordline pulses
     - 0
     - 0
     - 0
     - every corner
     - extracted predecoders and wordline drivers
     - decoder
   * - model_energy, model against the macro
     - at most 15%
     - 2.20%
     - 12.80%
     - tt
     - model against four extracted blocks
     - model
   * - sequencer_bench, failed checks
     - 0
     - 0
     - 0
     - none (logic)
     - model with the sequencer RTL
     - sequencer
   * - sequencer_reset, unknown outputs after reset
     - 0
     - 0
     - 0
     - none (logic)
     - RTL with the kit's cell models
     - sequencer_reset
   * - sequencer_routing, routing and antenna violations
     - 0
     - 0
     - 0
     - flow
     - routed sequencer
     - sequencer_flow
   * - sequencer_setup, worst slack with 5% derate
     - at least 0
     - 0.250 ns
     - 0.250 ns
     - slow
     - routed sequencer
     - sequencer_flow
   * - sequencer_hold, worst slack with 5% derate
     - at least 0
     - 0.325 ns
     - 0.325 ns
     - fast
     - routed sequencer
     - sequencer_flow
   * - vdd_dip, lowest vdd at wake-up below its value
     - at most 5%
     - 1.06%
     - 3.94%
     - ff_1v98_125
     - four extracted blocks
     - sleep
   * - read_energy_probable, 0x8080 between reads of it
     - at most 0.70 pJ
     - 0.608 pJ
     - 0.092 pJ
     - tt
     - four extracted blocks
     - energy
   * - read_energy_bit, slope over k = 0 to 16
     - at most 0.12 pJ
     - 0.1199 pJ
     - 0.0001 pJ
     - tt
     - four extracted blocks
     - energy
   * - idle_energy, clk running and en low
     - at most 0.15 pJ
     - 0.065 pJ
     - 0.085 pJ
     - tt
     - four extracted blocks
     - energy
   * - frames_energy, mean read on the project's frames, missed
     - at most 1.95 pJ
     - 1.964 pJ
     - -0.014 pJ
     - tt
     - model, figures from the four extracted blocks
     - model
   * - model_figures_current, largest difference of a shipped energy figure from the block run
     - at most 0.5%
     - 0.036%
     - 0.464%
     - tt
     - model against its block run
     - model
   * - model_energy_shipped, model as shipped, worst of 19 reads of a written line
     - at most 15%
     - 3.00%
     - 12.00%
     - tt
     - model as shipped against four extracted blocks
     - model
   * - model_energy_after_write, model as shipped, worst of nine reads right after a write
     - at most 15%
     - 6.60%
     - 8.40%
     - tt
     - model as shipped against four extracted blocks
     - model
   * - model_energy_after_complement, model as shipped, worst of two reads of 0x8080 right after 0x7F7F
     - at most 15%
     - 3.71%
     - 11.29%
     - tt
     - model as shipped against four extracted blocks
     - model
   * - model_energy_both_groups, model as shipped, worst of two reads of 0x8080 right after it where all four address bits flip
     - at most 15%
     - 5.63%
     - 9.37%
     - tt
     - model as shipped against four extracted blocks
     - model
   * - model_energy_one_group, model as shipped, worst of two reads of 0x8080 right after it where both bits of one group flip
     - at most 15%
     - 8.40%
     - 6.60%
     - tt
     - model as shipped against four extracted blocks
     - model
   * - code_function_tt, code_function_corners, bits wrong in code 1
     - 0
     - 0
     - 0
     - every corner
     - four extracted blocks
     - rw_code
   * - code_stored, cells not holding the coded word
     - 0
     - 0
     - 0
     - every corner
     - four extracted blocks
     - rw_code
   * - code_read_access, clk to q in code 1
     - at most 3 ns
     - 2.82 ns
     - 0.18 ns
     - ss_1v62_m40
     - four extracted blocks
     - rw_code
   * - code_single_q_edge, extra q edges in code 1
     - 0
     - 0
     - 0
     - every corner
     - four extracted blocks
     - rw_code
   * - truncation_function, bits wrong with truncation
     - 0
     - 0
     - 0
     - every corner
     - four extracted blocks
     - truncation
   * - truncation_single_q_edge, extra q edges with truncation
     - 0
     - 0
     - 0
     - every corner
     - four extracted blocks
     - truncation
   * - truncation_write_kept, truncated cells changed by a write
     - 0
     - 0
     - 0
     - every corner
     - four extracted blocks
     - truncation
   * - truncation_rbl, farthest truncated rbl from vss
     - at most 50 mV
     - 20.8 mV
     - 29.2 mV
     - ff_1v98_125
     - four extracted blocks
     - truncation
   * - decode_energy, a byte read with MSB 0 in code 1
     - at most 0.12 pJ
     - 0.108 pJ
     - 0.012 pJ
     - tt
     - four extracted blocks
     - energy_code
   * - model_energy_code, model against the macro in code 1
     - at most 15%
     - 1.82%
     - 13.18%
     - tt
     - model against four extracted blocks
     - model
   * - frames_energy_code, mean read on the frames in code 1
     - at most 1.75 pJ
     - 1.725 pJ
     - 0.025 pJ
     - tt
     - model, figures from the four extracted blocks
     - model
   * - frames_energy_truncated, the same with truncation
     - at most 1.35 pJ
     - 1.348 pJ
     - 0.002 pJ
     - tt
     - model, figures from the four extracted blocks
     - model
   * - column_sample_margin_nominal
     - at least 0.15 ns
     - 0.419 ns
     - 0.269 ns
     - ff_1v98_125
     - four extracted blocks
     - column
   * - column_sample_margin, 30 samples
     - at least 0.15 ns
     - 0.384 ns
     - 0.234 ns
     - ff_1v98_125
     - four extracted blocks
     - column
   * - column_code_sample_margin_nominal, code 1
     - at least 0.15 ns
     - 0.239 ns
     - 0.089 ns
     - ff_1v98_125
     - four extracted blocks
     - column
   * - column_code_sample_margin, code 1, 30 samples
     - at least 0.15 ns
     - 0.205 ns
     - 0.055 ns
     - fs_1v98_125
     - four extracted blocks
     - column
   * - column_probable_trips, 30 samples
     - 0
     - 0
     - 0
     - every corner
     - four extracted blocks
     - column
   * - column_write_margin, 30 samples
     - at least 0
     - 4.89 ns
     - 4.89 ns
     - fs_1v98_125
     - four extracted blocks
     - column

The rows of the model bench (model_energy, frames_energy, model_figures_current, the five
model_energy rows of the model as shipped and the model rows of the modes) come from the CI run of
commit fda0ecd, which changed the model and its bench. That run gave every other row of
signoff/chroma_lb.toml the same figure as the run of 522fb61.

The rows down to sequencer_hold are the specification's, with its limits, measured in code 0 with
truncate at 0. The rows from vdd_dip on are the project's own rows of signoff/chroma_lb.toml for the
second release, and the column rows are those of signoff/read_column.toml, which holds one extracted
column with its control, row decoder, write driver, polarity inverter, select buffer and output
stage, and one decoded bit. signoff prints the macro rows as met on the schematic, because every
block but the read column is schematic, although each of those runs simulates the extracted read
column in all sixteen bits. The read access at each corner was 1.78 ns (tt), 2.79 ns (ss_1v62_m40),
2.70 ns (sf_1v62_m40), 1.36 ns (ff_1v98_125) and 1.57 ns (fs_1v98_125) in code 0, and 1.77, 2.84,
2.60, 1.37 and 1.57 ns in code 1. The wake-up took 12.74, 13.72, 13.63, 12.32 and 12.56 ns.

Read energy
-----------

.. image:: read_energy.png

A read of a word with k non-probable bits took the energy below at tt, in code 0, each the middle one
of three reads of the same word, in the energy bench of the CI run of commit e229936 with the four
extracted blocks. That run gave the same read of 0x8080 (0.608 pJ) and slope over k (0.1199 pJ a
bit) as the CI run of commit 522fb61 in the characteristics. A clock cycle with en low
between such cycles took 0.065 pJ (idle_energy), and a write of the checkerboard or its complement
4.23 pJ. The sequencer's kit cells are simulated from the kit's netlists without their layout wiring,
so the figures with clk running are low.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - k
     - 0
     - 4
     - 8
     - 12
     - 16
   * - read energy
     - 0.608 pJ
     - 1.098 pJ
     - 1.583 pJ
     - 2.049 pJ
     - 2.530 pJ

The plot was drawn from the energy bench of the CI run of commit fa6bcfa, before the periphery was
drawn, and its line is the model's FIXED_PJ + BIT_PJ k from the block run of that CI run.

The model bench of the CI run of commit fda0ecd measured the energy of each block in one read, with
the four extracted blocks, every block on a supply of its own and the sequencer and the header on
the vdd pin, for a steady read of 0x0F8F in code 0, which has nine non-probable bits.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Block
     - Energy
   * - wake-up sequencer, its output buffers and the header
     - 0.041 pJ
   * - control
     - 0.419 pJ
   * - row decoder
     - 0.149 pJ
   * - sixteen read columns
     - 1.053 pJ
   * - sixteen write drivers and the two write coding cells
     - 0.003 pJ
   * - sixteen output stages, fourteen decoders, the two polarity inverters and two select buffers
     - 0.001 pJ
   * - truncation cells
     - -0.002 pJ
   * - total
     - 1.665 pJ

A steady read moves no q bit, so the output stages draw almost nothing. From the same run the model
bench derived a fixed part of 0.6087 pJ, 0.1174 pJ for each non-probable bit, 0.0468 pJ for each q
bit that rises and 0.0145 pJ for each that falls, 0.1583 pJ for each predecoder group in which one
address bit flips and 0.2312 pJ for each in which both flip, 0.2471 pJ for a read right after a write and 0.0620 pJ for an idle cycle. In code 1 each
byte read with MSB 0 added 0.1040 pJ, and with truncation the fixed part was 0.5616 pJ. These are
the model's tt figures. In every run of the model bench inputs move 1 ns before their edge and a
read is charged from 1.2 ns before its own edge, so that its address and we changes fall in its
window. Across the nine compared reads in code 0 the model was within 2.20% of the whole macro, and
across the four in code 1 within 1.82%.

On a line of eight words written after release and read back 19 times with address changes, the
model as it ships was within 3.00% of the macro on every read. On the nine reads of the same run
that come right after a write it was within 6.60%, and on the two reads of 0x8080 right after
0x7F7F within 3.71%. On 0x8080 read right after itself it was within 5.63% where all four address
bits flip (15 after 0 and 0 after 15) and within 8.40% where both bits of one group flip (3 after 0
and 15 after 3). The sum of all 34 reads was 0.5% low. The model charges no change of d in a
read. With d falling from the word written to 0 at a read right after a write, the macro drew about
0.08 pJ more for each bit that changed, in a run of the compared cycles at tt outside CI, because
the write drivers' data latches are open in a read.

Mode figures
~~~~~~~~~~~~

The mode benches of the same CI run give the figures below, all on the extracted column.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt
     - ss_1v62_m40
     - sf_1v62_m40
     - ff_1v98_125
     - fs_1v98_125
     - Bench
   * - read access in code 1
     - 1.77 ns
     - 2.84 ns
     - 2.60 ns
     - 1.37 ns
     - 1.57 ns
     - rw_code
   * - bits wrong, cells not holding the coded word, extra q edges in code 1
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - rw_code
   * - bits wrong, truncated cells changed by a write, extra q edges with truncation
     - 0, 0, 0
     -
     -
     - 0, 0, 0
     -
     - truncation
   * - farthest truncated rbl from vss
     - 16.3 mV
     -
     -
     - 22.0 mV
     -
     - truncation
   * - sample margin at the latch input in code 1, worst of 30 samples
     - 0.283 ns
     - 0.427 ns
     - 0.580 ns
     - 0.209 ns
     - 0.208 ns
     - column

The rw_code bench writes in code 1 words on both sides of 128 and reads them back at 100 MHz, with a
row holding 0x7F7F (stored as 0x0000) read twice. The truncation bench runs in code 1 with truncate
at 1 from a wake-up, reads every truncated bit as 0 and the others right, and writes a row whose
truncated cells must keep their values.

In the energy_code bench of the CI run of commit e229936, repeated reads of 0x7F7F in code 1 (stored
as 0x0000, both bytes decoded) took 1.070 pJ and repeated reads of 0x8181 (stored as it is, the same
number of discharged columns, no byte decoded) 0.854 pJ, so decoding took 0.108 pJ a byte (budget
0.12 pJ), as in the CI run of commit 522fb61. The model's DECODE_PJ
comes from 0x0F8F, whose decoded byte discharges four of its seven columns where 0x7F7F discharges
none. A decoded bit whose column stays charged swings its latch input in every read, so the model
can read low on bytes just below 128.

Truncation clears bits 9, 8, 2, 1 and 0, which costs picture quality. benches/psnr.py clears them in
the frames of tests/cases/frames and prints the PSNR of the chroma against the original.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Chroma
     - PSNR after truncation
   * - Cr (bits 9 and 8 cleared)
     - 42.69 dB
   * - Cb (bits 2, 1 and 0 cleared)
     - 35.84 dB
   * - both
     - 38.04 dB

On the project's frames
~~~~~~~~~~~~~~~~~~~~~~~

With the figures above the model gives the mean read energy below at tt. A frames figure is the
model's expected read energy from the statistics that it counted on every word of the six frames of
tests/cases/frames, each frame row written to consecutive addresses, in the mode named. A stream is
the first 16 words of row 10 of one frame, written to addresses 0 to 15 and read back in order in
code 0, and its figure is the mean of the model's energy of those 16 reads. The frames figures
take the words as read in the order written, with no read right after a write, and a line buffer
that writes a word before every read pays TURN_PJ more on each (2.211 pJ on the frames in code 0).
All come from the model bench of the CI run of commit fda0ecd, and none is a transistor run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Data
     - Mean read energy
     - Limit
   * - six frames, code 0 (frames_energy)
     - 1.964 pJ, missed
     - at most 1.95 pJ
   * - six frames, code 1 (frames_energy_code)
     - 1.725 pJ
     - at most 1.75 pJ
   * - six frames, code 1 with truncation (frames_energy_truncated)
     - 1.348 pJ
     - at most 1.35 pJ
   * - portrait stream
     - 2.009 pJ
     -
   * - foliage stream
     - 2.350 pJ
     -

Power-down current
------------------

The standby bench holds the macro in power-down and averages the supply current from 100 to 300 ns
with clk running at 100 MHz, then from 350 to 450 ns with clk stopped low. With clk running most of
the current is drawn by the sequencer's always-clocked cells, which stay on vdd.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - clk running
     - clk stopped
     - Run
   * - ff_1v98_125
     - 3.17 uA
     - 0.370 uA
     - standby bench, CI run of commit fa6bcfa

The run is on the extracted column. The routed sequencer's clock tree buffers are not in these runs.
The sequencer's kit cells are simulated from the kit's netlists without their layout wiring, so the
figures with clk running are low.

Data assumption
---------------

The column types assume chroma data whose bytes sit near 128. The frames of tests/cases/frames/, six
synthetic BT.601 4:2:0 scenes of 768 words each (skin, sky, foliage, a chart of grey and saturated
patches, gradients and a dim scene with camera noise), give the per-bit probabilities below, counted
by tests/cases/frames.py and checked against the bit-statistics counter in Icarus. The toggle
probability is that of a change from one word to the next within a frame.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15

   * - Bit
     - P(1)
     - P(toggle)
     - Type built
     - Best type
   * - 15
     - 0.480
     - 0.124
     - 1
     - 0
   * - 14
     - 0.528
     - 0.125
     - 0
     - 1
   * - 13
     - 0.545
     - 0.138
     - 0
     - 1
   * - 12
     - 0.438
     - 0.197
     - 0
     - 0
   * - 11
     - 0.412
     - 0.279
     - 0
     - 0
   * - 10
     - 0.542
     - 0.409
     - 0
     - 1
   * - 9
     - 0.498
     - 0.469
     - 0
     - 0
   * - 8
     - 0.481
     - 0.499
     - 0
     - 0
   * - 7
     - 0.356
     - 0.112
     - 1
     - 0
   * - 6
     - 0.645
     - 0.114
     - 0
     - 1
   * - 5
     - 0.627
     - 0.171
     - 0
     - 1
   * - 4
     - 0.528
     - 0.209
     - 0
     - 1
   * - 3
     - 0.460
     - 0.314
     - 0
     - 0
   * - 2
     - 0.451
     - 0.413
     - 0
     - 0
   * - 1
     - 0.477
     - 0.451
     - 0
     - 0
   * - 0
     - 0.494
     - 0.489
     - 0
     - 0

With the model's tt figures, in code 0, and reads in the order of writing at consecutive addresses
(0.625 predecoder groups a read in which one address bit flips and 0.625 in which both flip), these
probabilities give the mean read energies below, from the model's energy equation. The mean toggle count is 4.51 bits a word for every map.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25

   * - Type map (probable word)
     - Non-probable bits a read
     - Mean read energy
   * - built (0x8080)
     - 8.29
     - 1.964 pJ
   * - 0x807F
     - 7.64
     - 1.887 pJ
   * - all type-0 (0x0000)
     - 7.96
     - 1.925 pJ
   * - best for these frames (0x6470)
     - 7.13
     - 1.827 pJ

The best map would save 0.14 pJ a read (7%) on these frames against the built one, in code 0.

On these frames the built type map does worse than no type-1 column at all, because bit 7 is 0 in
64% of the words and bit 15 is close to even. The best map for them has type-1 columns on bits 14,
13, 10, 6, 5 and 4 (probable word 0x6470).

The seed thesis (Chen 2017, Table 8) found the probable chroma word of its videos to be 0x807F rather
than 0x8080. The Cb byte of these frames agrees with it in its upper half: bit 7 is mostly 0 and bits
6 to 4 are mostly 1. Its bits 3 to 0 lean slightly to 0 (P(1) from 0.45 to 0.49), where 0x7F has 1.
The Cr byte agrees on bits 12, 11, 9 and 8, and disagrees on bit 15 (P(1) = 0.48) and on bits 14, 13
and 10, which are just above even. Every bit on which the frames and 0x807F disagree lies between
0.45 and 0.55, so the difference follows the mix of scenes. Bit 15 ranges from 0.06 in the foliage
scene to 0.87 in the skin scene.

Timed model
-----------

model/chroma_lb_model.sv has the macro's ports. It holds the sequencer's RTL, so ready follows the
macro's count, and the bit-statistics counter on every word written. A testbench instantiates it
with the corner of its choice and compiles it with the kit's Verilog, since the sequencer uses the
kit's clock gate.

.. code-block:: systemverilog

   chroma_lb_model #(.CORNER("ss_1v62_m40")) line_buffer (
     .clk, .en, .we, .addr, .d, .q, .pd, .wake_cycles, .code, .truncate, .ready, .rst_n);

::

   iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -I model \
     $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
     $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v \
     rtl/wake_sequencer.sv rtl/bit_statistics.sv model/chroma_lb_model.sv soc_tb.sv -s soc_tb

rst_n must fall to 0 after time zero, because the RTL resets on its falling edge. Each read's energy
is

.. math::

   E = E_{fixed} + E_{bit} k + E_{rise} r + E_{fall} f + E_{group} g + E_{both} b + E_{turn} t

with k the bits of the word read that differ from 0x8080, r and f the q bits that the read raises and
lowers, g and b the predecoder groups (addr[1:0] and addr[3:2]) in which one address bit and both
address bits flipped since the access before, and t 1 for a read at the edge right after a write.
The first access after reset or power-down counts every address bit as flipped. A clock cycle with ready high and en low
costs IDLE_PJ, and a read after one is not right after a write. In code 1 each byte read whose
stored MSB is 0 adds DECODE_PJ, and k counts the bits as stored. With truncate at 1 the fixed part is
FIXED_TRUNCATED_PJ, and the five truncated bits count neither in k nor in r and f. An unknown q bit
counts at the larger of RISE_PJ and FALL_PJ. expected_read_energy_pj() gives the mean read energy
from the probabilities that the model has counted on the words written, in the mode in force, with
the words read in the order written, so that a q bit costs the mean of RISE_PJ and FALL_PJ, and the
predecoder groups charged as the addresses written change. It adds
TURN_PJ times the share of the reads counted so far that came right after a write, and nothing while
no read has been counted. A change of code or truncate that breaks the rule under Coding and
truncation is printed and counted in violations, and spoils the accesses around it. Write energy is
not modelled, nor is a change of d in a read, and the figures hold for d held at the last word
written.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 16 16

   * - Parameter
     - tt
     - ss_1v62_m40
     - sf_1v62_m40
     - ff_1v98_125
     - fs_1v98_125
   * - ACCESS_NS
     - 1.775
     - 2.841
     - 2.731
     - 1.367
     - 1.573
   * - SETUP_NS, HOLD_NS
     - 1.0, 0.1
     - 1.0, 0.1
     - 1.0, 0.1
     - 1.0, 0.1
     - 1.0, 0.1
   * - FIXED_PJ
     - 0.6087
     - not characterised
     - not characterised
     - not characterised
     - not characterised
   * - BIT_PJ
     - 0.1174
     - not characterised
     - not characterised
     - not characterised
     - not characterised
   * - RISE_PJ
     - 0.0468
     - not characterised
     - not characterised
     - not characterised
     - not characterised
   * - FALL_PJ
     - 0.01451
     - not characterised
     - not characterised
     - not characterised
     - not characterised
   * - GROUP_PJ
     - 0.1583
     - not characterised
     - not characterised
     - not characterised
     - not characterised
   * - GROUP_BOTH_PJ
     - 0.2312
     - not characterised
     - not characterised
     - not characterised
     - not characterised
   * - TURN_PJ
     - 0.2471
     - not characterised
     - not characterised
     - not characterised
     - not characterised
   * - IDLE_PJ
     - 0.0620
     - not characterised
     - not characterised
     - not characterised
     - not characterised
   * - DECODE_PJ
     - 0.1040
     - not characterised
     - not characterised
     - not characterised
     - not characterised
   * - FIXED_TRUNCATED_PJ
     - 0.5616
     - not characterised
     - not characterised
     - not characterised
     - not characterised

Each access time is the later of the rw and rw_code figures on the extracted column, taken from runs
outside CI on the design of commit d7476e2 and, for rw_code at four corners, on the same decoders
before the truncated columns' hold moved to vdd. The CI run of commit fa6bcfa gave the same to the
picosecond except at sf_1v62_m40, where it gave 2.701 ns, so the model is 30 ps late there. The
energy figures are those of the model bench's block run at tt, the same in the CI run of commit
fda0ecd and in the run of the model bench outside CI that set them, and the row model_figures_current
holds them within 0.5% of the block run of every CI run. The energy
figures are measured at tt only. At the other corners the model
prints that read energy is not characterised and returns NaN.

Wake-up
-------

.. image:: wake_up.png

The plot shows the sleep bench of the CI run of commit fa6bcfa at tt on the extracted column around
the release, with wake_cycles = 1. pd falls 1 ns before the release edge, vddp ramps up with the
header, ready rises at the next falling edge and the first read after release drives q0 high.

Wake-up sequencer
-----------------

The sequencer counts wake_cycles falling edges of clk from release and raises ready. Its counting
flops run on a clock gated by the kit's integrated clock gate, sky130_fd_sc_hd__dlclkp_1, on the
inverted clk, so the flow and its static timing see a clock gate and check its enable. The enable is
high only while the count runs after release, or while a count is still to be cleared in power-down,
so the counting flops stay still once ready is high. The only always-clocked flop samples pd. The
project's synthesis at tt gives 28 kit cells of 284.0 um2, which the transistor benches simulate.

flow/sequencer_flow.py takes the RTL through the stock OpenROAD flow on sky130_fd_sc_hd with the
slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, the nearest that the kit has to
the macro's range, a 100 MHz clock, the stock port delays of 2 ns and a 5% derate.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Value
     - Corner
   * - routing and antenna violations
     - 0
     - flow
   * - worst setup slack, 5% derate
     - 0.250 ns
     - slow
   * - worst hold slack, 5% derate
     - 0.325 ns
     - fast
   * - setup slack at fast
     - 2.06 ns
     - fast
   * - hold slack at slow
     - 1.06 ns
     - slow

The figures come from the CI run of commit fa6bcfa, the last two from the flow's timing report of
that run (clock paths only).

The worst setup path runs at slow from wake_done to the ready output, a half-cycle path against the
2 ns output delay. The worst hold path runs at fast through count[1]. The routed block held 568 um2
of cells, 67 besides fill, among them 12 clock buffers that the transistor benches do not have.

Hold margin
-----------

.. image:: hold_butterfly.png

The butterfly is that of the hold bench at tt, 1.62 V and 125 C, on the schematic bitcell, for the
first of its 30 mismatch samples in the CI run of commit fa6bcfa.

Read access over corners
------------------------

.. image:: read_access.png

Area
----

Five blocks are drawn and extracted. Their sizes are at the pitch at which they are placed, and
the areas are those sizes.

.. list-table::
   :header-rows: 1
   :widths: 22 30 20 14 14

   * - Block
     - Placed
     - Size
     - Area
     - Count
   * - read_column
     - side by side
     - 2.60 by 72.34 um
     - 188.1 um2
     - 16
   * - write_driver
     - under each column
     - 2.60 by 27.10 um
     - 70.5 um2
     - 16
   * - data_out
     - under each column
     - 2.60 by 14.25 um
     - 37.1 um2
     - 16
   * - wordline_driver
     - one a row, left of the array
     - 8.70 by 4.22 um
     - 36.7 um2
     - 16
   * - predecoder
     - stacked beside the wordline drivers
     - 5.05 by 16.88 um
     - 85.2 um2
     - 3

A macro assembled from these blocks takes 55.4 by 113.7 um (6,293 um2): the columns with their
write drivers and output stages are 41.6 um wide and 113.7 um tall, the wordline drivers lie 8.70 um
wide along the 67.5 um of the array, and the predecoders 5.05 um wide beside them. The drawn blocks
alone take 5,573 um2. The read path cells that sit between the two slices, the control, the header
and its decaps, the coding and truncation cells, the select bus and the routed sequencer are not
drawn, so the figure leaves them out.

The header and the decaps hold 1,079 um2 of gate area (1,379 um2 with the drain and source areas of
cells/header.spice), against a budget of 1,800 um2. The header pfet is 300 um wide at l = 0.25 um,
and vdd and vddp each carry 4 pF of nfet gate capacitance in 20 devices of 5 by 5 um. The first
release had a 1,500 um header and 41 pF on vdd, about 5,900 um2 of gate area.

.. image:: read_column.png

The picture shows the sense end of the drawn column, rows 15 and 14 above the precharge, keeper,
hold nfet and sense stage. The pictures below show the write driver slice, the output stage slice
and the predecoder, each with its top edge up, and one wordline driver with rwl and wwl leaving at
its right edge.

.. image:: write_driver.png
.. image:: data_out.png
.. image:: predecoder.png
.. image:: wordline_driver.png

Not built or not met
--------------------

Every row of the specification is run and met, and every part is built. What follows is not built,
not met or left out of the figures.

- The project's row frames_energy is missed: the model gives 1.964 pJ on the frames against 1.95 pJ,
  because writes to consecutive addresses flip both bits of a predecoder group 0.625 times a write,
  at GROUP_BOTH_PJ. signoff/pending holds it with its attempts.
- The model charges one GROUP_BOTH_PJ whichever group's two bits flip. In the model bench's
  sequence run the macro drew 0.309 pJ more than a steady read of 0x8080 where both bits of
  addr[1:0] flipped (3 after 0) and 0.233 pJ more where both bits of addr[3:2] flipped (15 after 3),
  so the model reads the first 8.40% low.

- The read column, the write driver, the output stage, the wordline driver and the predecoder are
  drawn and extracted, and all but the output stage are simulated in the macro benches. The output
  stage's drawn rails and latch nodes miss the energy, code access and power-down rows
  (doc/failures.rst), so it stays schematic there until it is drawn again. The control, the
  header, the read path and coding cells, the truncation cells and the input latches are schematic
  with no wire load, and the select bus and the clk wire are not drawn. The macro has no assembled
  layout or LEF.
- The clock's shortest phases and the held clock were not found: ``make clock`` is built, but its
  runs did not fit in this release's work.
- The macro has no Liberty view. Its timing and energy view is the model.
- The model's energy figures are measured at tt only, and write energy is not modelled. Nor is a
  change of d in a read, which cost about 0.08 pJ a bit in a read right after a write in a run of
  the model bench's compared cycles at tt outside CI. Its ready follows the sequencer's RTL with no
  clock-to-ready delay.
- The built column types do not suit the project's own frames, on which a map with no type-1 column
  would read 0.33 fewer non-probable bits a word and the best map 1.16 fewer.
- The power-down current leaves out the 12 clock buffers that the flow adds to the sequencer, which
  switch in power-down while clk runs.
- The kit has no Liberty at 125 C or 1.98 V, so the sequencer's flow is timed at 100 C and 1.60 V
  (slow) and -40 C and 1.95 V (fast).
- The move of the sequencer's clock gate to the kit's integrated cell had no design review of its own.
- The code-1 sample margin at the latch input is held at the five sign-off corners. At fs with
  1.98 V and -40 C, a crossing outside the sign-off, the worst of 30 samples was 0.092 ns in a run
  of the column bench on commit d7476e2, below 0.15 ns. doc/failures.rst gives the changes tried.
- The truncation bench runs in code 1 at tt and ff_1v98_125 only. No bench sets truncate back to 0
  and reads back the truncated bits, which the cells keep.
- The model's DECODE_PJ is measured on a byte that discharges four of its seven decoded columns. On a
  byte that discharges none (0x7F, stored as 0x00) the energy_code bench gave 0.108 pJ, so the
  model's code-1 figures can read low by up to 0.004 pJ for each decoded byte.
- When sample opens onto an output latch that holds the other value, a decoded bit's latch input
  dips while the decoder charges the latch node, to 0.41 V at sf_1v62_m40 in the column bench of
  the CI run of commit fa6bcfa, and q follows later. The rw_code access figures include that delay,
  but no row bounds the dip.
- No row measures the latch input margin of a truncated bit in code 0. Its series cut adds about
  85 ps from sn to the latch input at ss in a deck of one byte's decode path run while the decoders
  were designed, against 0.759 ns of margin at sn there.
- CI took 264 CPU-minutes in the run of commit fda0ecd against the project's budget of 130, which
  stays open in signoff/pending.
- The frame and stream figures are the model's. No transistor run reads the frames or the streams,
  and no standard-cell register file was run here for comparison.
- The header's sizing figures (peak current, drop, leakage and ramp) come from runs of the header
  with its loads outside signoff, as its comments give them.
