Crossings
=========

The sign-off corners pair slow MOS with slow passives, cold and at 3.0 V, and
fast MOS with fast passives, hot and at 3.6 V. The specification's ranges
also allow the crossings below, which CI leaves out. ``make crossings`` runs
each block's shortest bench once at every crossing through
``signoff sim benches/crossings.toml BENCH --corner NAME --samples 0`` and
writes build/crossings/summary.txt. The figures here come from one such run,
with section_hiq extracted and every other block on its schematic. It ran
before the response bench gained its 10 Tohm shunt and its bisecting search
for mismatch samples; at typ those changes moved the edge by under 1e-5 and
left the other response figures as they were, and the crossings were not
run again. The response bench searches the trim code at 27 C
and 3.3 V on the crossing's process and passives, then measures at the
crossing's own supply and temperature.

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
   * - fast_low_supply
     - 3e-5 %
     - 11.65 MHz, 0.65 pF
     - 317 uA, 0.027 mV
     - 13, 19.88 kHz, 0.513 dB
     - 83.1 / 66.1 deg
   * - slow_hot
     - 4e-5 %
     - 7.33 MHz, 0.59 pF
     - 241 uA, 0.024 mV
     - 1, 19.88 kHz, 0.509 dB
     - 85.1 / 70.2 deg
   * - slow_fast_passives
     - 4e-5 %
     - 13.77 MHz, 0.64 pF
     - 240 uA, -0.014 mV
     - 13, 20.39 kHz, 0.507 dB
     - 86.0 / 66.7 deg
   * - fast_slow_passives
     - 4e-6 %
     - 7.35 MHz, 0.62 pF
     - 234 uA, 0.054 mV
     - 1, 19.93 kHz, 0.509 dB
     - 85.5 / 71.1 deg
   * - fast_cold
     - 2e-5 %
     - 13.95 MHz, 0.67 pF
     - 235 uA, -0.016 mV
     - 13, 20.40 kHz, 0.510 dB
     - 86.8 / 67.7 deg

Every block works at every crossing, and every specification row that these
benches measure is met. The edge stays within 19.87 to 20.45 kHz over the
four supply and temperature points of each crossing.

Two figures miss a budget of the plan, not a row. The op-amp's open-loop
GBW with section B's load falls to 7.3 MHz at slow_hot and
fast_slow_passives, against 8 MHz, where wcs passives raise Cc. The loops
still show 70 deg of phase margin there and the edge and ripple hold. The
own row trim_q_move reads 0.411 % at fast_low_supply and fast_cold against
0.4 %, because both share the fast process and passives of the sign-off fast
corner, where it stands open in signoff/pending. The crossings run exits 1
on those two response runs for that reason alone.

The first cut's operating point failed at ss MOS, bcs passives, 3.0 V and
-40 C with code 15. A noise run at slow_fast_passives with code 15 (the
noise deck with its trim pins set high, run by hand) converged through gmin
stepping with the bias live, so no fallback to a transient operating point
occurred.
