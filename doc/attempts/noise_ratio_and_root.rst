Noise attempt 2: the C1/C2 ratio and the resistor root
======================================================

An MFB section with given f0, Q and gain has two resistor solutions for each
C1/C2 ratio, and the ratio itself is free above a minimum of 4 Q^2 (1 + k).
A smaller ratio in section B frees capacitance for section A, and the other
root trades R2 against R1 and R3. This attempt moved section B to its 5 %
ratio margin, with the freed units in section A, and separately took the
larger-R2 root of both sections at the as-built units.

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
     - Root
     - Output noise
   * - as built
     - 34 + 8
     - 224 + 3
     - smaller R2
     - 122.2 uVrms
   * - ratio_at_margin
     - 44 + 10
     - 212 + 3
     - smaller R2
     - 122.9 uVrms
   * - larger_r2_root
     - 34 + 8
     - 224 + 3
     - larger R2
     - 163.8 uVrms

Neither change helps. The ratio at its margin reads 0.7 uVrms more than
as built, and the larger-R2 root 41.6 uVrms more.
