Crossings
=========

The five corners of the sign-off hold each process at one end of the specification's ranges (1.62 to
1.98 V, -40 to 125 C). The slow and slow-fast processes are run at 1.62 V and -40 C, the fast and
fast-slow processes at 1.98 V and 125 C, and the typical process at 1.8 V and 27 C. The shortest bench
of each block is run once more, outside CI, at the crossings of those pairs that the ranges allow.

The macro contains no resistor or capacitor of the PDK. It is built of nfet_01v8 and pfet_01v8 devices
with plain wire capacitors and the extracted capacitance of the read column, so no passive corner is
crossed with the transistors.

Conditions
----------

A run is named PROCESS_SUPPLY_TEMPERATURE after its condition (``ff_1v98_m40`` is the ff process at
1.98 V and -40 C). Each run takes the models of a corner of the sign-off with the same process and sets
the supply and temperature with ``--at``, which also replaces the fixed condition of the hold row.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 12 46

   * - Run
     - Corner taken
     - Supply (V)
     - Temperature (C)
     - Crossing
   * - ss_1v62_125
     - ss_1v62_m40
     - 1.62
     - 125
     - slow process, low supply, hot
   * - ff_1v62_125
     - ff_1v98_125
     - 1.62
     - 125
     - fast process, low supply, hot
   * - ff_1v98_m40
     - ff_1v98_125
     - 1.98
     - -40
     - fast process, high supply, cold
   * - tt_1v80_m40
     - tt
     - 1.80
     - -40
     - typical, cold
   * - tt_1v80_125
     - tt
     - 1.80
     - 125
     - typical, hot

The hold row is at 1.62 V and 125 C at every corner, so the hold bench takes its typical crossings at
1.62 V (``tt_1v62_m40`` and ``tt_1v62_125``). Note that its ``ss_1v62_125``, ``ff_1v62_125`` and
``tt_1v62_125`` runs repeat conditions that the row already holds in sign-off.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 12 22 66

   * - Bench
     - Configuration
     - Block and netlist
   * - hold
     - signoff/chroma_lb.toml
     - one bitcell, 30 mismatch samples, schematic
   * - decoder
     - signoff/chroma_lb.toml
     - predecoders and wordline drivers, schematic
   * - column
     - signoff/read_column.toml
     - the read column with its control, decoder, write driver and output, 30 mismatch samples,
       extracted read column and schematic of the other blocks
   * - sleep
     - signoff/chroma_lb.toml
     - the whole macro through power-down and wake-up, extracted read column and schematic of the
       other blocks

The figures come from the extracted read column where the bench simulates it (column and sleep) and
from the schematic where it does not (hold and decoder). Note that signoff reports the sleep rows as
met "on the schematic" although those runs simulate the extracted column beside the schematics of the
other blocks, so the Netlist column of the table is read from the netlists that signoff wrote for each
run.

The hold and column rows take 30 mismatch samples at every corner, and the crossings keep them. The
hold figure is the mean less three sigma of the samples, and every column sample must meet its rows.

Running
-------

The runs are made by ``make crossings``, which runs ``make build`` first, runs every bench at its
crossings two at a time, and then writes the table below with ``benches/crossings.py``. The command
fails when any run fails, and the table is written either way. Each run leaves its log in
``build/crossings/BENCH/RUN.log`` and its ngspice folders under ``build/crossings/BENCH/RUN``. A single
run is made by naming its log, for example ``make build/crossings/decoder/ss_1v62_125.log``.

A run passes when signoff exits with status 0, every figure is read, every row of the bench is met, the
log holds the CPU time, and the condition is confirmed in each ngspice folder. The condition is
confirmed by the deck's title, its corner include, its last ``.temp`` and ``vdd`` lines, the analysis
temperature in the ngspice log, and the supply that the log shows, either at the operating point of
each source tied to vdd or as the sleep bench's own measure (``level``). A missing log, a log cut
short, an unread line, a crash or a run at another condition fails. CPU time is the user and system
time of signoff and its ngspice runs, recorded in the log by GNU time.

Results
-------

The table is written by ``benches/crossings.py`` from the run logs and is not edited by hand. Every
run is listed, and failed runs stay in the table with their reasons.

.. the table below is written by benches/crossings.py

.. list-table::
   :header-rows: 1
   :widths: 7 14 20 24 14 6 15

   * - Bench
     - Run
     - Figures
     - Rows
     - Netlist
     - CPU (s)
     - Verdict
   * - hold
     - ss_1v62_125 (ss, 1.62 V, 125 C)
     - snm_mv = 586.5 to 683.7, sigma 23
     - hold_margin = 569.1812 mV (at least 150), met
     - schematic
     - 26
     - pass
   * - hold
     - ff_1v62_125 (ff, 1.62 V, 125 C)
     - snm_mv = 519.2 to 638.9, sigma 25.7
     - hold_margin = 498.8724 mV (at least 150), met
     - schematic
     - 24
     - pass
   * - hold
     - ff_1v98_m40 (ff, 1.98 V, -40 C)
     - snm_mv = 639.1 to 784.1, sigma 29
     - hold_margin = 613.8782 mV (at least 150), met
     - schematic
     - 25
     - pass
   * - hold
     - tt_1v62_m40 (tt, 1.62 V, -40 C)
     - snm_mv = 579.1 to 700.7, sigma 23.1
     - hold_margin = 558.5054 mV (at least 150), met
     - schematic
     - 23
     - pass
   * - hold
     - tt_1v62_125 (tt, 1.62 V, 125 C)
     - snm_mv = 555.2 to 666.1, sigma 24.5
     - hold_margin = 536.4454 mV (at least 150), met
     - schematic
     - 22
     - pass
   * - decoder
     - ss_1v62_125 (ss, 1.62 V, 125 C)
     - wrong_lines = 0; rwl_delay_ns = 0.245
     - decoder_select = 0 (at most 0), met
     - schematic
     - 13
     - pass
   * - decoder
     - ff_1v62_125 (ff, 1.62 V, 125 C)
     - wrong_lines = 0; rwl_delay_ns = 0.18
     - decoder_select = 0 (at most 0), met
     - schematic
     - 9
     - pass
   * - decoder
     - ff_1v98_m40 (ff, 1.98 V, -40 C)
     - wrong_lines = 0; rwl_delay_ns = 0.12
     - decoder_select = 0 (at most 0), met
     - schematic
     - 17
     - pass
   * - decoder
     - tt_1v80_m40 (tt, 1.80 V, -40 C)
     - wrong_lines = 0; rwl_delay_ns = 0.17
     - decoder_select = 0 (at most 0), met
     - schematic
     - 17
     - pass
   * - decoder
     - tt_1v80_125 (tt, 1.80 V, 125 C)
     - wrong_lines = 0; rwl_delay_ns = 0.175
     - decoder_select = 0 (at most 0), met
     - schematic
     - 15
     - pass
   * - column
     - ss_1v62_125 (ss, 1.62 V, 125 C)
     -
     -
     -
     -
     - not run; build/crossings/column/ss_1v62_125.log is missing, so the run was not made
   * - column
     - ff_1v62_125 (ff, 1.62 V, 125 C)
     -
     -
     -
     -
     - not run; build/crossings/column/ff_1v62_125.log is missing, so the run was not made
   * - column
     - ff_1v98_m40 (ff, 1.98 V, -40 C)
     -
     -
     -
     -
     - not run; build/crossings/column/ff_1v98_m40.log is missing, so the run was not made
   * - column
     - tt_1v80_m40 (tt, 1.80 V, -40 C)
     -
     -
     -
     -
     - not run; build/crossings/column/tt_1v80_m40.log is missing, so the run was not made
   * - column
     - tt_1v80_125 (tt, 1.80 V, 125 C)
     -
     -
     -
     -
     - not run; build/crossings/column/tt_1v80_125.log is missing, so the run was not made
   * - sleep
     - ss_1v62_125 (ss, 1.62 V, 125 C)
     - 646 figures, not all printed by signoff
     - wakeup_time = 13.557 ns (at most 20), met; retention = 256 (at least 256), met
     - extracted read_column, schematic of the other cells
     - 192
     - pass
   * - sleep
     - ff_1v62_125 (ff, 1.62 V, 125 C)
     - 646 figures, not all printed by signoff
     - wakeup_time = 12.665 ns (at most 20), met; retention = 256 (at least 256), met
     - extracted read_column, schematic of the other cells
     - 197
     - pass
   * - sleep
     - ff_1v98_m40 (ff, 1.98 V, -40 C)
     - 646 figures, not all printed by signoff
     - wakeup_time = 12.123 ns (at most 20), met; retention = 256 (at least 256), met
     - extracted read_column, schematic of the other cells
     - 265
     - pass
   * - sleep
     - tt_1v80_m40 (tt, 1.80 V, -40 C)
     - 646 figures, not all printed by signoff
     - wakeup_time = 12.554 ns (at most 20), met; retention = 256 (at least 256), met
     - extracted read_column, schematic of the other cells
     - 211
     - pass
   * - sleep
     - tt_1v80_125 (tt, 1.80 V, 125 C)
     - 646 figures, not all printed by signoff
     - wakeup_time = 12.622 ns (at most 20), met; retention = 256 (at least 256), met
     - extracted read_column, schematic of the other cells
     - 204
     - pass

.. end of the written table
