Design review
=============

The plan was read by reviewers who had only the specification and the plan, and who worked concrete
cases through it. A second reading of the plan added four cases (11 to 14), and a reading of the
first whole macro added eight more (15 to 22). Each case that held is
listed below with its fix and the bench or row that covers it. Rows named here are in
``signoff/chroma_lb.toml`` or its locked limits file.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - pd used as the sequencer's reset clamped a read launched just before it and left a write half done.
     - serious
     - pd acts through a rising-edge flop in the sequencer and a latch in control. An access launched at
       the edge before power-down completes, and one presented at the power-down edge is refused. A
       separate asynchronous rst_n puts the macro in power-down at power-up.
     - sleep bench (write and read in the two cycles before the pd edge, write presented at the edge,
       ``retention`` over 256 nodes)
   * - 2
     - The clock in power-down was undefined. A running clock into the sequencer's flops nearly used the
       whole power-down current, and a stopped one left vddp floating instead of at 0 V.
     - serious
     - The sequencer gates its own clock except for the pd flop, and the header discharges vddp to 0 V
       break-before-make.
     - standby bench with clk at 100 MHz (``powerdown_current``), sleep bench at every corner
       (``wakeup_time`` from vddp at 0 V)
   * - 3
     - No row held the keeper against fifteen leaking stacks, so a weak keeper passed while a grey picture
       area would be misread.
     - serious
     - rw starts every row at the complement word and first reads the probable word from one row, so every
       column holds its probable value against fifteen leaking stacks.
     - rw bench at ff_1v98_125 and fs_1v98_125 (``function_corners``)
   * - 4
     - The CPU budget left out the sleep bench's microsecond of power-down.
     - serious
     - The sleep bench stops the bench clock through the quiet microsecond with a 1 ns maximum step, and
       the power-down current comes from a separate 300 ns standby run at the fast corner.
     - CPU time of each bench in the README
   * - 5
     - After release the output latches powered up at random and q showed that word until the first read.
     - moderate
     - The output latches are cleared while ready is low, so q stays 0 from power-down entry to the first
       read after release.
     - sleep bench (any q bit above vdd/2 in that interval voids ``wakeup_time``)
   * - 6
     - The first read after release was of the complement word, which an unprecharged bitline also gives.
     - moderate
     - The first read after release is of 0x807F.
     - sleep bench (``wakeup_time``)
   * - 7
     - rw's addresses left addr[3] untested alone, so a predecoder that ignored it passed.
     - moderate
     - rw writes and reads addresses 0, 1, 2, 4, 8, 13, 14 and 15 over rows that hold the complement word.
     - rw bench (``function_tt``, ``function_corners``)
   * - 8
     - The fixed part of the read energy was under-budgeted, which hid the true read energy ratio.
     - moderate
     - The fixed part is budgeted at 1.25 pJ and the ratio at 0.35. The d latches and the wwl gates stay
       still in read cycles.
     - energy bench (``read_energy_ratio``)
   * - 9
     - The model had no energy for a change of address.
     - moderate
     - The model adds each changed predecoder group's energy.
     - model bench (``model_energy``), not built yet and listed in ``signoff/pending``
   * - 10
     - An output latch open through the whole high phase drove q to the probable value and back at every
       non-probable bit.
     - moderate
     - The output latch opens once sn has settled, from a delay matched to the rbl fall, so q moves once
       a read.
     - rw bench (``single_q_edge``, counting q bits that move twice or move when they should hold)
   * - 11
     - A write presented at the power-down edge raced the fall of ready, and the wwl could get a runt pulse.
     - serious
     - Control latches pd beside en on the same clock and refuses the access itself.
     - sleep bench (``retention``, the ignored write targets the row read first after release)
   * - 12
     - Input setup and hold were neither specified nor simulated, so inputs that moved at the falling edge
       passed every row.
     - moderate
     - The README gives a setup of 1.0 ns and a hold of 0.1 ns for every input, and rw drives each input
       to its value only from setup before to hold after its edge, with the complement outside that
       window.
     - rw bench at every corner (``function_corners``). The model's timing checks are not built yet
       and are listed.
   * - 13
     - The energy model had no term for switching outputs, and its row compared only means.
     - moderate
     - The model is to add an energy per changed output bit and to report the largest error of any word.
     - not built yet, listed in ``signoff/pending`` under the model
   * - 14
     - Half of the sixteen rows were never selected by rw, so a miswired row decoder passed.
     - moderate
     - A decoder bench steps all sixteen addresses for read and write through the top netlist's own
       ``row_decoder`` and fails unless exactly the addressed wordline rises.
     - decoder bench (``decoder_select``) at every corner
   * - 15
     - The macro benches solved an operating point with 512 ``.ic`` nodes, which took most of each run's
       CPU time and left too little room in CI for corners and mismatch.
     - moderate
     - The benches start from their contents with ``uic`` and KLU, with vdd set on both sides of the
       feed inductor, and count the storage nodes that lost their value by the first clock edge. Any
       such node voids every figure of the run.
     - ``start_errors`` in rw, energy, sleep and standby at every corner they run
   * - 16
     - Only the bitcell's hold margin saw mismatch. The read stack against the keeper, the sense trip
       and the sample delay, which is timed by an inverter chain and not by the bitline, were never
       sampled, so the sample margin under mismatch was unknown.
     - serious
     - A column bench holds one read column with control, the row decoder, a write driver and data_out,
       and runs 30 fixed-seed mismatch samples at every corner.
     - column bench (``column_sample_margin`` and the column rows of ``signoff/read_column.toml``)
   * - 17
     - The corners paired slow with cold and fast with hot only, so a block that fails slow and hot or
       fast and cold at low supply was never seen.
     - moderate
     - Each block's shortest bench runs once at the crossings, outside CI.
     - ``make crossings``, recorded in ``doc/crossings.rst``
   * - 18
     - At power-down entry the vddp-domain nodes that sit low were coupled below vss as vddp discharged
       (pchb -0.71 V at ss_1v62_m40), forward-biasing junctions next to the array.
     - moderate
     - control holds pchb, read_pulse, write_pulse and sample at vss from the header's discharge gate,
       and data_out holds sn from clamp.
     - sleep bench at every corner (``floor_mv``, row ``powerdown_floor``)
   * - 19
     - The energy bench's read window took in the next access's input changes, so the read energy and
       its ratio read high.
     - moderate
     - Each read is measured between reads of the same word, for words with 0, 4, 8, 12 and 16
       non-probable bits.
     - energy bench (``read_energy_ratio``, ``read_k*_pj``)
   * - 20
     - control typed out the same input latch eight times, so a fix to one could miss the others.
     - minor
     - The latch is one cell, ``input_latch``, placed eight times.
     - every macro bench
   * - 21
     - Nothing said whether stability or start-up rows apply.
     - minor
     - The README states that the macro has no feedback amplifier and no self-biased block.
     - README
   * - 22
     - The README gave the ports before the results, so a reader looked for the figures after the
       interface details.
     - minor
     - The results table follows the block diagram, ahead of the ports.
     - README

One more case, the clamps fighting a wordline driver, was judged safe. Accesses are qualified by ready
at the rising edge, ready rises only at a falling edge when every wordline is low, and it falls just
after the edge at which pd is sampled high, when control refuses the access.

Second release
--------------

The second-release plan was read by one reviewer who had only the specification and the plan, and
who worked cases by hand from the recorded figures, and a reading of the landed first release on the
transistors added three more. The cases below keep that reading's numbers (11 to 19), which are not
those of the table above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - In code 1 a row holding 0x7F7F (stored 0x0000) read twice would let the open latch take the
       undecoded bits first, because bits 14 to 8 settle two loaded stages after column 15 trips.
     - serious
     - The decoding sits ahead of the latch, the MSB column's sn is buffered to the load of the others,
       and the sample delay covers the decoding.
     - rw_code bench at every corner (``code_function_corners``, ``code_single_q_edge``,
       ``code_read_access``), and ``column_code_sample_margin`` at the latch input in code 1, over 30
       samples at every corner
   * - 12
     - A replica column timing sample left 0.05 to 0.1 ns of nominal margin, less than the replica's
       skew under mismatch.
     - serious
     - No replica. The long-channel delay chain stays, with its margin held at every corner and at fs,
       1.98 V and -40 C.
     - ``column_sample_margin`` (at least 0.15 ns in 30 samples at every corner), and the fs 1.98 V
       -40 C crossing of ``make crossings``
   * - 13
     - With a replica ending the read, nothing closed the latch before the precharged bitlines restored
       sn, so 0x7F7F would read as 0x8080.
     - serious
     - No replica. The latch closes at the falling edge, and pchb falls only after sample has fallen.
     - rw bench (``function_tt``, ``function_corners``, ``single_q_edge``)
   * - 14
     - In code 1 with truncation, reading the truncated bits as the decoded probable value makes the model
       and the macro disagree on every byte below 128.
     - moderate
     - Truncated bits read 0 whatever the code.
     - truncation bench at tt and ff_1v98_125 (``truncation_function``, ``truncation_write_kept``), and
       the model bench, which reads the truncated bits as 0 in its code-1 comparison
   * - 15
     - The frame budgets did not close once the replica and the decoding select swing were counted.
     - moderate
     - No replica, decoding budgeted as its own row, frame budgets of 1.95, 1.75 and 1.35 pJ.
     - ``frames_energy``, ``frames_energy_code`` and ``frames_energy_truncated`` by the model,
       ``decode_energy`` in the energy_code bench, ``model_energy_code``, and the energy rows
       ``read_energy_probable``, ``read_energy_bit`` and ``idle_energy``
   * - 16
     - A truncated rbl left floating leaks up through the off precharge when hot, is restored by the
       keeper and discharges again at the next read.
     - moderate
     - Truncated rbls are held at vss by an nfet switched by truncate.
     - ``truncation_rbl`` in the truncation bench at tt and ff_1v98_125
   * - 17
     - The sequencer's counter clock gate stayed enabled while awake, 0.163 pJ in every cycle.
     - serious
     - The gate is enabled only while the count runs or is still to be cleared.
     - ``idle_energy`` and ``read_energy_probable``, the sequencer bench, reset test and flow
   * - 18
     - pchb rose at every rising edge, so an idle cycle cost 0.23 pJ in control.
     - serious
     - pchb rises only for a read.
     - ``idle_energy``, and the planted fault ``pchb_from_clock``
   * - 19
     - The 41 pF vdd decap was 1.6 times the array and the header 1500 um wide, sized for 10 mA pulses
       where the peak vddp current is 0.8 mA.
     - serious
     - Header and decaps sized from the measured peak current and a vdd dip row.
     - ``vdd_dip`` at every corner, ``wakeup_time``, ``powerdown_current``
