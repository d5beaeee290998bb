# chroma_lb

chroma_lb is a 16-word by 16-bit line buffer hard macro for the chroma samples of a mobile video
decoder, on SKY130 at 1.62 to 1.98 V and -40 to 125 C. Each word holds one Cr byte (bits 15 to 8)
and one Cb byte (bits 7 to 0). The array is made of 8T cells with a decoupled read port, and its read
is data-aware. Each column's read stack is gated so that reading the column's probable value leaves
the precharged read bitline charged. Bits 15 and 7 are type-1 (probable value 1) and the other
fourteen bits are type-0, so reading the probable word 0x8080 discharges no bitline. A PMOS header
gates the periphery in power-down while the array keeps its data on vdd, and a synthesised wake-up
sequencer raises ready a pin-set number of clock cycles after release.

The macro has no feedback amplifier and no self-biased block, so no stability or start-up row
applies to it.

The circuits are SPICE subcircuits on the kit's nfet_01v8 and pfet_01v8, one block a file under
cells/. Every cell is hand-written except cells/control.spice, whose regular latch and gate groups
were first typed out by a script that is not kept, and which is edited as source since. The top
netlist and the array benches are typed out by short scripts, which are committed beside their
output.

## Block diagram

```
              vdd                                                      vdd
               |                                                        |
  pd, rst_n  +-+-----------------+   ready, clamp   +-------------------+-+
  wake_cycles| wake_sequencer    |----------------->| data_out x16        |--> q[15:0]
  clk ------>| (sky130_fd_sc_hd) |---+              | polarity, latch,    |
             +-------------------+   |              | isolation NOR (vdd) |
                                     | header_enable+---------^-----------+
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
                                          | with clamps     |   | bits 15 and 7)        |
                                          +-----------------+   +-----------------------+
```

The array, the isolation NORs, the header and the sequencer are on vdd. The control, decoders, write
drivers, precharge, sense and the polarity stage are on vddp, which the header gates.

## Results

Figures below are from single runs of `signoff sim signoff/chroma_lb.toml BENCH --corner CORNER`
on the schematic, which is every block as transistors with estimated wire loads and the synthesised
sequencer as kit cells. No layout is drawn yet, so no figure comes from an extracted layout. The
limits are the specification's. read_access is held to its limit on the extracted column, so these
schematic figures do not yet sign it off.

| Row | Limit | tt | ss_1v62_m40 | sf_1v62_m40 | ff_1v98_125 | fs_1v98_125 | Bench |
|---|---|---|---|---|---|---|---|
| function_tt, function_corners (bits wrong) | 0 | 0 | 0 | 0 | 0 | 0 | rw |
| read_access, clk to q | at most 5 ns | 1.65 ns | 2.48 ns | 2.27 ns | 1.31 ns | 1.42 ns | rw |
| single_q_edge (extra q edges) | 0 | 0 | 0 | 0 | 0 | 0 | rw |
| read_energy_ratio | at most 0.5 | 0.41 | | | | | energy |
| active_power | at most 0.6 mW | 0.25 mW | | | | | energy |
| wakeup_time | at most 20 ns | 12.6 ns | 13.4 ns | 13.4 ns | 12.3 ns | 12.5 ns | sleep |
| retention (bits) | 256 | 256 | 256 | 256 | 256 | 256 | sleep |
| powerdown_current | at most 30 uA | | | | 2.55 uA | | standby |
| hold_margin, mean minus 3 sigma of 30 samples at 1.62 V, 125 C | at least 150 mV | 536 mV | | 461 mV (CI) | | | hold |
| decoder_select (wrong wordline pulses) | 0 | 0 | 0 (CI) | 0 (CI) | 0 (CI) | 0 (CI) | decoder |

Figures marked CI come from the `make check` run below, which prints only the worst hold margin
over the five corners. For each other row, the worst figure that run printed is the one in the
table.

In the energy run at tt a read of the probable word 0x8080 took 1.02 pJ and a read of its complement
2.50 pJ. The row decoder's rwl delay from the read pulse was 0.17 ns at tt. `make check` runs every
bench at every corner of its rows and prints the verdict and the open items of signoff/pending.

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
the selected read or write wordline is high and the precharge is off. While clk is low every wordline
is low and the read bitlines are precharged. In a read the output latch opens once the sense output
has settled and closes at the falling edge, so q changes once per read.

Power-down is entered at the rising edge at which pd is sampled high. An access launched at the edge
before completes, and an access presented at that edge is ignored, because control latches pd beside
en. ready falls just after the edge, which clamps every wordline and holds q low. The header turns off
at the following falling edge and vddp is discharged to 0 V. Power-down is released at the rising
edge at which pd is sampled low. vddp ramps up and ready rises wake_cycles - 1/2 clock periods later.

## Read column layout

The read column is drawn by layout/read_column.tcl in Magic from the kit's device generators, and
`make layout` writes build/layout/read_column.gds. Sixteen instances of one bitcell are stacked with
row 0 farthest from the periphery, and the precharge, the keeper and the sense inverter sit at the
row 15 end on their own vddp well. The bitcell's two inverters and their access devices are placed
mirror-symmetric about one vertical line, with equal sizes. rbl runs on metal3 over the cell, wbl, wblb and the supplies on metal2, and
the wordlines across the column on metal1.

signoff/read_column.toml holds the column alone. It passes the kit's KLayout DRC deck and Magic's
rules, matches the schematic in LVS, and is extracted with capacitance only. The macro benches
simulate that extraction in all sixteen columns, so the column's wire loads come from it and not
from estimates.

The figures below come from the extracted layout, in a run of
`signoff run signoff/read_column.toml --only drc,lvs,pex` and the netlist that
`signoff extract signoff/read_column.toml read_column` wrote.

| Figure | Value |
|---|---|
| size | 2.65 um by 72.41 um |
| area | 191.9 um2 |
| area per bit | 12.0 um2 |
| bitcell pitch | 2.60 um by 4.22 um |
| extracted rbl capacitance, to every net | 19.6 fF |

![The sense end of the drawn column, rows 15 and 14 above the precharge, keeper and sense stage](doc/read_column.png)

`make pictures` draws doc/read_column.png from the built GDS with layout/picture.py.

## Benches

| Bench | Deck | Prints | CPU time of one run at one corner |
|---|---|---|---|
| rw | benches/rw.sp | bit_errors, access_ns, extra_edges | 15.6 min at tt |
| energy | benches/energy.sp | read_ratio, active_mw, probable_pj, complement_pj | 13.9 min at tt |
| sleep | benches/sleep.sp | wake_ns, bits_retained, q_raised | 12.9 min at tt |
| standby | benches/standby.sp | pd_current_ua | 10.4 min at ff_1v98_125 |
| decoder | benches/decoder.sp | wrong_lines, rwl_delay_ns | 9 s at tt |
| hold | benches/hold.sp, benches/snm.py | snm_mv | 16 s for 30 samples at tt |

The rw time was taken with an earlier input timing (2.0 ns setup, 0.5 ns hold) and no other run on
the machine. About 7 minutes of each macro-level run go to setting up the kit's binned device models
before the transient starts, and each such run holds about 3 GB. With six runs at once, one rw run
took 24 minutes at tt and 33 minutes at sf_1v62_m40.

The rw, energy, sleep and standby decks are typed out by benches/generate.py, and the top netlist
cells/chroma_lb.spice by cells/top_netlist.py. `make generate` writes them again after a change to
either script.

## Continuous integration

`.ci/run` checks that the tools are present and runs `make check`. On a fresh clone with an empty
HOME, on this 8-core machine with six runs at once, it took 2652 s (44 minutes) and ended in
SIGNOFF OPEN, with every failing item on the pending list. The run time is over the 30 minutes aimed
at, mostly because of the model set-up time and the memory of each macro-level run given above.

## Use

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice,
Yosys, Icarus Verilog and the sky130A kit under PDK_ROOT. Only a last line of SIGNOFF PASS from
`signoff run` is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

```
make          # build the sequencer netlist and run the rw bench at typical
make check    # build, run the project's tests, then signoff run and print signoff/pending
```
