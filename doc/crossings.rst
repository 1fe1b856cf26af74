Crossings
=========

The sign-off corners pair slow MOS with slow passives, cold and at 3.0 V, and
fast MOS with fast passives, hot and at 3.6 V. The specification's ranges
also allow the crossings below, which CI leaves out. ``make crossings`` runs
each block's shortest bench once at every crossing through
``signoff sim benches/crossings.toml BENCH --corner NAME --samples 0 -j 1``
and writes build/crossings/summary.txt. The figures here come from one such
run of commit 12cd76d, with section_hiq extracted (its vref antenna diode
included) and every other block on its schematic. The response, overload and
brown-out benches each run the trim search at 27 C and 3.3 V on the
crossing's process and passives, then measure at the crossing's own supply
and temperature.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS, passives, supply, temperature
   * - fast_low_supply
     - ff, bcs, 3.0 V, 105 C
   * - slow_hot
     - ss, wcs, 3.0 V, 105 C
   * - slow_fast_passives
     - ss, bcs, 3.0 V, -40 C
   * - fast_slow_passives
     - ff, wcs, 3.6 V, 105 C
   * - fast_cold
     - ff, bcs, 3.6 V, -40 C

Results
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bias start-up error
     - Op-amp GBW, Cin
     - Idd, offset (no mismatch)
     - Code, edge, ripple
     - Phase margin A / B
     - Overload, brown-out recovery
   * - fast_low_supply
     - 3e-5 %
     - 11.65 MHz, 0.65 pF
     - not measured (stalls, below)
     - 13, 19.88 kHz, 0.511 dB
     - 83.1 / 66.2 deg
     - 276.8, 375.1 us
   * - slow_hot
     - 4e-5 %
     - 7.33 MHz, 0.59 pF
     - not measured (stalls, below)
     - 1, 19.88 kHz, 0.508 dB
     - 85.1 / 70.2 deg
     - 277.5, 375.5 us
   * - slow_fast_passives
     - 4e-5 %
     - 13.77 MHz, 0.64 pF
     - 240 uA, -0.014 mV
     - 13, 20.39 kHz, 0.506 dB
     - 86.0 / 66.7 deg
     - 270.0, 363.4 us
   * - fast_slow_passives
     - 4e-6 %
     - 7.35 MHz, 0.62 pF
     - not measured (stalls, below)
     - 1, 19.93 kHz, 0.507 dB
     - 85.5 / 71.1 deg
     - 297.5, 376.4 us
   * - fast_cold
     - 2e-5 %
     - 13.95 MHz, 0.67 pF
     - 235 uA, -0.016 mV
     - 13, 20.40 kHz, 0.509 dB
     - 86.8 / 67.7 deg
     - 290.3, 366.6 us

The overload and brown-out benches print the code that their own search
picked, and it is the response bench's code at every crossing: 13 where the
MOS and passives are fast, 1 where the passives are slow. Every figure in the
table meets its row. The edge stays within 19.88 to 20.45 kHz over the four
supply and temperature points of each crossing.

Two figures miss a budget or an own row. The op-amp's open-loop GBW with
section B's load falls to 7.3 MHz at slow_hot and fast_slow_passives, against
8 MHz, where wcs passives raise Cc. The loops still show 70 deg of phase
margin there and the edge and ripple hold. The own row trim_q_move reads
0.411 % at fast_low_supply and fast_cold against 0.4 %, because both share
the fast process and passives of the sign-off fast corner, where it stands
open in signoff/pending.

The dc bench does not finish at the three crossings at 105 C, so its idle
current and offset there are not measured in this run. Each of the three
runs was ended after 15 to 18 minutes with its transient stuck 3.29 us into
the supply ramp. The cause is the kit's dantenna model on vref, whose current
steps at a reverse bias of 3 nVt, and the dc bench's tight truncation error
limit (trtol=1, kept for the bias start-up over the mismatch set at typ)
cannot step over it. The design notes give the analysis (Antenna diode
stalls the dc bench at 105 C). This stays a listed miss of the crossings.
Every other bench runs through at every crossing, and CI runs the dc bench
at typ only, where a separate run finished all 100 samples.

Supply rejection
----------------

The tables above come from commit 12cd76d, before the control block made
vdd_sw, and were not rerun for the present circuit. The psrr bench, which
``make crossings`` now runs too, was run at every crossing on commit 2c8c598
with section_hiq extracted (``signoff sim benches/crossings.toml psrr
--corner NAME --samples 0 -j 1``). Every crossing meets both rows with at
least 7 dB of margin in band.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - psrr_band (limit -50 dB)
     - psrr_high (limit -40 dB)
   * - fast_low_supply
     - 13
     - -57.8 dB
     - -54.7 dB
   * - slow_hot
     - 1
     - -62.4 dB
     - -54.9 dB
   * - slow_fast_passives
     - 13
     - -59.4 dB
     - -55.1 dB
   * - fast_slow_passives
     - 1
     - -58.0 dB
     - -55.4 dB
   * - fast_cold
     - 13
     - -57.0 dB
     - -55.7 dB

The in-band worst case sits at 20 kHz, where section B's peak lifts what
reaches x, and the high range's at 1.9 MHz, where the ib lines carry it.
The trim_q_move figure at fast_low_supply and fast_cold is that of the
sign-off fast corner (0.366 % in .ci/run on 695557c, section_hiq extracted), because
the trim sweep runs at 27 C and 3.3 V on the same process and passives.

The first cut's operating point failed at ss MOS, bcs passives, 3.0 V and
-40 C with code 15. A noise run at slow_fast_passives with code 15 (the
noise deck with its trim pins set high, run by hand) converged through gmin
stepping with the bias live, so no fallback to a transient operating point
occurred.
