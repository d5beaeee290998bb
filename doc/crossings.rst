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
   * - fs_1v98_m40
     - fs_1v98_125
     - 1.98
     - -40
     - fast-slow process, high supply, cold, column bench only

The column takes ``fs_1v98_m40`` besides the five crossings of every bench, because its sample margin
is smallest there, where the pfets are fast and the nfets slow.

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

The table below records one run of every bench at every crossing on commit 77de463, made by naming
the run logs of ``make crossings`` to make, five at a time, and then running
``benches/crossings.py`` as ``make crossings`` does. It is written by that script from the run logs
and is not edited by hand. Every run is listed, and a failed run stays in the table with its
reasons.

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
     - 23
     - pass
   * - hold
     - ff_1v62_125 (ff, 1.62 V, 125 C)
     - snm_mv = 519.2 to 638.9, sigma 25.7
     - hold_margin = 498.8724 mV (at least 150), met
     - schematic
     - 23
     - pass
   * - hold
     - ff_1v98_m40 (ff, 1.98 V, -40 C)
     - snm_mv = 639.1 to 784.1, sigma 29
     - hold_margin = 613.8782 mV (at least 150), met
     - schematic
     - 24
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
     - 23
     - pass
   * - decoder
     - ss_1v62_125 (ss, 1.62 V, 125 C)
     - wrong_lines = 0; rwl_delay_ns = 0.435
     - decoder_select = 0 (at most 0), met
     - schematic
     - 18
     - pass
   * - decoder
     - ff_1v62_125 (ff, 1.62 V, 125 C)
     - wrong_lines = 0; rwl_delay_ns = 0.32
     - decoder_select = 0 (at most 0), met
     - schematic
     - 13
     - pass
   * - decoder
     - ff_1v98_m40 (ff, 1.98 V, -40 C)
     - wrong_lines = 0; rwl_delay_ns = 0.235
     - decoder_select = 0 (at most 0), met
     - schematic
     - 21
     - pass
   * - decoder
     - tt_1v80_m40 (tt, 1.80 V, -40 C)
     - wrong_lines = 0; rwl_delay_ns = 0.305
     - decoder_select = 0 (at most 0), met
     - schematic
     - 22
     - pass
   * - decoder
     - tt_1v80_125 (tt, 1.80 V, 125 C)
     - wrong_lines = 0; rwl_delay_ns = 0.315
     - decoder_select = 0 (at most 0), met
     - schematic
     - 21
     - pass
   * - column
     - ss_1v62_125 (ss, 1.62 V, 125 C)
     - write_one_ns = 0.1637 to 0.2239, sigma 0.0132; write_zero_ns = 0.2802 to 0.3641, sigma 0.0255; write_ns = 0.2802 to 0.3641, sigma 0.0255; write_margin_ns = 4.8908 to 5.0383, sigma 0.0353; read_ns = 0.4507 to 0.5134, sigma 0.017; sample_margin_ns = 0.9262 to 1.0628, sigma 0.0311; probable_trips = 0
     - column_sample_margin_nominal = 1.0008 ns (at least 0.15), met; column_sample_margin = 0.9262 ns (at least 0.15), met; column_probable_trips = 0 (at most 0), met; column_write_margin = 4.8908 ns (at least 0), met
     - extracted read_column, schematic of the other cells
     - 407
     - pass
   * - column
     - ff_1v62_125 (ff, 1.62 V, 125 C)
     - write_one_ns = 0.1064 to 0.1345, sigma 0.00702; write_zero_ns = 0.17 to 0.2146, sigma 0.0127; write_ns = 0.17 to 0.2146, sigma 0.0127; write_margin_ns = 4.9253 to 5.0141, sigma 0.0196; read_ns = 0.2862 to 0.3247, sigma 0.0118; sample_margin_ns = 0.6681 to 0.7508, sigma 0.0223; probable_trips = 0
     - column_sample_margin_nominal = 0.705 ns (at least 0.15), met; column_sample_margin = 0.6681 ns (at least 0.15), met; column_probable_trips = 0 (at most 0), met; column_write_margin = 4.9253 ns (at least 0), met
     - extracted read_column, schematic of the other cells
     - 431
     - pass
   * - column
     - ff_1v98_m40 (ff, 1.98 V, -40 C)
     - write_one_ns = 0.0618 to 0.0923, sigma 0.00746; write_zero_ns = 0.1024 to 0.122, sigma 0.00591; write_ns = 0.1024 to 0.122, sigma 0.00591; write_margin_ns = 5.0165 to 5.053, sigma 0.00808; read_ns = 0.1899 to 0.2247, sigma 0.00732; sample_margin_ns = 0.2977 to 0.3637, sigma 0.0197; probable_trips = 0
     - column_sample_margin_nominal = 0.3467 ns (at least 0.15), met; column_sample_margin = 0.2977 ns (at least 0.15), met; column_probable_trips = 0 (at most 0), met; column_write_margin = 5.0165 ns (at least 0), met
     - extracted read_column, schematic of the other cells
     - 625
     - pass
   * - column
     - tt_1v80_m40 (tt, 1.80 V, -40 C)
     - write_one_ns = 0.0883 to 0.1462, sigma 0.0148; write_zero_ns = 0.1241 to 0.1644, sigma 0.00889; write_ns = 0.1241 to 0.1644, sigma 0.00889; write_margin_ns = 5.0274 to 5.0929, sigma 0.0155; read_ns = 0.2834 to 0.3269, sigma 0.011; sample_margin_ns = 0.4953 to 0.5574, sigma 0.0179; probable_trips = 0
     - column_sample_margin_nominal = 0.4995 ns (at least 0.15), met; column_sample_margin = 0.4953 ns (at least 0.15), met; column_probable_trips = 0 (at most 0), met; column_write_margin = 5.0274 ns (at least 0), met
     - extracted read_column, schematic of the other cells
     - 470
     - pass
   * - column
     - tt_1v80_125 (tt, 1.80 V, 125 C)
     - write_one_ns = 0.105 to 0.15, sigma 0.00966; write_zero_ns = 0.1877 to 0.2451, sigma 0.0174; write_ns = 0.1877 to 0.2451, sigma 0.0174; write_margin_ns = 4.9344 to 5.0227, sigma 0.0206; read_ns = 0.3041 to 0.344, sigma 0.0127; sample_margin_ns = 0.5924 to 0.6672, sigma 0.0209; probable_trips = 0
     - column_sample_margin_nominal = 0.6505 ns (at least 0.15), met; column_sample_margin = 0.5924 ns (at least 0.15), met; column_probable_trips = 0 (at most 0), met; column_write_margin = 4.9344 ns (at least 0), met
     - extracted read_column, schematic of the other cells
     - 441
     - pass
   * - column
     - fs_1v98_m40 (fs, 1.98 V, -40 C)
     - write_one_ns = 0.0952 to 0.124, sigma 0.00738; write_zero_ns = 0.1355 to 0.1725, sigma 0.00922; write_ns = 0.1355 to 0.1725, sigma 0.00922; write_margin_ns = 4.9499 to 5.0296, sigma 0.0187; read_ns = 0.2512 to 0.2855, sigma 0.00838; sample_margin_ns = 0.2959 to 0.3471, sigma 0.0145; probable_trips = 0
     - column_sample_margin_nominal = 0.3357 ns (at least 0.15), met; column_sample_margin = 0.2959 ns (at least 0.15), met; column_probable_trips = 0 (at most 0), met; column_write_margin = 4.9499 ns (at least 0), met
     - extracted read_column, schematic of the other cells
     - 489
     - pass
   * - sleep
     - ss_1v62_125 (ss, 1.62 V, 125 C)
     - 651 figures, not all printed by signoff
     - wakeup_time = 13.707 ns (at most 20), met; retention = 256 (at least 256), met; powerdown_floor = -103.1207 mV (at least -200), met; vdd_dip = 0.504707 % (at most 5), met
     - extracted read_column, schematic of the other cells
     - 469
     - pass
   * - sleep
     - ff_1v62_125 (ff, 1.62 V, 125 C)
     - 651 figures, not all printed by signoff
     - wakeup_time = 12.851 ns (at most 20), met; retention = 256 (at least 256), met; powerdown_floor = -105.125 mV (at least -200), met; vdd_dip = 0.6947033 % (at most 5), met
     - extracted read_column, schematic of the other cells
     - 469
     - pass
   * - sleep
     - ff_1v98_m40 (ff, 1.98 V, -40 C)
     - 651 figures, not all printed by signoff
     - wakeup_time = 12.132 ns (at most 20), met; retention = 256 (at least 256), met; powerdown_floor = -93.43461 mV (at least -200), met; vdd_dip = 1.437963 % (at most 5), met
     - extracted read_column, schematic of the other cells
     - 513
     - pass
   * - sleep
     - tt_1v80_m40 (tt, 1.80 V, -40 C)
     - 651 figures, not all printed by signoff
     - wakeup_time = 12.651 ns (at most 20), met; retention = 256 (at least 256), met; powerdown_floor = -83.96026 mV (at least -200), met; vdd_dip = 1.027345 % (at most 5), met
     - extracted read_column, schematic of the other cells
     - 460
     - pass
   * - sleep
     - tt_1v80_125 (tt, 1.80 V, 125 C)
     - 651 figures, not all printed by signoff
     - wakeup_time = 12.813 ns (at most 20), met; retention = 256 (at least 256), met; powerdown_floor = -112.0978 mV (at least -200), met; vdd_dip = 0.7391141 % (at most 5), met
     - extracted read_column, schematic of the other cells
     - 419
     - pass

21 runs, 0 failed, 21 with a CPU time, 90.0 CPU-minutes in all.

.. end of the written table
