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
