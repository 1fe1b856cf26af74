Offset over 100 mismatch samples
================================

The untrimmed output offset of Venquad is read by the dc bench after its supply ramp,
as the mean of vout minus vref from 1.0 to 1.2 ms. CI judges the offset row on 40
mismatch samples at typ. This record extends the same bench to 100 samples, so a
sample that fails to converge or an offset that drifts with the larger set shows up
outside CI. It is written by ``benches/dc_samples.py``, and a new run replaces it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Samples with an offset
     - 100 of 100
   * - Offset sigma
     - 1.273 mV
   * - Offset mean
     - 0.084 mV
   * - Smallest and largest offset
     - -3.557 and 3.238 mV
   * - Offset sigma in signoff's own row
     - 1.273 mV

Failed samples
--------------

Every sample ran to the end of its transient and printed an offset.

Run
---

The figures come from ``signoff sim signoff/venquad.toml dc --corner typ --samples 100 -j 3 --out build/dc_samples``
at typ (tt, 3.3 V, 27 C), with section_hiq extracted from its layout and the other blocks on their schematics.
The bench is ``benches/dc.sp`` of commit b25379e in a tree at commit 5e90e6c. Sample N is drawn with ``.option seed=N``, as in CI,
and the run took 16 minutes on three cores.
