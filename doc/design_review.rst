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


Review of the drawn core and of the plan for the whole filter
-------------------------------------------------------------

The landed design was measured again with section_hiq drawn: the kit's DRC
decks run directly on its GDS, its extracted netlist, the operating points,
swing, supply rejection and leakage on the schematic, and a fresh-machine
run of CI. The plan for power-down, supply rejection and the whole filter
drawn was then read and worked on copies of the netlists. A reading of the
landed fresh-machine set-up, and of the power-down and supply-rejection plan
against it, added R38 to R46. Cases that a later stage answers stay open here
with that stage named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R23
     - The kit's antenna deck fails section_hiq with 48 errors each on
       Ant.b_Metal5, Ant.b_TopMetal1 and Ant.b_TopMetal2: C1B's bottom
       plates put 148,573 um^2 of Metal5 on vref against 408 um^2 of the
       pair's gate. signoff runs no antenna rules.
     - blocks tape-out DRC
     - A kit antenna diode on every gate net that reaches a large plate, and
       the kit's antenna deck run on every drawn GDS.
     - ``make rules`` runs the kit's antenna deck and reads 0 Ant.* items on
       section_hiq with its vref dantenna (see R40); the 'tool:' row in
       signoff/pending stays, because signoff runs no antenna rules
   * - R24
     - section_hiq is 862.4 x 445.4 um with 38 % of its box empty, y runs
       235 um, pins sit 29 um inside the cell, and the resistor row's ring
       is open along one side.
     - area and margin
     - Compact floorplan with y at most 60 um, pins on the boundary and
       closed rings.
     - open: the whole-filter layout stage
   * - R25
     - With vref quiet, vdd reaches vout - vref at -27.8 dB near 21 kHz and
       -38.2 dB at 2 MHz (typ, schematic), mostly through the switches'
       n-wells and the trim driver's supply.
     - no row yet
     - Switch n-wells and trim inverters on a filtered vdd_sw, own rows
       psrr_band and psrr_high.
     - psrr bench at every corner (benches/psrr.sp with the searched code,
       vref and vin quiet behind 100 ohm and 1 kohm): psrr_band -60.8,
       -65.4 and -56.5 dB at typ, slow and fast on the schematic of 2c8c598,
       and -57.0 to -62.4 dB at the five crossings (doc/crossings.rst)
   * - R26
     - Near 2 MHz C1B shorts x to vref, so vdd_sw does nothing there, and the
       ib lines' capacitance to vss leaves -39.4 dB.
     - psrr_high missed
     - About 2 pF from each ib line to vdd at its op-amp, ib routed beside
       vdd.
     - psrr_high: M9 (48/10 um, 2.0 pF) in each op-amp, ib wire loads to
       vdd in the top level and ib's riser beside vdd in section_hiq; -55.4,
       -55.7 and -54.9 dB at typ, slow and fast on the schematic of 2c8c598,
       worst near 1.9 MHz
   * - R27
     - An RC of 3 Mohm and 10 pF for vdd_sw leaves -43.1 dB at 20 kHz.
     - psrr_band missed
     - Corner at or under 1.6 kHz at the low-R, low-C corner, judged with
       the repaired bias.
     - psrr_band: vdd_sw from 7.7 Mohm of rhigh and 24 pF of MOS gate
       (1.25 kHz at fast); the bias repaired with 10 um channels in its core
       and sinks, which alone took psrr_band at fast from -50.8 to -56.5 dB
       (the design notes give the split of the terms)
   * - R28
     - Drawn as today, the two sections alone take 0.510 mm^2 before the
       bias, control and straps.
     - area budget broken
     - Per-block budgets from drawn outlines (section_hiq about 0.24 mm^2,
       section_lowq about 0.08 mm^2, bias and control about 0.03 mm^2).
     - open: the whole-filter layout stage
   * - R29
     - On wake-up C1B's charge for vin - vref leaves through R3B into C2B,
       so vout sits at a rail for 38 to 58 us when vin - vref exceeds
       0.3 V.
     - margin on wakeup
     - The powerdown bench, with saturation, sets the figure. The datasheet
       says vout swings rail to rail for about 60 us after en rises.
     - wakeup row at every corner (benches/wakeup.sp with the searched
       code, vin at vref + 0.8, - 0.8 and + 0.33 V): 361.9, 358.9 and
       368.1 us at typ, slow and fast, vout outside vref +- 0.9 V for up to
       108 us; the datasheet's power-down note
   * - R30
     - vdd_sw's capacitor charges through its resistor after the supply
       ramp and reads as shutdown current if taken early.
     - shutdown_current falsely high
     - Read the current at least seven vdd_sw time constants after the ramp.
     - shutdown bench, which measures vdd_sw's time constant in its own run
       (197, 277 and 128 us at typ, slow and fast in .ci/run on 695557c)
       and fails unless the read at 4.9 ms comes at least seven of them
       after the ramp (17.7 at slow)
   * - R31
     - The dc bench stopped with "timestep too small" at vref in 2 of 60
       extra mismatch samples (59 and 92), and its bias check then read a
       stale value and printed an offset of 0.
     - blocks a larger sample set
     - Gear with trtol=1 through the bias start-up (a 100 us ramp and trap
       integration each stopped in other samples), and a bias check that
       fails when the transient stopped early or a measure is missing.
     - dc bench; ``make offset-samples`` ran all 100 samples, sigma
       1.273 mV with the supply-rejection changes in place (1.312 mV with
       the enable, 1.048 mV before it, doc/offset_samples.rst)
   * - R32
     - The op-amp mirror (L = 12 um) and the bias pull-up (100/0.3 um) lie
       outside the HV models' L range.
     - margin of unknown size
     - Every device inside its model's range, with a test over the netlists.
     - tests/test_device_range.py over the xschem netlists, the section and
       top netlists and section_hiq extracted; the mirror is 96/10 um and the
       pull-up ten 0.3/10 um devices in series
   * - R33
     - The model reads section_hiq's schematic while the transistors use the
       extracted core, and its one compared point sits where the error
       changes sign.
     - the model hides a layout effect
     - The model takes x, y and out's capacitance from the extracted netlist,
       with an own row on its worst error from 10 Hz to 25 kHz.
     - open: the model stage on the drawn filter
   * - R34
     - ``make setup`` installed into the system Python, which Debian's own
       python3 refuses (PEP 668).
     - a newcomer cannot start
     - A virtual environment under build/, used by every Python of the
       project.
     - ``make setup`` and ``.ci/run`` on a clean clone with
       PATH=/usr/bin:/bin:/usr/local/bin
   * - R35
     - On a fresh machine pip brought other numpy and scipy releases, the
       designed resistors moved in their 14th digit and the exact design
       check failed CI at once.
     - CI red on a fresh machine
     - Every package pinned in requirements.txt, and a design check with a
       relative tolerance of 1e-9 that names the value that differs most.
     - tests/test_design.py (a value moved by 1e-6 fails and is named, one
       moved by 1e-13 passes, a missing or garbled record fails)
   * - R36
     - The response bench kept every op and ac as a plot of every node,
       1.87 GB in one ngspice at typ, while CI runs eight at once.
     - CI and design runs can be killed
     - Every bench saves only what it reads and destroys each plot once it
       is written out.
     - peak resident size of every bench at typ, before and after, in
       doc/design_notes.rst
   * - R37
     - Shutdown limits of 100 nA at typ and 2 uA at fast sit far above what
       the devices leak, so a bias sink left half on would pass.
     - a weak row hides a fault
     - shutdown_current at most 10 nA at typ and 100 nA at every corner.
     - shutdown_current and shutdown_current_typ (benches/shutdown.sp,
       0.0062 nA at typ and 2.9 nA at fast, extracted section_hiq); the
       ib_line_left_biased fault reads 167 uA at typ
   * - R38
     - The locked noise row gave its attempts as sentences, and signoff reads
       each out_of_reach entry as the path of a record file, so the row read
       as an error and stood in the pending list as a 'tool:' row.
     - the out-of-reach row could not stand at a release
     - The lock names three record files under doc/attempts/, one an
       attempt, each with what changed, its run and its figure. The pending
       row gives the best figure and the reason without 'tool:'.
     - ``signoff run signoff/venquad.toml`` (noise unmet and recorded as out
       of reach, 123.46 uVrms at typ); ``signoff lock``
   * - R39
     - The overload and brown-out decks told the corner by its supply, so at
       fast_low_supply the overload deck ran with the slow corner's code 1
       and read 187.7 us instead of 276.8 us.
     - a crossing reads 32 % optimistic
     - Every bench that runs the trimmed filter takes its code from the
       shared trim search at 27 C and 3.3 V on the run's process and
       passives, and prints the code. No bench tells a corner by its supply.
     - benches/trimmed.py with benches/search.py; overload and brownout at
       fast_low_supply print code 13 (276.78 and 375.12 us); tests in
       tests/test_benches.py
   * - R40
     - The specification asks for the drawn high-Q section clean against the
       kit's DRC deck, and the kit's antenna deck still found R23's 144
       errors on it.
     - the drawn core is not clean
     - A dantenna on vref beside the pair, in the layout and in the
       generated netlist; ``make rules`` runs the kit's antenna deck; a
       planted dropped diode.
     - ``make rules`` (zero Ant.* items); the dropped_vref_diode fault of
       signoff/section_hiq.toml
   * - R41
     - The dc bench stopped with "timestep too small" at vref 14.25 us into
       its ramp in 1 of 60 draws outside the project's seeds.
     - a larger or other seed set blocks the offset row
     - Find what snaps at vref near 0.9 V of supply and run the dc bench
       through 300 samples outside CI.
     - partly: with the enable in place ``signoff sim signoff/venquad.toml dc
       --corner typ --samples 300 -j 5`` ran all 300 samples (sigma
       1.233 mV), while the same bench before the enable stalled in sample
       41 of 120 at vref 14.2 us into the ramp. What snapped there was not
       isolated. The bench still stalls at the three crossings at 105 C on
       vref's dantenna (rerun after the enable and stopped after
       10 minutes; pending row crossings_dc_105c)
   * - R42
     - With en low every filter node drifts to vin with a slowest time
       constant near 490 us (585 us at slow); a bench that raises en after
       0.5 to 1.5 ms wakes from a partly drifted state and reads up to 37 us
       optimistic.
     - wakeup reads optimistic
     - en held low until x of section B is within 1 mV of vin, checked by
       the bench before en rises.
     - wakeup bench, which reads x of section B 10 us before en rises and
       fails unless it lies within 10 mV of vin and moved less than 0.5 mV
       in the last 0.5 ms (switch leakage holds x 3 to 5 mV off vin at fast,
       see the design notes)
   * - R43
     - rhigh at bcs and 105 C is about 0.62 of typical, so 5 Mohm and 20 pF
       for vdd_sw has its corner at 2.45 kHz at fast, not 1.6 kHz.
     - psrr_band missed at fast
     - The RC bound holds at the low-R, low-C corner, hot (about 7.7 Mohm
       with 20 pF).
     - psrr_band at fast (-56.5 dB) and at every crossing; the control
       block's RC, 7.7 Mohm and 24 pF at typ, measures 128 us at fast
   * - R44
     - cells/section_hiq.spice is typed out by design/sections.py and
       checked as text; a diode added by hand would fail that check, and the
       c2b_four_units fault, which regenerates the netlist, would lose it
       and fail LVS before hiq_peak.
     - CI red, a fault no longer caught by its row
     - The diode comes from the generator, and the dropped-diode patch
       changes the generator and the layout script.
     - ``make check-sections``; both faults of signoff/section_hiq.toml
   * - R45
     - Five vdd_sw time constants in one place and seven in another, and a
       pin include that drives en from vdd would drop en in the brown-out
       dip.
     - shutdown_current falsely high; brownout tests the wrong path
     - Seven time constants of the run's own corner everywhere. The pin
       include takes each pin's source level as a parameter, so brownout
       can hold en from its own source.
     - benches/pins.spice (rail and held level for each pin, en with its own
       pulse, tested in tests/test_benches.py); brownout holds en from its
       own source and fails if en falls in the dip; the shutdown read waits
       5 ms after the ramp for the filter's own drift, and the shutdown bench
       measures vdd_sw's time constant and fails if the read comes before
       seven of them
   * - R46
     - One powerdown bench that reads the shutdown current and runs three
       wake-ups is a 15 ms transient, and the planted enable fault would
       rerun it at every corner.
     - CI past its aim
     - shutdown and wakeup as two benches, with the fault on the short one.
     - the shutdown bench (a 5 ms transient of a disabled filter, about 3 s
       at each corner) carries the ib_line_left_biased fault
   * - C4
     - vin held at a rail for 1 ms saturates both op-amps, and the filter
       must come back within the settling budget after the release.
     - margin on recovery
     - Own row overload_recovery, at most 330 us at every corner.
     - overload bench (benches/overload.sp)
   * - C5
     - A 10 us drop of vdd to 0 V stops the bias, and it must restart
       through its start-up branch while the trim pins fall with vdd.
     - margin on recovery
     - Own row brownout_recovery, at most 450 us at every corner, failing
       when the bias is not live at the end.
     - brownout bench (benches/brownout.sp)
