Design failures
===============

Each failure met while designing the blocks, with its cause and its fix. Block figures come from
small ngspice decks of one block at one corner, run outside signoff.

Isolation NOR leakage
---------------------

The clamp pfet of data_out's isolation NOR, first 1.26/0.15 um, leaked 116 nA per bit in power-down at
ff 1.98 V 125 C, 1.9 uA for sixteen bits against the 1 uA budget of clamps and isolation. It was made
1.68/0.25 um, which leaks 0.065 nA. Sample to q at ss 1.62 V -40 C grew from 441 to 449 ps.

Slow data_out
-------------

The first data_out, with minimum devices and 0.84 um NOR pfets, took 581 ps from sample to a rising
type-1 q at ss 1.62 V -40 C against a 0.6 ns budget. The sn inverter pfet and the latch's input pfet
were widened to 0.84 um, the latch inverter nfet to 0.6 um and the NOR pfets to 1.26 um, which gave 441 ps.

Sense trip point when cold
--------------------------

A wider sense pfet (up to 3 um) or a longer nfet (up to 1 um) did not raise the skewed inverter's trip
point above 0.42 to 0.49 of vddp at 1.62 V -40 C, because both devices work near threshold there. The
plain 1.26/0.42 um inverter was kept, since rwl to sn is 374 ps at that corner against the 1.0 ns budget.

Stuck read and write pulses
---------------------------

In the first control netlist two internal nodes of the pulse logic shared one name, so the read and
write pulses did not end at the falling edge. Each node was given its own name, and the decoder bench
then showed one pulse on exactly the addressed line at each edge.

Precharge ahead of the wordline
-------------------------------

pchb first fell straight from the falling clock while the selected rwl was still high, so precharge
fought the read stack. pchb now falls four stages after read_pulse, one of them slow, so every rwl and
the sample pulse are low before the precharge opens.

Late sample pulse
-----------------

The first delay from read_pulse to sample was longer than the high phase allows at ss 1.62 V -40 C.
It is now set by long-channel inverters, sized to cover the slowest rbl fall and sense trip with
0.3 ns to spare. Read pulse to sample is 1.11 ns at tt and 1.67 ns at ss in the control deck.

Header leakage at minimum length
--------------------------------

At l = 0.15 um the header pfet leaks about 0.17 uA per um of width at ff 1.98 V 125 C, far above the
4 uA budget for a header of 1500 um. At l = 0.25 um it leaks about 5 pA per um.

Header width without a model bin
--------------------------------

A single header pfet of w = 1500 um lies outside the kit's model bins. The header is 150 fingers of
w = 10 um, l = 0.25 um, written with m on the kit device.

Break-before-make order
-----------------------

The first header driver let the discharge nfet and the header conduct together for a moment at
release. The discharge gate is now a NOR of enable and a sense of the header gate,
and the header gate a NAND of enable and the inverted discharge gate, so each turns on only once
the other is off.

Inrush on release
-----------------

With a fast header gate, vdd dipped 8.3 % at the bench supply of 1 ohm and 1 nH when vddp was charged.
The gate is now pulled down through a two-nfet stack that sets its ramp, which gave a 4.48 % dip at
tt in the header deck, and vddp still reaches 95 % of vdd in 2.81 ns at ss.

Sequencer netlist without pin directions
----------------------------------------

Yosys's write_spice, run without the Liberty read as a library, guessed the standard cells' pin order.
The sequencer's SPICE netlist is now written by synth/spice_netlist.py from the kit's own subcircuit
headers, by pin name.

Write data setup
----------------

With the rw bench's inputs valid only from 0.5 ns before each rising edge, the first write at
ss 1.62 V -40 C stored the old data in every column, and 128 of 144 read bits were wrong. The d
latches open only while clk is low and the latched we is high, so a late we leaves them closed
through the edge. A deck of control and one write_driver at that corner stored the new data with a
setup of 0.75 ns and not with 0.5 ns. The specified setup is 1.0 ns for every input, and rw drives
the inputs at exactly that limit.

Periphery nodes below ground in power-down
------------------------------------------

When the header turned off and the discharge emptied vddp, the vddp-domain nodes that sit low lost
their drivers, since those drivers' gates fall with vddp. The gates that they drive then coupled them
below vss. At ss_1v62_m40 on the schematic pchb reached -0.71 V, sn -0.37 V, sample -0.28 V and
read_pulse -0.24 V, forward-biasing junctions next to the array. The header now brings out its
discharge gate, which is on the vdd domain and high exactly while vddp is discharged, and control
holds pchb, read_pulse, write_pulse and sample at vss from it. data_out holds sn at vss while clamp is
high. The sleep bench prints the lowest of these nodes in power-down as floor_mv, which was -111 mV
(pchb, at the falling edge that turns the header off) in a `signoff sim` run at ss_1v62_m40 on the
schematic, and -115 mV at sf_1v62_m40 on the extracted column.

Read energy window
------------------

The energy bench measured two repeated reads of a word whose window ran to 1 ns before the next edge,
and the next cycle was a write. The write's inputs (we and d) change 1 ns after the last read's edge,
inside that window, so their drivers' charge was counted as read energy. That bench printed 1.02 pJ
for 0x8080 and 2.50 pJ for 0x7F7F at tt on the schematic. The bench now presets five words with 0, 4,
8, 12 and 16 non-probable bits and measures the middle one of three reads of each, so that no input
moves inside the window. A `signoff sim` run at tt on the extracted column gave 0.898 pJ for 0x8080
and 3.210 pJ for 0x7F7F (ratio 0.28).

Slow start of the macro benches
-------------------------------

The macro benches first set their contents by .ic and solved an operating point. Without uic, ngspice
clears the row of every .ic node against every node of the circuit at each Newton iteration, which
took most of each run (13.9 CPU-minutes for energy and 12.9 for sleep at tt). The benches now start
with uic and KLU, with vdd set on both sides of the 1 nH feed so that the supply does not ring, and
each counts the storage nodes that no longer hold their contents at the first clock edge
(start_errors). Any such node voids every figure of the run. With the extracted column, an energy run
at tt then took 4.2 CPU-minutes and a sleep run at sf_1v62_m40 4.6.

Block supply that KLU could not start
-------------------------------------

The model bench's block run first fed every block, the sequencer included, from a supply of its own,
which left the macro's vdd pin joined to nothing but the 1 nH feed. With uic, the .ic on that node
needs a diagonal matrix entry that an inductor alone does not make, so KLU stopped with "out of
memory" before the first step. The sequencer and its buffers stay on the vdd pin, and their energy is
measured on the feed.

Model energy sampled one access late
------------------------------------

The first testbench that the model bench writes for the model printed each read's energy half a
cycle after setting that read's inputs, before the edge that samples them, so it printed the access
before. The reads after a write then failed their word check. Each access now waits for its own edge,
and the energy and q are read 4 ns after it.

Corner figures lost in Icarus
-----------------------------

The model first looked its corner figures up with a function of string arguments as a parameter
default. Icarus returned the default for every corner, and aborted on an equality of strings of
different lengths. The lookup takes 128-bit vectors, one line a figure and corner.

Model read results out of order
-------------------------------

The model first scheduled each read's q with fork and join_none inside an automatic task. Icarus shares
the task's arguments between the forked processes, so every pending read landed with the last call's
word. q is now set by a delayed nonblocking assignment of the launch number and word, which also lets
power-down drop a pending read.

Sequencer left unknown by a reset from time zero
------------------------------------------------

A testbench that declares rst_n as 0 gives the RTL's asynchronous reset no falling edge, so ready and
header_enable stayed unknown until the first clock edge reached the flops, while the kit's gate-level
cells reset on the level. Every testbench of the project drives rst_n from x to 0.

Frame files read short
----------------------

Icarus's $readmemh stops at a token that is not hex, leaves the rest of the memory unknown and exits
with status 0, and it cuts a word wider than 16 bits to its low bits with only a warning. The
bit-statistics testbench checks each line itself and requires as many words loaded as listed, so
a garbled or empty frame file fails.

Flow timing report read without its slack
-----------------------------------------

The first parser of the flow's timing report skipped lines without a slack, so a path whose slack
line was lost passed unseen. A unit test on a cut report caught it. Every path must now end in a
slack line.

Column refused by extraction
----------------------------

After the sense pfet was narrowed to 0.84 um in the schematic, the layout script still drew it at
1.26 um, so LVS failed on its width and no extraction was made. The layout device is now drawn at
0.84 um.

rbl split by the split keeper
-----------------------------

The split keeper's narrower pfet gate no longer reached the poly strap, and its source li no longer
reached the vddp li, so LVS found rbl in two pieces. The strap was extended to -1.8 um and the vddp
li to -2.4 um.

Keeper strength claimed from the wrong comparison
-------------------------------------------------

The split keeper's comment first said that it was within 7% of the l = 1.0 keeper. A DC comparison of
the two at the five corners gave up to 18% more current, and the comment now gives that figure.

Keeper via fault no longer applied
----------------------------------

The keeper_gate_via patch was written against the old layout script and did not apply to the
redrawn column, so the faults check could not run it. It was made again against the new script.

Bitcells flipped by a coarse time step
--------------------------------------

With the 300 um header and the 4 pF vdd decap, the sleep bench at ff_1v98_125 crossed the vddp ramp
at wake-up in 0.4 ns steps under its 1 ns step limit and flipped 24 bitcells whose wordlines stayed
low. The bench now holds the step to 0.1 ns through power-down entry and wake-up with a source that
only sets breakpoints, and no bit flips.

Type-map fault no longer applied
--------------------------------

Once the polarity stage was wired for each column type, the type_map_off_by_one patch no longer
matched the top netlist. It was made again by changing the type map in a copy and running
cells/top_netlist.py.

CI over its CPU budget
----------------------

With the 300 um header and 4 pF on vdd, vdd moves with every load pulse behind the benches' 1 nH
feed, and the macro benches took about 40% more CPU time than in the first release (the energy bench
at tt 350 s against 253 s with the first release's 41 pF). 8 pF gave 352 s, and a 16 ohm damping
device in series with the 4 pF 314 s. The CI run of commit 1dfe97d took 147 CPU minutes against a
budget of 130. Running at most four simulations at once in place of seven did not help (155 CPU
minutes in the CI run of commit ff0409f), because a run costs the same CPU time either way, and it
was taken back. The budget stays open in signoff/pending.

MSB writes lost at ss with the coding on the latch node
-------------------------------------------------------

The first write coding hung the select nand on the MSB's write data latch node. The added load slowed
that node, and writes of the MSB columns failed at ss_1v62_m40 within the write window. The MSB is
now latched in code_select beside the data with the same input delay, and the nand hangs on the
latch's complement (stored_b), so the latch node keeps the write driver's light load.

Read energy per bit raised by a series truncation gate
------------------------------------------------------

A first read decoder put a gate in series with every column's output path for truncation, and
read_energy_bit rose to 0.1276 pJ against 0.12 pJ at tt. Truncation moved into the select gates of
the five truncated columns, which turned both mux gates off, and the bit slope came back under its
budget. Those select gates were replaced later for their decoding energy (below).

Mode pins read as unknown in the model
--------------------------------------

The model first checked code and truncate with $isunknown on a concatenation of the pins, which
Icarus returned as 1 with both pins driven. Each pin is now tested on its own.

Model parameter cut short
-------------------------

The corner_figure argument of the model was too short to carry FIXED_TRUNCATED_PJ, which came out
truncated to a wrong value. The argument was widened to 256 bits.

Truncated read bitlines raised at wake-up
-----------------------------------------

With the rbl hold gate of the truncated columns on truncate_on, the truncation bench at tt saw those
rbls rise to 107 mV while vddp ramped at wake-up, against 50 mV. truncate_on rises behind vddp, and
the sense outputs, held low by the clamp, keep the keepers on until ready. Moving the precharge
transfer gate's pfet onto truncate alone did not change it (108 mV). With the hold gate driven from
truncate through two inverters on vdd, so that it is on before the wake-up starts, the figure was
28 mV at tt and 44 mV at ff_1v98_125, where the keepers still fought the hold until ready rose. The
sense output clamp of the truncated columns is now released while truncate is high, so their sn
rises with vddp and turns the keeper off, and the figure at ff_1v98_125 fell to 22 mV (16 mV at tt, and 25 mV at fs_1v98_125, which no row holds).

Decoding energy over its budget
-------------------------------

The first decoders cost 0.155 pJ for each byte read with MSB 0 at tt in the energy_code bench,
against 0.12 pJ. In a copy of that deck with each block on a supply of its own, read_decode took
0.063 pJ, read_code 0.060 pJ and the truncated columns' select gates 0.031 pJ. A deck of one byte's
decode path showed two causes besides the select swing itself. select_b rose one stage before
select fell, so in the precharge each decoder joined its sn complement to sn through its invert and
plain nfets. The four select rails of each byte's truncated columns also switched in every decoding,
and turned their plain gate off one stage late. Each decoder now inverts sn with a stack gated by
select and select_b, which has no such path, and the truncated columns sit on the byte's select
rails with only their pass devices cut. decode_energy came to 0.105 pJ.

Decoder variants not kept
-------------------------

These were tried in the one-byte deck on the way and dropped. A series transfer gate as the
truncation cut saved energy, but the rising read_data of a truncated bit crossed two transfer gates,
65 to 145 ps at ss. A truncated pass nfet gated through a static nfet had its gate at vdd less a
threshold, and the code-0 path took 100 ps at ss. Smaller select drivers saved 0.001 to 0.003 pJ
and slowed a decoded 1 by 18 to 50 ps. A six-transistor XOR with the select rails as pass sources
took 0.126 pJ and was 60 ps slower, because read_data rose from select, two stages after the MSB's
sn. sn next to read_data in the inverting stacks added 0.011 to 0.023 pJ of decoding.

Floating truncation cut node
----------------------------

While truncated, the node between a truncated column's sn and its pass nfet floated, and the fall of
select_b coupled it 0.23 V below vss at every decoded read. A hold nfet on the truncated columns'
latch clear keeps it at vss. Its first gate was truncate_on, whose extra load slowed that node at
wake-up and raised the truncated rbl peak in the truncation bench at tt from 106.8 to 119.4 mV, so
the hold was moved to the latch clear.

Code-1 sample margin at fs 1.98 V -40 C
---------------------------------------

The column bench in code 1 meets 0.15 ns at the five sign-off corners, but at fs with 1.98 V and
-40 C, a crossing outside the sign-off, its latch input margin was 0.133 ns without mismatch and
0.092 ns in the worst of 30 samples, on the design of commit d7476e2. Three changes were run there
without mismatch and not kept. Lengthening the sample delay's nfet stage from l = 2 to 3 um gave
0.397 ns there but added 0.61 ns at ss_1v62_m40, where the code-1 access of 2.84 ns would pass its
3 ns limit. The nfet stage at 2.6 um with the pfet stages at 0.65 um gave 0.142 ns, and the pfet
stages alone at 0.65 um -0.351 ns. The chain slows at that crossing about half as much as at ss in
every variant, so it cannot buy the margin there without the access at ss. Widening read_code's
nand nfets from 0.84 to 1.26 um gave 0.147 ns. The miss stays open at that crossing.

Late d latch on a write after a read
------------------------------------

With the drawn write drivers extracted, rw and rw_code at ss_1v62_m40 wrote wrong words into rows 3
and 5. The d latches open in the low phase only when we_latched is high, so in a write that follows
a read they open once we has passed the input latch. The extracted data_gate and data_gate_b rails
add about 1.2 fF a slice each, and the control's data gate driver then opened the latches 0.17 ns
after the rising edge and closed them 0.82 ns after it, when d_delayed was already moving back after
the hold time. A probe of the first write of rw_code at ss (outside signoff, on the netlist of that
run) showed the latch node left at the old value. The data gate stack was widened from 0.84 to
1.68 um, its closing pfet from 0.84 to 3 um and the data_gate inverter from 1 and 2 um to 3 and 4 um,
and the same probe then opened the latches 0.12 ns before the edge, closed them 0.47 ns after it and
wrote the new value.

Output stage wiring in the macro
--------------------------------

The first drawn output stage is one column wide and 14.25 um tall, with its latch, its isolation NOR
in a vdd well of its own and its q pull-downs stacked downward. Its extraction puts 1.1 and 1.3 fF a
slice on the sample and sample_b rails, 4.2 fF on clamp, 3.0 fF on the latch node and 4.0 fF on its
complement, which runs the whole height to the NOR. With it in the macro, sample and sample_b swing
about 40 fF more in every read, and read_energy_probable at tt rose from 0.608 to 0.769 pJ against
0.70 pJ, read_energy_bit from 0.1199 to 0.1235 pJ and decode_energy from 0.108 to 0.141 pJ. At
ss_1v62_m40 the code access rose from 2.82 to 3.53 ns against 3 ns: when sample opens onto a latch
that holds the other value, the heavier latch node takes read_data down and the decoder's minimum
stack must charge both back. The sleep bench there found three q bits high after power-down entry
and no wake-up time, from the slower clamp. A wider sample_b inverter in control gained 0.13 ns but
left pchb high after the column bench's last read at ss and sf, a wider read_decode stack gained
0.01 ns and cost 0.011 pJ of decoding, and moving read_data's track away from the latch node took its
wiring only from 1.39 to 1.35 fF, so all three were reverted. The macro benches keep the output
stage's schematic until the slice is drawn again with short latch nodes and lighter rails.

Predecoder wiring in the macro
------------------------------

The first drawn predecoder stacks its four line gates in four rows of 4.22 um, so its address inputs
and their complements run as metal2 tracks over most of its 16.88 um height, and its extraction
gives 31.4 fF of wiring. Three of them in the macro raised the model bench's GROUP_PJ at tt from
0.106 to 0.171 pJ and FIXED_PJ from 0.616 to 0.634 pJ, and the frames energy, in which nearly every
read changes the low address group, from 1.862 to 1.958 pJ against the 1.95 pJ budget. With the
predecoders' schematic in place of their extraction, and the wordline drivers still extracted, the
sleep bench at tt kept only 223 of 256 bits through power-down, where the extracted predecoders keep
all of them, so the wake-up order of the row decoder is sensitive to the predecoders' delay and was
not probed further. The extracted predecoders stay in the macro. Once the block run kept the header
and charged each read from 1.2 ns before its own edge (below), GROUP_PJ came to 0.158 pJ and the
frames energy to 1.915 pJ, within its budget.

Shipped model figures out of date
---------------------------------

The tt energy figures in model/chroma_lb_corners.svh stayed those of the block run of commit d7476e2
after the write drivers, wordline drivers and predecoders were drawn and control's data gate and
sample_b drivers were changed. The model bench handed the figures that it measured to the model as
overrides, so the figures that ship were never compared with the macro, and its compared reads held
no change of address or we in their windows. On a line written after release and read back with
address changes, each read charged from 1.2 ns before its own edge, the model as shipped read the
first read after the writes 22.8% low (2.087 against 2.703 pJ) in the model bench at tt outside CI,
and its figures were up to 47% off the block run (GROUP_PJ 0.0906 against 0.1713 pJ). The tt figures
are now those of the block run of the present design, the row model_figures_current holds them within
0.5% of it, and the row model_energy_shipped compares the model as shipped on that line. There the
worst read was the first after the writes, 14.9% low, since the model then had no term for the
switch from a write to a read (below).

Model reads after a write and reads that lower q bits
-----------------------------------------------------

The model charged a read the same whatever access came before it, and one OUTPUT_PJ for a q bit that
rose or fell. On reads charged from 1.2 ns before their own edge, with inputs moving 1 ns before
it, the macro drew 0.1 to 0.4 pJ more than the model on a read right after a write, so the probable
word read right after the writes of a line came out 21.3% low, and reads of 0x8080 right after
0x7F7F came out 15.7% high. With the model bench's sequence run extended by such reads, the model
as it shipped then missed the reads right after a write by up to 17.96% (0.805 against 0.981 pJ) and
the probable word after its complement by up to 16.49%, in a run of the sequence deck at tt outside
CI. Runs of the block netlist outside CI at tt found two causes. In a read
right after a write, control drew about 0.2 pJ more than in a read after a read, from the change of
we that the model bench's compared reads had left in the write's window. And the block run left the
header out, and with it the 4 pF decoupling of the vdd pin and the driver of discharge. There a read
that lowered fourteen q bits drew 0.14 pJ more than the same read with the header kept, which agreed
with the whole macro within 0.01 pJ. The header now stays in the block run on the vdd pin.
The model has RISE_PJ and FALL_PJ for a q bit that rises or falls and TURN_PJ for a read right after
a write, each from its own read of the block run, and every run of the model bench moves inputs 1 ns
before their edge and charges a read from 1.2 ns before its own edge. The rows
model_energy_after_write and model_energy_after_complement hold the cases. A first block run moved
the lowered word to an address whose two groups each flipped both bits, which cost 0.13 pJ more than
the single-bit changes that GROUP_PJ is measured on, and gave FALL_PJ 0.031 pJ. The lowered and
raised reads now each flip one address bit in each group.
With the compared reads of the macro run moved into the same window, the two reads right after a
write came out 21% and 25% low, because d fell from the word written to 0 at those reads, and a
change of d costs about 0.08 pJ a bit in a read, where the data latches are open. Those reads now
hold d at the word written, as the sequence run does, and were then within 1.5%.

Model reads whose address change flips both bits of a group
-----------------------------------------------------------

The model charged GROUP_PJ for every predecoder group whose address changed, and the block run
measured it on a change that flips one address bit in each group. A group whose two bits flip
switches both bits' latches and true and complement tracks. With the model bench's sequence run
extended by reads of 0x8080 right after 0x8080, in a run at tt outside CI, the macro drew 0.309 pJ
over a steady read of it (0.608 pJ) for a read at 3 after 0, 0.233 pJ for 15 after 3 and 0.406 to
0.473 pJ where all four bits flipped, against the model's 0.158 and 0.317 pJ. The model as it
shipped then read 3 after 0 16.35% low and 15 after 0 14.41% low. The line's reads had passed,
since their changes that flip both bits of a group all came with heavy words. The model has
GROUP_BOTH_PJ for a group whose two bits flip, 0.2312 pJ from a read at 10 right after 5 in the
block run, and counts an unknown address bit as flipped. The block run's raised read moved from 10
to 6 so that it still flips one bit in each group, which took RISE_PJ from 0.0474 to 0.0468 pJ and
FALL_PJ from 0.0126 to 0.0145 pJ. The rows model_energy_both_groups and model_energy_one_group hold
the cases, and with the mended model the worst of them was 8.40% (3 after 0). Writes to consecutive
addresses flip both bits of a group 0.625 times a write, so the model's mean read on the frames rose
from 1.915 to 1.964 pJ, above the 1.95 pJ of frames_energy, which is open again.
