Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. They worked concrete cases on paper, in Python and
on ideal-element decks. A second reading of the plan added cases C1 to C3. Each
fault below was shown on a failing case before the plan was changed. The last
column names what covers it now, and says so plainly where nothing does yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - vref behind 10 kohm with C1A and C1B returned to vss reaches vout with
       a gain of 31 at 20 kHz and adds 27 to 29 uVrms, which takes the noise
       to the 80 uV limit.
     - likely misses noise
     - C1A and C1B return to vref, which is the signal ground and is driven
       from at most 100 ohm. Benches use vdd/2 behind 100 ohm.
     - noise bench, which prints the vref source's own share (vref_uvrms)
   * - R2
     - Q of B at +3 % with f0 of B 1 % low gives 0.83 dB of ripple. Q of A was
       not budgeted, and any absolute gain error enters the ripple one for one.
     - margin risk
     - Systematic allocations at every corner (Q of A 2 %, Q of B 1.5 %,
       f0 skew 0.5 %, DC gain 0.03 dB, GBW residual 0.05 dB) and mismatch
       sigma of 0.3 % per resistor and 0.1 % per capacitor.
     - ripple and ripple_mismatch rows; model_ripple at every corner; the
       10,000-draw model budget (doc/mismatch_budget.rst, make
       mismatch-budget)
   * - R3
     - C1B/C2B of 66.7 is under 4Q^2(1 + kB) = 67.2, so no real resistors
       exist, and the larger-R2B root gives 83 uV of noise by itself.
     - blocks section B
     - C2B of 3 units and C1B of 226 units (ratio 75.3), the smaller-R2B root,
       and a design script that fails below a 5 % ratio margin.
     - tests/test_design.py (margin, both roots in both orders)
   * - R4
     - A trim search with alterparam and reset was thought to redraw every
       mismatch sample.
     - checked, holds
     - With the header's ``.option seed`` a reset keeps the draw. The search
       uses alter only, repeats its first code at the end, and repeats the
       chosen code in a second ngspice run with the same header.
     - response bench, which exits 1 when either repeat moves the edge
   * - R5
     - Cc is cap_cmim and reads 0.9x at bcs while the 5 pF load does not, so
       55 deg at typ becomes about 53 deg at fast.
     - likely misses stability
     - Target 58 deg at typ and 55 deg at every corner.
     - stability rows at every corner; the crossings run (doc/crossings.rst)
       read 66 to 87 deg, including ss MOS with bcs passives
   * - R6
     - A one-unit C2B fault moves the ripple by under 0.1 dB with units of
       1 pF or less.
     - fault may escape
     - C2B of three units, so one extra unit is +33 % (units are now
       0.88 pF, see R9).
     - fault c2b_four_units in signoff/section_hiq.toml, caught by hiq_peak
       (7.76 dB against 8.7 to 9.3 dB), and the same patch in
       signoff/venquad.toml, caught by model_ripple
   * - R7
     - The edge row holds at four supply and temperature crossings, while the
       search measured only at the corner's own point.
     - margin risk
     - The search runs at 27 C and 3.3 V, and the measurement at the point
       that signoff gives each run.
     - edge row, four values a corner
   * - R8
     - A 1 V step from vref overshoots 18 % and clips at 3.0 V.
     - bench fault
     - The step runs from vref - 0.5 V to vref + 0.5 V.
     - function bench
   * - C1
     - A reversed t[3:0] bus passes every row, since the search settles on
       codes 0, 6 and 15, which read the same reversed.
     - fault may escape
     - The response bench measures the edge at all 16 codes at 27 C and
       3.3 V and prints the worst step against the step that R(code)
       predicts. Any reversal makes a step go the wrong way.
     - trim_steps row (own); tests/test_cells.py checks that each section
       wires bit k to t_k and tb_k
   * - C2
     - A start-up error taken against the bias's own final value reads 0 %
       for a bias that never starts.
     - fault may escape
     - The startup bench takes the live-state currents from an operating
       point forced onto the conducting state and fails when either the
       20 us value or the final value is off by more than 5 %.
     - startup row; fault open_startup_branch in signoff/venquad.toml
   * - C3
     - R1B, R2B and R3B drawn only interdigitated sit one and two pitches
       apart, while the specification asks for a common-centroid rppd array.
     - misses the specification
     - One row of units in a mirrored order (r3 r2 r1 r1 r2 r3) in which the
       three resistors and their segments share one centroid, with a dummy at
       each end.
     - layout/rules.py (spread 0.00 um on section_hiq) and its tests

Review of the first cut and the resized plan
--------------------------------------------

The first cut was measured on the schematic and the plan was read again, once
before and once after the MIM change. Each case below was shown on a run or a
nodal model before the plan was changed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R9
     - The kit's DRC deck counts MIM over a layout (MIM.gR, 174,800 um^2),
       and the first cut's section_hiq alone held 572,500 um^2.
     - blocks the drawn core
     - Units of 24.2 x 24.2 um, 42 in A and 227 in B, Cc of 5.8 pF, 165,281
       um^2 in all against a budget of 169,500 um^2. The noise row goes the
       out-of-reach way (122.2 uVrms on the schematic, three attempts).
     - design/sections.py fails above the budget (tests/test_design.py);
       drc of section_hiq; design/noise_attempts.py
   * - R10
     - Trim segments at the section input and op-amp output carry the full
       signal, so their capacitance moves Q with the code (steps 47 % off)
       and closed switches set THD.
     - margin risk on edge and THD
     - Segments at x with the smallest nearest, switches a sixteenth (B) and
       a thirty-second (A) of the first cut's width.
     - trim_steps, trim_f0_split and trim_q_move rows (trim_q_move open at
       fast, 0.411 %); thd at the worst code (code 3, -79.5 dB at slow)
   * - R11
     - The trim range was used up at both passive extremes.
     - margin risk on edge
     - A base of 23 units and a step of one unit (3.39 %), code centre 6.5.
     - trim_code row (1 to 14): codes 1, 6 and 13 at slow, typ and fast
   * - R12
     - A 12 to 35 kHz search sweep cannot measure codes far from the target
       at the slow and fast corners.
     - bench fault
     - The search sweeps 10 to 40 kHz and the rows 10 Hz to 100 kHz, both at
       400 points a decade.
     - response bench at every corner
   * - R13
     - A 50-point sweep read the edge 0.4 % low.
     - margin hidden
     - As R12.
     - tests/test_measure.py: an exact Chebyshev on both bench grids gives
       the edge within 0.05 %
   * - R14
     - Q of A 9 % and Q of B 4.7 % high at typ, from the switches, the
       op-amp's input capacitance and rppd's capacitance.
     - margin risk on ripple and settling
     - Predistortion from the dominant poles of the simulated sections
       (design/fit_sections.py), redone on the extracted section_hiq.
     - section_q row (at most 0.5 %, so a 1 % error in either section
       fails): 0.06 % at typ
   * - R15
     - The operating point at ss MOS, bcs passives, 3.0 V, -40 C and code
       15 fell back to a transient one, and only a supply current above 1 uA
       guarded it.
     - bench fault
     - Every bench checks that both op-amps' ib diodes conduct, and the
       decks with an operating point give the bias a nodeset.
     - crossings run (doc/crossings.rst)
   * - R16
     - Switch leakage into x reaches the output through R2.
     - margin risk on offset at 105 C
     - Switches 16 and 32 times narrower than the first cut's.
     - dc bench at fast (0.042 mV without mismatch, against 0.5 mV)
   * - R17
     - The resized plan's own example filled MIM.gR before any dummy, and an
       11.6 pF Cc in one square breaks MIM.g.
     - blocks drc
     - No dummy ring, Cc in two 44 x 44 um devices.
     - design script total; drc of section_hiq
   * - R18
     - Switches held to 0.3 % of R and 0.2 % of f0 and Q cannot meet both.
     - plan rows unmeetable
     - Bounds of 0.3 % on the f0 split and 0.4 % on Q across codes 1 to 14.
     - trim_f0_split and trim_q_move rows
   * - R19
     - The noise row is specified on the schematic while the rows run on the
       extracted core.
     - record accuracy
     - Both figures are kept.
     - noise bench, README
   * - R20
     - C2B centred in the array lengthens y and out.
     - low
     - C2B sits at the array's right edge, next to the op-amp; y runs on the
       lowest channel track and is crossed only by the drops of vref, vss,
       vdd and out.
     - layout/section_hiq.py

Review of the model
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R21
     - Half of each resistor's body capacitance at each end put the model's
       gain at 20 kHz 0.084 dB below the transistors at typ, a third of the
       0.3 dB row.
     - margin risk on the model row
     - Each resistor enters the nodal equations as an RC line to first order
       (C/3 at each end, -C/6 across), 0.02 dB at every corner.
     - model row at typ, slow and fast; tests/test_model.py (nodal equations
       against the section polynomials)
   * - R22
     - The C2B fault failed only transistor rows, while the specification asks
       that one planted circuit fault moves a figure of the model.
     - misses the specification
     - The model reads C2B's unit count from the section netlist, and the
       fault patch runs in signoff/venquad.toml against model_ripple.
     - fault c2b_four_units in signoff/venquad.toml (model ripple 1.52 to
       1.57 dB at the three corners in the faults check of make signoff);
       tests/test_model.py (a fourth unit takes the model's ripple above
       0.8 dB)

