Design notes
============

Each failure met while building Venquad, with its cause and the fix. The
first part covers the resized filter, which keeps within the kit's MIM rule
and carries the drawn section_hiq. The second part keeps the notes of the
first cut that still explain the design. Figures come from block runs on the
schematic made while sizing, at the typical corner, unless a note names
another run. CI does not repeat the sizing runs.

Resizing to the MIM rule
------------------------

The kit's DRC deck counts MIM over a whole layout (MIM.gR, 174,800 um^2),
and the first cut's section_hiq alone held 572,500 um^2. The filter now
holds 165,281 um^2 as drawn: 42 units of 24.2 x 24.2 um in section A
(C1A 34, C2A 8), 227 in section B (C1B 224, C2B 3) and 3,872 um^2 of Cc in
each op-amp. design/sections.py prints the total and fails above
169,500 um^2. The resistors grew to about 1 Mohm in A and 340 kohm in B,
drawn as rppd units 0.5 um wide.

Output noise out of reach within the MIM budget
   The noise row asks for 80 uVrms at typ. With the capacitance cut about
   fourfold the resistors' own noise sets a floor near 120 uVrms, and the
   filter reads 122.2 uVrms on the schematic (``python3 design/noise_attempts.py``,
   variant as_built). We made three attempts within the budget, all run by
   that script on the schematic at typ:

   1. The split between the sections. With 12 % of the capacitance in A
      the noise rose to 124.3 uVrms, and with 19 % it read 122.5 uVrms.
      16 % (as built) is the flat optimum. Filling the last 4,100 um^2 of
      budget (35 + 8 and 230 + 3 units) gave 121.0 uVrms.
   2. The C1/C2 ratio and the resistor root. Moving section B to its 5 %
      ratio margin (212 + 3 units, the rest to A) read 122.9 uVrms, and the
      larger-R2 root read 163.8 uVrms.
   3. The op-amps' own noise. Doubling the tail current of both op-amps
      read 121.2 uVrms, so the op-amps add only about 20 uVrms in quadrature.

   No attempt comes near 80 uVrms, because 4kTR of the larger resistors
   dominates. A nodal model needs 630 to 730 pF at the best split, 2.4 to
   2.8 times the MIM budget. The row stays open with its best figure.

Op-amp input capacitance and Cc
   The first cut's 3000/3 um pair put 11.5 pF on Y, four times C2B. The
   pair is now 480/0.85 um in weak inversion (0.62 pF, schematic, opamp_ac at
   typ), with a 35 uA tail, and Cc is two 44 x 44 um cap_cmim (5.8 pF). The
   bench figures at typ, slow and fast: GBW 9.8, 8.7 and 11.9 MHz, A0 94 dB,
   110 uA per op-amp at typ.

Offset sigma above the delvto estimate
   A 640/0.65 um pair gave an offset sigma of 0.62 mV over 40 seeds instead
   of the 0.31 mV that delvto predicts. The kit draws a 3 nm length mismatch
   per device, which is large against 0.65 um. At L = 0.85 um the sigma is
   0.47 mV (follower block run, 40 seeds, typ).

Loop flattened near unity
   With Rz near 5.3 kohm the nulling zero sat below crossover and section B
   read a 99 deg margin set by high-order poles. Rz is now 3.7 kohm, which
   gives one clean crossing near 5.7 MHz at about 70 deg.

Mirror flicker and systematic offset
   A 20/4 um mirror added 27 uVrms of op-amp noise at the output, because
   HV NMOS flicker is about 3.4 times that of the PMOS, and a 60/30 um mirror
   sat 0.19 V above M6's gate, which gave -0.40 mV of offset. An 80/12 um
   mirror with M6 at 32/1 um keeps d1 and d2 within 4 mV (0.005 mV offset).

Trim segments moved to x
   The first cut's segments sat at the section input and the op-amp output,
   where every switch carried the full signal. All segments now sit at the x
   end of R1, R2 and R3, with the one-unit segment nearest x, and the
   resistors are a base of 23 units plus 1, 2, 4 and 8 units, so a step is
   3.39 % of the design value at the code centre of 6.5.

Switches at the plan's size moved Q with the code
   With switches at a sixteenth (A) and an eighth (B) of the first cut's
   width the response bench read trim steps off by 26 %, f0 of A against B
   moving 0.43 % and Q 0.58 % across codes 1 to 14 (typ, schematic). Halving
   both switches again brought these to 18.7 %, 0.21 % and 0.36 %. The edge
   drift over the four crossings grew only from 2.56 % to 2.63 %, so the
   larger on-resistance takes about 0.14 % of the drift, within its 0.2 %
   share. At the fast corner the Q spread still reads 0.41 % over codes 1 to
   14 (0.40 % over codes 1 to 13, which the corners pick), which stays open.

THD is worst at code 3
   With the segments at x the closed switches no longer dominate the
   distortion at code 0. A sweep of all 16 codes at slow (thd deck, schematic)
   read -79.4 dB at code 3, -80 to -83 dB at codes 1 to 7 and -89 to
   -110 dB at the others, so the thd bench runs at code 3.

Predistortion from the simulated sections
   Predistortion for the op-amp's unloaded GBW alone left Q of A 1.7 % and Q
   of B 1.4 % high on the transistors. design/fit_sections.py now simulates
   the whole filter at typ, fits the dominant pole pair of each section with
   a rational fit of four to eight poles (measure/poles.py) and scales the
   resistors until f0, Q and DC gain are within 0.2 %. It converged in two
   passes on the schematic. Run again with ``--extracted`` on the drawn
   section_hiq, it found f0 of B 0.50 % and Q of B 0.26 % low from the
   layout and corrected them in one more pass.

A plain biquad fit misreads Q
   The section's response carries phase from the op-amp's poles and the
   rppd's distributed capacitance. A fit with a second-order denominator
   read Q of B 3.068 where a six-pole fit read 3.066 and a four-pole fit
   3.058, each missing the response by up to 0.3 %. measure/poles.py raises
   the order until the fit meets the response within 0.01 %.

Operating points with a live bias
   Every bench now checks that both op-amps' ib diodes conduct (source-gate
   voltage within 0.5 to 1.6 V) and fails otherwise, and the AC and noise
   decks give the bias core a nodeset on its conducting state.

Operating points that fell back to a transient one
   With section_hiq extracted, two of the 19 operating points of the typ
   search failed gmin and source stepping (singular matrix at floating
   extracted nets and at the op-amp's cz) and fell back to a transient
   operating point; each search took about 4 minutes. With rshunt of 10 Tohm
   in the response deck every operating point converged by stepping, the
   search took 1.8 minutes, and the edges moved by under 1e-5. The response
   bench now fails when a transient operating point appears in its log.

Time step too small in three mismatch samples
   With section_hiq extracted, the dc bench stopped at about 4 us into its
   10 us supply ramp in samples 9, 14 and 38 of the 40 (trouble at vref).
   A 50 us ramp, or a 0.2 us step limit, ran sample 9 through and both gave
   the same offset (0.570 mV), while an rshunt moved it to 0.383 mV. The dc
   bench now ramps over 50 us.

Time step too small beyond the 40 CI samples
   With section_hiq extracted, the dc bench stopped 14.2 us into its 50 us
   ramp in samples 59 and 92 of 100 (trouble at vref), where the bias core
   kicks on near 0.9 V of supply. A 100 us ramp ran both through but stopped
   in 11 other samples, and trap integration stopped in samples 51 and 86
   and moved offsets by up to 0.0026 mV. Gear with trtol=1 (default 7) ran
   all 100, with offsets within 0.0001 mV of the old runs, at about 40 %
   more run time. The bench's own check had missed the stopped runs,
   because an avg over a window past the end reads 0 without failing and a
   failed find leaves no vector for the if to test. The dc, thd and function
   benches now require the transient to reach its end and start each figure
   at a value that its check rejects. ``make offset-samples`` gives an
   offset sigma of 1.048 mV over 100 samples with none failed
   (doc/offset_samples.rst).

Layout of section_hiq
   The drawn core passed DRC, LVS and extraction through signoff
   (``signoff run signoff/section_hiq.toml``). The kit's deck, run on small
   cases, misses two wide lines that face each other (its wide-metal check
   runs with shielding) and an N+ area only partly beyond 20 um of a tie, so
   layout/rules.py measures LU.b and the wide-metal rules itself. The kit's
   PCells write their own texts on the TEXT layer, so the centroid check reads
   only the r1, r2, r3 and dummy texts that sit on rppd bodies. The trim
   switch's sizes are read from its netlist, because a layout typed from an
   old switch failed LVS after the switches were halved.

Fresh machine and recovery
--------------------------

Design record moved in its last digits
   On a fresh machine pip brought numpy 2.4.6 and scipy 1.17.1 under an
   unpinned requirements file, the designed resistors moved in their 14th
   digit (996630.1953392964 against 996630.1953393106 ohm), and the exact
   comparison of ``design/sections.py --check`` failed CI 11 s in. Every
   package is now pinned in requirements.txt and installed by ``make setup``
   into build/venv, and the check compares the design record with a
   relative tolerance of 1e-9 and names the value that differs most. The
   netlists, which carry rounded values, are still compared as text.

pip refused by Debian's python3
   ``make setup`` installed into whatever python3 came first, and Debian's
   own python3 refuses that (PEP 668, externally-managed-environment). The
   virtual environment is made from the python3 on PATH, so the same
   commands work with Debian's python3 and with a separately installed one.

Every plot kept in memory
   ngspice keeps every analysis of a .control block as a plot of every node
   until it is destroyed. The trim search runs an op and two ac sweeps at
   each of 17 codes on the whole filter, so one ngspice grew to 1.87 GB at
   typ, and a CI run holds eight benches at once on a 24 GB machine with no
   swap. Every bench now names the vectors it reads in a save line before
   its first analysis and destroys each plot once it is written out. Note
   that with a save list in force a noise analysis runs only if the list
   names a spectrum and a total vector (for example ``onoise_spectrum
   onoise_total``), and otherwise ngspice skips it with a message on
   stderr, which the command benches now treat as a failure. The printed
   figures and data files of every changed bench are identical to the last
   digit. Peak resident size of the largest ngspice of each bench, one
   ``signoff sim signoff/venquad.toml BENCH --corner typ --samples 0`` run
   each (hiq from signoff/section_hiq.toml), section_hiq extracted, with
   each ngspice timed by ``/usr/bin/time``:

   =========  ============  ===========  ===========  ==========
   Bench      Before (MB)   After (MB)   Wall before  Wall after
   =========  ============  ===========  ===========  ==========
   response   1,869         38           9:02         9:42
   model      251           36           0:16         0:18
   stability  279           62           2:07         2:07
   dc         37            37           0:17         0:22
   thd        38            38           1:35         1:43
   noise      38            37           0:11         0:13
   function   37            37           0:23         0:29
   startup    27            21           0:03         0:03
   opamp_ac   21            21           0:01         0:01
   hiq        73            32           0:09         0:13
   =========  ============  ===========  ===========  ==========

   The wall times moved with the load of other runs on the machine, and thd
   and function, whose decks did not change, slowed as much. Run side by
   side under the same load the old and new search decks took 117.6 s and
   106.7 s. The dc bench already saved only what it read, and its after
   figure is that of its new deck (tighter truncation through the bias
   start-up). The overload and brownout benches peak at
   136 MB of signoff's own process and less in ngspice.

Overload and brown-out
   With vin held at either rail for 1 ms through its 1 kohm, section A
   leaves its rail about 7 us after vin returns and section B about 14 us
   after (taken 0.1 V off the rail). From then on vout settles like a step
   response and is within 1 mV of its earlier value 269.9 to 297.5 us after
   the release, with no shift afterwards (overload bench, slow, typ and fast,
   section_hiq extracted). When vdd drops to 0 V for 10 us the trim pins fall
   with it, both bias lines are back within 5 % about 1 us after vdd starts
   rising, vout stays near a rail for about 50 us and is within 1 mV after
   362.7 to 377.0 us against the 450 us row (brownout bench, same runs). Both
   decks fail when the transient stopped early, the bias is not live at the
   end or a measure found nothing. They first took the trim code from the
   corner's supply, which the next part replaced with the trim search.

Drawn core and trimmed benches
------------------------------

Antenna ratio on vref
   The kit's antenna deck found 48 items each on Ant.b_Metal5,
   Ant.b_TopMetal1 and Ant.b_TopMetal2 at the gate fingers of the pair half
   on vref. C1B's bottom plates put 148,573 um^2 of Metal5 on vref against
   408 um^2 of gate, a ratio of 365 against 200. One dantenna of 0.48 x
   0.48 um (0.23 um^2, where Ant.g asks for 0.16) now sits under the inp
   riser, outside the pair's well, typed into cells/section_hiq.spice by
   design/sections.py and drawn by layout/hiq_opamp.py. It moves the net to
   Ant.e's limit of 20,000, and ``make rules`` reports no Ant.* item. The
   kit's model gives this diode 0.15 nA at 27 C and 0.76 nA at 105 C with
   1.8 V reverse (one-device deck), far more than its junction area
   suggests, because the model's area diode has a soft breakdown tail. The
   current flows from vref into vss, 76 nV across vref's 100 ohm, and none
   of it comes from vdd. hiq_peak reads 8.987 to 9.003 dB at the three
   corners (``signoff run signoff/section_hiq.toml``).

Antenna diode stalls the dc bench at 105 C
   With vref's dantenna in place the dc bench no longer finished at the
   three crossings at 105 C (``make crossings``). Each transient crawled at
   3.29 us into its 50 us supply ramp, where vref passes 98.5 mV. A DC sweep
   of one 0.48 x 0.48 um dantenna at 105 C shows why: in ngspice 45 its
   reverse current steps from 0.30 pA at 98 mV to 260 pA at 99 mV. We read
   it as the hand-over at 3 nVt from the diode equation to the model's soft
   breakdown tail (nbv of 48.9), which the first branch leaves out. At 27 C
   the step is from 0.23 to 37 pA at 78 mV. By our estimate the diode's
   series resistance of about 950 kohm then leaves no steady solution while
   vref lies within about 0.25 mV above the step, and with trtol=1 the step
   control cannot jump that window. Copies of the deck, cut to 100 us,
   ran through without the diode (9.9 s) and with trtol=3 or the default,
   and crawled with trtol=1 (also with gmin=1e-10, itl4=100 or
   rshunt=1e13 added) and with trtol=2 at ff.
   Looser settings cost the mismatch set at typ instead, at the bias
   start-up near 14 us (``signoff sim signoff/venquad.toml dc --corner typ
   --samples 100 -j 8``): trtol=3 lost samples 19 and 49, and trtol=1 with
   abstol=1e-9 lost 7 samples, each with "trouble with darea-instance". The
   bench keeps trtol=1, which ran all 100 samples at typ with the diode
   (sigma 1.048 mV) and is what CI runs, and the hot crossings of the dc
   bench stay a listed miss in the crossings record. The supply ramps of the
   other benches are 10 us long, so they pass the window in about 2 ns, and
   all of them ran through at every crossing.

Planted faults without scipy
   A planted fault's build runs ``python3 design/sections.py
   --netlists-only`` in signoff's copy of the project. Run outside make,
   that python3 was one without scipy, and the script died on its imports
   before it wrote a netlist, so the c2b_four_units fault and the dropped
   diode both failed to build. The fit's imports now sit inside the design
   step, and typing out the netlists needs no package beyond Python's own.

Recovery benches trimmed by the supply
   The overload and brown-out decks picked their trim code from the
   corner's supply (1 below 3.15 V, 6 below 3.45 V, else 13), because a
   plain deck sees no other trace of its corner. At the crossing
   fast_low_supply (ff, bcs, 3.0 V, 105 C) the overload deck then ran with
   the slow corner's code 1 and read 187.7 us, while the code that the trim
   search picks for ff and bcs gives 276.8 us, so a crossing read 32 %
   optimistic. The search is now shared code in benches/search.py, a
   bisection over the 16 codes at 27 C and 3.3 V on the run's own process,
   passives and mismatch draw, which the response bench also uses on its
   full sweep. benches/trimmed.py runs it before each of the two decks and
   prints the code beside the deck's figures. ``signoff sim
   benches/crossings.toml overload --corner fast_low_supply --samples 0``
   now prints trim_code = 13 and 276.78 us, and the brownout bench there
   prints code 13 and 375.12 us. At typ both pick code 6 and read 290.40 and
   367.80 us (``signoff sim signoff/venquad.toml overload --corner typ
   --samples 0``, and the same for brownout), where the old overload deck
   read 290.38 us. Each trimmed run adds about 20 s of search.

Pins written once
   Every deck and command bench now takes its trim pins from
   benches/pins.spice, behind 1 kohm as before. A pin's source is its rail
   share of vdd plus a held level, so a strapped pin falls with vdd in a
   brown-out while a bench can hold a pin from its own source. The response
   bench sets each code on the held levels with alter, as it did on its own
   sources. Every changed bench ran at typ afterwards (``signoff sim ...
   --corner typ --samples 0`` each). The noise bench read 123.46 uVrms, as
   before the change, and the response bench picked code 6, as before. The
   function bench's settling moved from 267.15 to 266.88 us, in runs that
   also carried vref's new diode, so that change is not the pins' alone.

Noise row read as an error
   The locked noise row first gave its three attempts as sentences, and
   signoff reads each out_of_reach entry as the path of a record file, so
   the row read as an error instead of its unmet figure. The lock now names
   three files under doc/attempts/, one an attempt, each with what changed,
   the command that made its figures and the figures. A fresh run of
   ``design/noise_attempts.py`` on the design of commit 86bf8fd gave the
   same seven figures as the first runs, 121.0 uVrms at best.

Power-down
----------

With en low, the control block's enable pair (trimdrv at the time) gives enb high and en_on low. The bias
then pulls vbp to vdd and vbn to vss, holds its start-up node sx at vss with
the pull-up off, and pulls both ib lines to vdd. Each op-amp's M8 (1/0.45 um)
holds M6's gate at vss, because with the tail off d2 floats and M6 could pull
out low. vout is undriven and drifts to vin through the filter's resistors.

Devices outside the models' range
   The op-amp's mirror (80/12 um) and the bias's start-up pull-up (0.3/100 um)
   were longer than the 10 um up to which the HV models are fitted, so their
   figures were extrapolated. The mirror is now 96/10 um, the same gate area,
   and the pull-up is ten 0.3/10 um devices in series, which act as the one
   long device did (230.37 uA of supply current at typ, as before).
   tests/test_device_range.py reads every sg13_hv device in the xschem
   netlists, the section and top netlists and section_hiq as extracted, and
   fails on L outside 0.45 (nmos) or 0.40 (pmos) to 10 um or less than
   0.3 um of width per finger. On the old netlists it names XM3 and XM4 of
   the op-amp, XM7 of the bias and the mirror's fingers in the extraction.

Offset sigma moved with the draw order
   The 40-seed offset on the schematic read 1.439 mV after this change,
   against 1.171 mV before (``signoff sim signoff/venquad.toml dc
   --schematic --corner typ --samples 40``). The mirror is not the cause:
   the same run with the mirror put back to 80/12 um read 1.431 mV, and
   widths of 66.4 and 150 um at L 10 um read 1.439 and 1.438 mV. We read it
   as a new sample set rather than a new design: the mismatch draws are
   taken device by device, so the added enable devices and the stacked
   pull-up shift the draw of every device after them. Over 120 seeds the
   old design read 1.39 mV (119 samples, sample 41 stalled at vref's diode
   14.2 us into the ramp) and the new one 1.54 mV (all 120 ran), about one
   standard error apart for sets of this size. The CI figure over 40 seeds
   moves with it, to 1.265 mV, well inside the 3 mV limit. With section_hiq
   extracted, ``make offset-samples`` gives 1.312 mV over 100 samples and
   ``signoff sim signoff/venquad.toml dc --corner typ --samples 300 -j 5``
   gives 1.233 mV over 300, and no sample stalled in either run.

Other figures after the change
   At typ with section_hiq extracted (``signoff sim signoff/venquad.toml
   BENCH --corner typ --samples 0``) the noise reads 123.52 uVrms against
   123.46 before, settling 267.39 against 266.88 us, Q of either section
   within 0.055 % of design (0.06 % before, so the resistor corrections were
   not fitted again), and the model offset sigma 1.13 mV. THD at slow is
   -79.47 dB as before, and the phase margins at fast are 84.7 and 66.7 deg
   (83.7 and 66.5 before). The noise is 0.06 uVrms worse, which we put down
   to the shorter mirror's flicker share.

Shutdown current read too early
   A first shutdown deck read the current from 1.9 to 2.0 ms after the
   ramp and read a few picoamperes of either sign at typ. A 10 ms run showed
   why: the filter's nodes drift into place through its resistors with a
   time constant near 0.5 ms, and their junctions to vdd carry that drift,
   11 pA at 0.5 ms against 6.2 pA of leakage at typ. The bench now reads
   4.9 to 5.0 ms after the ramp and fails unless a read at 2.5 ms agrees.
   It gives 0.0062 nA at typ, under 0.001 nA at slow and 2.9 nA at fast.
   The planted fault ib_line_left_biased wires the source of ib_b's
   power-down device to vss, which pulls op-amp B's ib line low while en is
   low, and the same deck then reads 167 uA at typ.

Wake-up from a drifted filter
   The wakeup bench holds en low for 5 ms, about eight of the slowest
   passive time constants at slow, with vin at vref + 0.8 V, vref - 0.8 V
   and vref + 0.33 V in turn, and measures vout to 1 mV of its final value
   after en rises, at the code of the run's own trim search. It first
   checked x of section B against vin at the end of en's edge, when the
   op-amps had already moved it by 2.9 mV; the check now reads 10 us before
   en rises. At fast the switches' leakage holds x 3 to 5 mV above vin with
   vin at vref - 0.8 V (4.8 mV on the schematic, 3.3 mV extracted), a
   settled offset rather than drift, so the plan's 1 mV of vin cannot be
   reached there. The bench instead requires x within 10 mV of vin and less
   than 0.5 mV of movement over the last 0.5 ms. Wake-up reads 361.9, 358.9
   and 368.1 us at typ, slow and fast, worst with vin at vref + 0.33 V as
   the review predicted, and vout stays outside vref +- 0.9 V for up to
   108 us, longer than the 60 us at a rail that the behavioural model gave.

Start-up from en
   The startup bench runs a second transient in which en rises 200 us after
   the supply ramp, with the supply up, and its error_pct is the worse of
   the two starts. The disabled op-amp draws 0.012 nA at typ before en rises
   and both op-amps reach their live currents within 20 us. The bias stays
   off with the open_startup_branch fault in both starts (100 % error at
   typ on a patched copy).

Operating point lost in gmin stepping at slow
   The first CI run after the enable went in did not finish: the stability
   bench at slow sat in dynamic gmin stepping for its operating point for
   more than 13 minutes. The bench's nodesets start vbp at its live level
   while every other node starts at 0 V, which now includes en_on. We read
   it as the new pull-up M10 holding vbp at vdd against the nodeset. With
   en_on and enb also set to their running levels the same deck converged
   after a short gmin step. Every bench that takes an operating point of the
   bias now sets both enable nets beside vbn and vbp.

Brown-out with en held from power-up
   To test the start-up branch rather than the enable, the brownout bench
   drives en from its own source. Held at vdd's final level from t = 0, en
   sat at 3.3 V while vdd was still ramping, and in CI the typ run stopped
   3.87 us into the ramp with "timestep too small" at vref's dantenna in
   the extracted section_hiq (the same model trouble as in the dc bench at
   105 C). en now rises with the supply ramp and stays at its own level
   through the dip, where the bench reads it (3.3, 3.0 and 3.6 V), and the
   bench ran at all three corners (362.3 to 376.9 us, ``signoff sim
   signoff/venquad.toml brownout --corner typ,slow,fast --samples 0``).

Mirror and M8 in the drawing
   The mirror quad follows the new M3 and M4 and is drawn as before, two
   halves of 48/10 um with 4 fingers each in the ABBA quad inside its own
   tie ring. It is 16 um narrower and 4 um taller than the 80/12 um quad, so
   Cc and everything to its right, the rppd array included, now sit 16 um
   further left, and the section measures 846.4 x 445.4 um. M8 sits over the
   left end of M6, about 15 um from the mirror's tie ring. Its drain joins
   the d2 riser, its source the vss riser, and its gate rises beside ib to a
   terminal on the top edge, where enb is labelled as a port like ib. The
   source row, M6 and Rz moved 3 um right to make room for that riser. In
   ``signoff run signoff/section_hiq.toml`` DRC found no violation, LVS
   matched 378 devices and 15 ports, hiq_peak read 8.995, 8.988 and
   9.004 dB at typ, slow and fast, and all three planted faults were
   caught. ``make rules`` passed LU.b (farthest N+ area 15.2 um from a tie)
   and the kit's antenna deck reported no Ant.* item.

Supply rejection
----------------

Ripple on vdd reaches vout - vref by three paths. The trim switches' n-wells
and the inverters that drive their gates inject at x, where section B's Q
lifts it near the edge. The ib lines carry it into both op-amps' tails and
output stages, in band through the bias's output conductance and near 2 MHz
through the lines' capacitance to vss. The control block (formerly trimdrv)
now makes vdd_sw from vdd through 14 rhigh units (0.5 x 170 um, 7.7 Mohm at
typ) into 5400 um^2 of NMOS gate (24 pF), and vdd_sw supplies the trim
inverters and every switch's n-well. The en inverters stay on vdd, so the
bias follows en at once. Each op-amp has M9, a 48/10 um PMOS from ib to
vdd (2.0 pF at typ), and the top level's ib wires are loaded to vdd rather
than vss. The psrr bench (benches/psrr.sp through benches/trimmed.py) runs
AC of 1 V on vdd at the searched code, with vref and vin from quiet sources
behind 100 ohm and 1 kohm and the pins following vdd.

vdd_sw's RC and the leakage across it
   rhigh at bcs and 105 C is 0.625 of its typical value by the kit's model
   (344 kohm against 551 kohm a unit) and the gate capacitance at ss is 0.957
   of typical, so 7.7 Mohm and 24 pF at typ give a corner of 1.44 kHz in the
   worst pairing, under the 1.6 kHz bound. The shutdown bench measures the
   time constant in its own run from the gap vdd - vdd_sw: 197 us at typ,
   277 us at slow and 128 us at fast (1.24 kHz) in ``.ci/run`` on 695557c.
   With the filter running, the switches' leakage leaves vdd_sw 1.7 mV under
   vdd at slow and 3.2 mV at fast in the same run (function bench, 2 ms
   after the ramp).

Ideal vdd_sw made the rejection worse
   With the RC and the starved trim inverters in place and the bias as it
   was (the tree of c4f7086), psrr_band read -50.8 dB at fast on the
   schematic (``signoff sim signoff/venquad.toml psrr --corner fast
   --schematic``), 0.8 dB inside its limit. Forcing vdd_sw quiet in a copy
   of that run's deck (a 1 F
   capacitor in place of the MOS capacitor) gave -47.5 dB, and forcing the
   ib lines to follow vdd gave -65.2 dB. So the bias was the larger term and
   vdd_sw's residue partly cancelled it. A quiet gate on the two sinks gave
   -57.6 dB and cascoded sinks -54.6 dB, which put the rest in the bias core.
   Raising the core's and the sinks' channels from 4 to 10 um at the same
   W/L (M3, M4 20/10 um, M1 10/10 um, M2 40/10 um, M5, M6 10/10 um) gave
   -56.5 dB in the same kind of copy, and then in the bias itself (the psrr,
   dc and opamp_ac benches on the schematic) the supply current reads
   223.5 uA against 230.4 and the op-amp's GBW at slow 8.53 MHz. At typ, slow and fast psrr_band reads
   -60.8, -65.4 and -56.5 dB and psrr_high -55.4, -55.7 and -54.9 dB on the
   schematic of 2c8c598.

Brown-out drained vdd_sw
   The brownout bench now dips 2 ms after the ramp, when vdd_sw has settled,
   and checks that vdd_sw stays above vref + 0.8 V, the highest filter node,
   so the switches' n-wells stay reverse biased. In the first runs of that
   bench (schematic, ``signoff sim signoff/venquad.toml brownout --corner
   fast --schematic``) vdd_sw fell from 3.6 to 1.72 V at fast during the
   1 us fall of vdd. While a high trim pin
   falls with vdd it passes mid-rail, and each inverter pair on vdd_sw
   conducts from vdd_sw to vss in turn (the first stage directly, the second
   while the first's output slews). Starving only the first stage (10 um
   channels) left 2.53 V, and starving both stages (1/10 um PMOS,
   0.5/10 um NMOS) leaves 3.26 V at fast and 2.90 V at slow. The starved
   stages still switch in about 1 us into the 0.3 to 0.5 pF of a t or tb
   line. In ``.ci/run`` on 695557c, with section_hiq extracted, vdd_sw
   holds 3.10, 2.90 and 3.26 V in the dip at typ, slow and fast, and the
   brown-out recovery reads 342.5, 338.4 and 371.1 us. In a slower supply collapse vdd_sw still follows vdd down,
   and it then recovers with its own time constant.

Function step before vdd_sw settled
   The function bench stepped its input 600 us after the ramp, 2.3 of
   vdd_sw's time constants at slow, while vdd_sw was still 10 % low. The
   step now comes at 2 ms, and the bench fails unless vdd_sw moved less
   than 1 mV in the 100 us before it (0.75 mV at slow in ``.ci/run`` on
   695557c).

Start-up bench stalled at slow
   After the bias change the startup bench at slow stopped 0.41 us into its
   1 us supply ramp with a timestep too small at mid. The same deck ran
   through with the step bounded to 0.05 us, so the bench now bounds its
   first transient to a twentieth of the ramp (50 us for the 1 ms ramp).
   The open_startup_branch fault still reads 100 % at typ on a patched
   copy. In the first CI run of this stage (fd03de1) that fault's copy
   stalled the same way at fast, 0.90 ms into the 1 ms ramp with the 50 us
   bound, so the row errored instead of failing and the fault counted as
   not caught. The bound is now also held to at most 5 us, and the fault's
   copy reads 100 % at typ and slow and 99.999 % at fast.

Wake-up stalled at vref's antenna diode
   In the same CI run the wakeup bench at typ stopped 18.0005 ms in, as en
   rose for the third time, with a timestep too small at vref, where the
   extracted section_hiq carries the kit's dantenna. The deck bounded its
   step to 2 us. Copies of that run with a 1 us bound or a 2 us en edge ran
   through (356.2 and 362.5 us), and one with rshunt set stalled at the first
   rise. The bench now bounds its step to 1 us.

xschem exit code 10
   The first generated control schematic placed two labels of one node at
   the same point where two resistor units met, and xschem exited with 10
   and an empty log while it still wrote the netlist. The generator now
   draws one wire between units with one label on a stub.

trim_q_move at fast
   Q of section A fell by 0.41 % from code 1 to code 14 at fast, while a
   single-pole model of the section moves it by 0.03 %. Trim segments 3 %
   longer in R1 and R2 and 3 % shorter in R3 turn Q up with the code at the
   same f0 and gain, and the row now reads 0.349, 0.318 and 0.388 % at typ,
   slow and fast on the schematic and 0.332, 0.304 and 0.366 % in
   ``.ci/run`` on 695557c, set by section B's bit 3 (doc/attempts/).

Two PCell loads at once
   In the CI run of c8d749f the dropped_vref_diode fault's build failed
   before its GDS was written: its import of the kit's PCell library found
   /tmp/via_stack_code_pre.py gone. While it loads, the library writes each
   PCell module's preprocessed copy under one fixed name in the temporary
   folder and deletes it again, and the c2b_four_units fault was building
   its own GDS at the same moment. Eight imports started at once failed in
   3 of 8. layout/pycells.py now loads the library with a temporary folder
   of the process's own, and eight imports at once all load.

Schematic frozen for the whole-filter layout
   With supply rejection in place the schematic of every block is frozen
   for the drawing of the whole filter: opamp, bias, control, tgate_lowq,
   tgate_hiq and the two section netlists at commit 695557c. The figures
   below are every row of both configurations from ``.ci/run`` on a fresh
   clone of that commit (25 min 9 s), with section_hiq extracted and every
   other block on its schematic. A row with one corner is judged there
   only. Every row is met except noise and its stretch target, which stay
   unmet, the noise row recorded as out of reach.

.. list-table::
   :header-rows: 1

   * - Row
     - typ
     - slow
     - fast
     - Unit
   * - edge
     - 19.99 to 20.53
     - 19.86 to 20.43
     - 19.9 to 20.41
     - kHz
   * - attenuation
     - 45.3
     - 45.09
     - 46.04
     - dB
   * - ripple
     - 0.5046
     - 0.5038
     - 0.5106
     - dB
   * - ripple_mismatch
     - 0.502 to 0.5454
     - 
     - 
     - dB
   * - offset
     - 1.143
     - 
     - 
     - mV
   * - supply_current
     - 223.5
     - 
     - 
     - uA
   * - thd
     - 
     - -79.7
     - 
     - dB
   * - thd_stretch
     - 
     - -79.7
     - 
     - dB
   * - noise
     - 123.6
     - 
     - 
     - uVrms
   * - noise_stretch
     - 123.6
     - 
     - 
     - uVrms
   * - function_typ
     - 267.1
     - 
     - 
     - us
   * - function
     - -0.4967
     - -0.4958
     - -0.4976
     - dB
   * - stability_lowq
     - 86.13
     - 88.71
     - 83.9
     - deg
   * - stability_hiq
     - 69.08
     - 71.48
     - 66.18
     - deg
   * - startup
     - 1.794e-05
     - 1.79e-06
     - 2.466e-05
     - %
   * - model
     - 0.0205
     - 0.0123
     - 0.0206
     - dB
   * - trim_order_min
     - 0.912
     - 
     - 
     - 
   * - trim_order_max
     - 1.18
     - 
     - 
     - 
   * - trim_steps
     - 18.05
     - 
     - 
     - %
   * - trim_code
     - 6
     - 1
     - 13
     - 
   * - trim_f0_split
     - 0.231
     - 0.208
     - 0.273
     - %
   * - trim_q_move
     - 0.332
     - 0.304
     - 0.366
     - %
   * - section_q
     - 0.042
     - 
     - 
     - %
   * - model_edge
     - 20 to 20.54
     - 19.93 to 20.49
     - 19.91 to 20.43
     - kHz
   * - model_ripple
     - 0.5386
     - 0.5199
     - 0.5549
     - dB
   * - model_offset
     - 1.13
     - 1.048
     - 1.248
     - mV
   * - stability_gm_lowq
     - 37.03
     - 36.98
     - 35.17
     - dB
   * - stability_gm_hiq
     - 42.84
     - 42.51
     - 42.02
     - dB
   * - overload_recovery
     - 291.3
     - 270.3
     - 297.8
     - us
   * - brownout_recovery
     - 342.5
     - 338.4
     - 371.1
     - us
   * - shutdown_current
     - 0.006449
     - 7.848e-05
     - 2.258
     - nA
   * - shutdown_current_typ
     - 0.006449
     - 
     - 
     - nA
   * - wakeup
     - 356.2
     - 345.4
     - 362.6
     - us
   * - psrr_band
     - -60.4
     - -64.49
     - -56.26
     - dB
   * - psrr_high
     - -55.57
     - -55.74
     - -55.22
     - dB
   * - hiq_peak
     - 8.996
     - 8.988
     - 9.005
     - dB

Model
-----

model/venquad.py holds both sections as three nodal equations each (X, Y
and the op-amp), with the unit counts read from the section netlists and the
values from the model bench's block runs at the same corner. The op-amp is a
three-pole, one-zero fit of its open loop, loaded with its section's R2 and
C2, within 0.8 % of the run from 1 Hz to 20 MHz at all three corners.

Resistor body capacitance lumped at the ends
   The first version put half of each resistor's body capacitance (about
   2.2 fF a unit) at each end. Its gain at 20 kHz read 0.084 dB below the
   transistors at typ (``signoff sim signoff/venquad.toml model --corner
   typ``, section_hiq extracted), and 0.037 dB below with no body capacitance
   at all, so the lumped form overstated the load on X and Y. A row of 30
   units is an RC line, whose first-order form is C/3 at each end and -C/6
   across (``line`` in the model). With it the model reads within 0.02 dB at
   typ, slow and fast.

Offset from the devices' gm
   The op-amp's input offset sigma comes from the pair's and the mirror's gm
   and current at the operating point and the kit's mismatch coefficients
   for threshold, mobility and the absolute W and L errors. The L error of
   3 nm is taken a device, so the 0.85 um pair carries 0.35 % of current
   mismatch, 0.17 mV at its gm/I of 21 /V, next to 0.22 mV of threshold per
   device. The model gives 0.41 mV an op-amp and 1.12 mV at the output at
   typ, against 1.02 mV from the 40 samples of the dc bench.

One-point AC sweeps
   An ``ac lin 1`` or ``ac lin 2`` sweep wrote a single row in ngspice 45, so
   the probes of the block runs sweep three points around 20 kHz and read
   the middle one.

First cut
---------

Design script
~~~~~~~~~~~~~

Predistortion by response fit did not converge
   Fitting the section's complex response with a finite-GBW op-amp to the
   ideal biquad left a 1.4e-3 residual, because the real section is third
   order and no resistor set matches a second-order target everywhere. We now
   match the dominant pole pair (f0 and Q) and the DC gain exactly, which is
   three equations in three resistors.

Op-amp
~~~~~~

Inputs swapped
   With the mirror diode on M1, the non-inverting input is M2's gate. The
   first netlist had them the other way, and the follower latched at 0 V.
   inn now drives M1 and inp drives M2.

Unity crossing read too high
   With Rz above 1/gm6 a left-half-plane zero sits below crossover, so the
   crossing read 22 MHz with 12 pF of Cc. GBW is read from the gain at
   100 kHz instead.

Wide single fingers
   One 1000 um finger, outside the model's 10 um range, showed twice the
   white noise. Wide devices use ng.

Flicker noise
   A 400 um^2 input pair gave 45 nV/rtHz at 1 kHz. HV PMOS flicker needs
   about 9000 um^2 per input device for a 1 kHz corner, and the mirror's
   share falls roughly as 1/L, so the mirror is 100/60 um.

Mirror pole near the crossover
   A 16/16 um mirror put its pole near 8 MHz and cost 18 deg of phase. The
   100/60 um mirror moves it to 0.5 MHz, where its doublet costs little.

Systematic offset
   The long mirror sits at 1.24 V while M6's gate needs 0.87 V, and the
   difference leaked through the output conductance of the pair and mirror
   (-0.39 mV). A longer pair and 70 uA in M6 bring it to -0.10 mV.

Input capacitance hidden by the loop break
   The 11.5 pF of the input pair never loads out when the follower loop is
   broken with 1 GH and 1 F, yet it does in a real follower and in the MFB at
   high frequency. With it the phase margin at fast was 49 deg. Rz went from
   4.8 to 6.3 kohm, the currents from 80/60 to 70/70 uA and Cc from 13.1 to
   11.5 pF.

Bias
~~~~

Start-up pull-up current
   A 40 um long start-up pull-up drew 0.75 uA. At 100 um it draws 0.26 to
   0.33 uA at every corner.

Output current low
   A 31.3 kohm resistor gave 4.39 uA. The current goes as 1/R^2, so 29.2 kohm
   (112 um) gives 5.00 uA.

Start-up branch needed
   With the kick device removed the bias stays at zero current at typical and
   slow for both supply ramps, and starts from leakage only at fast (105 C).
   So the startup row at fast alone cannot show that the branch works.

Trim switch and driver
~~~~~~~~~~~~~~~~~~~~~~

Cold is not the worst corner for on-resistance
   The first switch (64 um NMOS, 228 um PMOS) gave 50 ohm at ss and -40 C but
   66 ohm at ss, 3.0 V and 105 C. Near the NMOS and PMOS crossover (1.3 V)
   the mobility lost at heat outweighs the lower threshold. The switch is
   sized at ss for both ends of the temperature range (84 and 252 um).

Off leakage over budget
   An open switch leaks up to 1.56 nA from a 0.7 V node at ff and 105 C,
   against 1 nA. It is PMOS GIDL and n-well junction current, about 6 pA per
   um of PMOS, and the 58 ohm on-resistance needs at least 175 um, so sizing
   cannot meet both. The channel leakage from a to b stays in the fA range.
   The resized switches are 16 and 32 times narrower, which cuts this
   leakage in proportion.

Trim steps are uneven
   At typical the 7 to 8 step lowers the edge by half of what R(code)
   predicts (19.63 to 19.36 kHz), while a DC sweep of one resistor chain
   steps by exactly one unit at every code. The peak gain changes with the
   code (0.04 dB at code 7 and 0.22 dB at code 8), so the switches'
   capacitance, about 1 pF per node, disturbs section B's Q differently for
   each pattern of closed switches. A trial run with switches four times
   smaller gave a worst step error of 21 % instead of 47 %, but THD fell to
   -58.8 dB at slow, so size alone was no fix. Moving the segments to x, as
   described above, fixed it.

Benches
~~~~~~~

Control-language expressions
   A .tran line in .control does not take a {} expression, so the startup
   bench carries the ramp time into .control on a voltage source. A meas on
   an expression of two nodes fails, so the dc bench forms the difference as
   a vector first.

Loop gain inside a section
   The Tian probe needs a break between the op-amp output and the section's
   out net, which the product netlist must not contain. The design script
   first typed out a bench copy of each section. The stability bench now
   makes that copy itself from the netlist it simulates (schematic or
   extracted), moving the op-amp's output devices and Cc to a separate port,
   so a fault in a section or its layout reaches the loop too.
