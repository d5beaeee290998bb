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

The table below records one run of ``make crossings`` with every bench at every crossing. It is
written by ``benches/crossings.py`` from the run logs and is not edited by hand. Every run is listed,
and a failed run stays in the table with its reasons.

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
     - 22
     - pass
   * - hold
     - ff_1v62_125 (ff, 1.62 V, 125 C)
     - snm_mv = 519.2 to 638.9, sigma 25.7
     - hold_margin = 498.8724 mV (at least 150), met
     - schematic
     - 20
     - pass
   * - hold
     - ff_1v98_m40 (ff, 1.98 V, -40 C)
     - snm_mv = 639.1 to 784.1, sigma 29
     - hold_margin = 613.8782 mV (at least 150), met
     - schematic
     - 21
     - pass
   * - hold
     - tt_1v62_m40 (tt, 1.62 V, -40 C)
     - snm_mv = 579.1 to 700.7, sigma 23.1
     - hold_margin = 558.5054 mV (at least 150), met
     - schematic
     - 21
     - pass
   * - hold
     - tt_1v62_125 (tt, 1.62 V, 125 C)
     - snm_mv = 555.2 to 666.1, sigma 24.5
     - hold_margin = 536.4454 mV (at least 150), met
     - schematic
     - 20
     - pass
   * - decoder
     - ss_1v62_125 (ss, 1.62 V, 125 C)
     - wrong_lines = 0; rwl_delay_ns = 0.245
     - decoder_select = 0 (at most 0), met
     - schematic
     - 11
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
     - 10
     - pass
   * - decoder
     - tt_1v80_m40 (tt, 1.80 V, -40 C)
     - wrong_lines = 0; rwl_delay_ns = 0.17
     - decoder_select = 0 (at most 0), met
     - schematic
     - 9
     - pass
   * - decoder
     - tt_1v80_125 (tt, 1.80 V, 125 C)
     - wrong_lines = 0; rwl_delay_ns = 0.175
     - decoder_select = 0 (at most 0), met
     - schematic
     - 9
     - pass
   * - column
     - ss_1v62_125 (ss, 1.62 V, 125 C)
     - write_one_ns = 0.1582 to 0.2406, sigma 0.0172; write_zero_ns = 0.3034 to 0.3875, sigma 0.021; write_ns = 0.3034 to 0.3875, sigma 0.021; write_margin_ns = 4.7066 to 4.8159, sigma 0.0256; read_ns = 0.5166 to 0.6287, sigma 0.0263; sample_margin_ns = 0.6529 to 0.7821, sigma 0.0343; probable_trips = 0
     - column_sample_margin = 0.6529 ns (at least 0), met; column_probable_trips = 0 (at most 0), met; column_write_margin = 4.7066 ns (at least 0), met
     - extracted read_column, schematic of the other cells
     - 221
     - pass
   * - column
     - ff_1v62_125 (ff, 1.62 V, 125 C)
     - write_one_ns = 0.0988 to 0.1564, sigma 0.0124; write_zero_ns = 0.1738 to 0.2457, sigma 0.0156; write_ns = 0.1738 to 0.2457, sigma 0.0156; write_margin_ns = 4.8211 to 4.8837, sigma 0.0161; read_ns = 0.3287 to 0.3903, sigma 0.0158; sample_margin_ns = 0.523 to 0.6106, sigma 0.0222; probable_trips = 0
     - column_sample_margin = 0.523 ns (at least 0), met; column_probable_trips = 0 (at most 0), met; column_write_margin = 4.8211 ns (at least 0), met
     - extracted read_column, schematic of the other cells
     - 225
     - pass
   * - column
     - ff_1v98_m40 (ff, 1.98 V, -40 C)
     - write_one_ns = 0.0522 to 0.0978, sigma 0.00922; write_zero_ns = 0.1012 to 0.1313, sigma 0.00801; write_ns = 0.1012 to 0.1313, sigma 0.00801; write_margin_ns = 4.9382 to 4.9834, sigma 0.0106; read_ns = 0.2259 to 0.2633, sigma 0.00948; sample_margin_ns = 0.2788 to 0.3238, sigma 0.0125; probable_trips = 0
     - column_sample_margin = 0.2788 ns (at least 0), met; column_probable_trips = 0 (at most 0), met; column_write_margin = 4.9382 ns (at least 0), met
     - extracted read_column, schematic of the other cells
     - 408
     - pass
   * - column
     - tt_1v80_m40 (tt, 1.80 V, -40 C)
     - write_one_ns = 0.0839 to 0.1506, sigma 0.0154; write_zero_ns = 0.1396 to 0.1845, sigma 0.0111; write_ns = 0.1396 to 0.1845, sigma 0.0111; write_margin_ns = 4.8859 to 4.9633, sigma 0.0167; read_ns = 0.3157 to 0.3769, sigma 0.014; sample_margin_ns = 0.4024 to 0.4847, sigma 0.023; probable_trips = 0
     - column_sample_margin = 0.4024 ns (at least 0), met; column_probable_trips = 0 (at most 0), met; column_write_margin = 4.8859 ns (at least 0), met
     - extracted read_column, schematic of the other cells
     - 273
     - pass
   * - column
     - tt_1v80_125 (tt, 1.80 V, 125 C)
     - write_one_ns = 0.1044 to 0.1525, sigma 0.00894; write_zero_ns = 0.2045 to 0.2604, sigma 0.0152; write_ns = 0.2045 to 0.2604, sigma 0.0152; write_margin_ns = 4.811 to 4.8849, sigma 0.0177; read_ns = 0.3516 to 0.414, sigma 0.0148; sample_margin_ns = 0.4622 to 0.5384, sigma 0.0177; probable_trips = 0
     - column_sample_margin = 0.4622 ns (at least 0), met; column_probable_trips = 0 (at most 0), met; column_write_margin = 4.811 ns (at least 0), met
     - extracted read_column, schematic of the other cells
     - 256
     - pass
   * - sleep
     - ss_1v62_125 (ss, 1.62 V, 125 C)
     - 646 figures, not all printed by signoff
     - wakeup_time = 13.557 ns (at most 20), met; retention = 256 (at least 256), met; powerdown_floor = -92.93055 mV (at least -200), met
     - extracted read_column, schematic of the other cells
     - 172
     - pass
   * - sleep
     - ff_1v62_125 (ff, 1.62 V, 125 C)
     - 646 figures, not all printed by signoff
     - wakeup_time = 12.665 ns (at most 20), met; retention = 256 (at least 256), met; powerdown_floor = -39.63601 mV (at least -200), met
     - extracted read_column, schematic of the other cells
     - 225
     - pass
   * - sleep
     - ff_1v98_m40 (ff, 1.98 V, -40 C)
     - 646 figures, not all printed by signoff
     - wakeup_time = 12.123 ns (at most 20), met; retention = 256 (at least 256), met; powerdown_floor = -27.54051 mV (at least -200), met
     - extracted read_column, schematic of the other cells
     - 299
     - pass
   * - sleep
     - tt_1v80_m40 (tt, 1.80 V, -40 C)
     - 646 figures, not all printed by signoff
     - wakeup_time = 12.554 ns (at most 20), met; retention = 256 (at least 256), met; powerdown_floor = -60.60142 mV (at least -200), met
     - extracted read_column, schematic of the other cells
     - 225
     - pass
   * - sleep
     - tt_1v80_125 (tt, 1.80 V, 125 C)
     - 646 figures, not all printed by signoff
     - wakeup_time = 12.622 ns (at most 20), met; retention = 256 (at least 256), met; powerdown_floor = -53.47944 mV (at least -200), met
     - extracted read_column, schematic of the other cells
     - 203
     - pass

20 runs, 0 failed, 20 with a CPU time, 44.3 CPU-minutes in all.

.. end of the written table
