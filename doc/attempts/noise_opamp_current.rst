Noise attempt 3: the op-amps' own noise
=======================================

If the op-amps set a large part of the noise, more current in their input
pairs lowers it at no MIM cost. This attempt doubled the tail current of
both op-amps (MT from 7 to 14 units of 4/2 um), which halves the pair's
thermal noise power, with the capacitors and resistors as built.

Each figure is the output noise from 10 Hz to 20 kHz of the noise bench, read
on the schematic at typ by ``build/venv/bin/python3 design/noise_attempts.py``
(``signoff sim signoff/venquad.toml noise --corner typ --samples 0
--schematic`` in a copy of the project for each variant), run on the design
of commit 86bf8fd.

.. list-table::
   :header-rows: 1

   * - Variant
     - Tail units
     - Output noise
   * - as built
     - 7
     - 122.2 uVrms
   * - tail_doubled
     - 14
     - 121.2 uVrms

The 1.0 uVrms step means that the op-amps add only about 20 uVrms in
quadrature, and 4kTR of the resistors dominates. A nodal model of both
sections needs 630 to 730 pF at the best split to reach 80 uVrms, 2.4 to
2.8 times what the MIM budget allows, so the noise row stays unmet and
recorded as out of reach with its best figure.
