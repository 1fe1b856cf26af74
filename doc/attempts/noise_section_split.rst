Noise attempt 1: the capacitance split between the sections
============================================================

The filter's MIM is capped by the kit's recommended total per chip, so the
only free choice at a fixed total is how it is shared between section A and
section B. This attempt moved units between the sections at the same total
and then filled the last of the budget. The resistors were designed afresh
for each split by design/sections.py, predistorted for the finite op-amp but
not refitted from transistor runs.

Each figure is the output noise from 10 Hz to 20 kHz of the noise bench, read
on the schematic at typ by ``build/venv/bin/python3 design/noise_attempts.py``
(``signoff sim signoff/venquad.toml noise --corner typ --samples 0
--schematic`` in a copy of the project for each variant), run on the design
of commit 86bf8fd.

.. list-table::
   :header-rows: 1

   * - Variant
     - Section A units (C1 + C2)
     - Section B units (C1 + C2)
     - MIM as drawn
     - Output noise
   * - as built (16 % in A)
     - 34 + 8
     - 224 + 3
     - 165,281 um^2
     - 122.2 uVrms
   * - split_11_percent (12 % in A)
     - 26 + 6
     - 234 + 3
     - 165,281 um^2
     - 124.3 uVrms
   * - split_19_percent (19 % in A)
     - 42 + 10
     - 214 + 3
     - 165,281 um^2
     - 122.5 uVrms
   * - budget_filled
     - 35 + 8
     - 230 + 3
     - 169,381 um^2
     - 121.0 uVrms

The as-built split sits on a flat optimum, and the whole remaining budget
buys 1.2 uVrms. The best figure, 121.0 uVrms, is far from the 80 uVrms of
the specification's noise row.
