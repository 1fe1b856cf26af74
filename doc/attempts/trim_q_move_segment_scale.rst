trim_q_move attempt: unequal trim steps in section A
====================================================

The row holds the spread of either section's Q over codes 1 to 14 to 0.4 %,
swept at 27 C and 3.3 V on the corner's process and passives. Before this
attempt it read 0.364 % at typ, 0.326 % at slow and 0.411 % at fast, and at
fast section A set it: Q of A fell steadily from 0.70805 at code 1 to 0.70516
at code 14. A single-pole op-amp model of the same section moves Q by only
0.03 % over that range, so the fall comes from the transistor-level section
(resistor body capacitance and the switches), and it grows with f0.

Q of an MFB section rises with R1 and falls with R3 at fixed f0 and gain.
So the attempt makes the trim segments of R1 and R2 3 % longer than their
base units and those of R3 3 % shorter, with the base units shortened or
lengthened to keep each resistor at its design value at the centre code
(SEGMENT_SCALE in design/sections.py). R1 and R2 keep their ratio, so the gain
does not move with the code, and R2 R3 keeps its step, so f0 of A keeps its.
A single-pole model of the section with these steps gives Q of A -0.38 % from
code 1 to code 14 (+0.03 % without them), against the +0.41 % above.

Each figure is trim_q_move_pct of the response bench on the schematic
(``signoff sim signoff/venquad.toml response --corner C --samples 0
--schematic``), before and after the change.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - typ
     - 0.364 %
     - 0.349 %
   * - slow
     - 0.326 %
     - 0.318 %
   * - fast
     - 0.411 %
     - 0.388 %

After the change section A spreads by 0.27 % at fast and section B sets the
row. Q of B steps down by about 0.3 % where bit 3 opens (codes 7 to 8), the
largest segment's switch, and section B's switches are drawn, so they were
left as they are. The row is met at every corner with 0.012 % of margin at
fast.

With section_hiq extracted, ``.ci/run`` on commit 695557c reads 0.332, 0.304
and 0.366 % at typ, slow and fast.
