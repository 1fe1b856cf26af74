Venquad datasheet
=================

Venquad is a fourth-order 0.5 dB Chebyshev low-pass filter with its passband
edge at 20 kHz, built to sit in front of the housekeeping ADC of a
power-management chip in IHP SG13G2 at 3.3 V. It has two multiple-feedback
biquads with one two-stage Miller op-amp each. Section A (Q 0.705) runs
first and section B (Q 2.940) second, and the section gains are set so that
both op-amp outputs peak at the output's level. The DC gain is -0.5 dB, so
the passband ripple peaks reach 0 dB. A 4-bit trim scales every filter
resistor together, and one code a part sets the edge.

Venquad has no digital logic. The trim pins drive a transistor-level
inverter pair a bit in the control block, which holds the transmission gates
of the trim segments, so there is no RTL view and no OpenROAD flow. The
control block also filters vdd into vdd_sw (7.7 Mohm of rhigh into 24 pF of
MOS gate), which supplies those inverters and the switches' n-wells, so
that supply ripple stays off the filter's inner nodes. An inverter pair on
vdd buffers en, which powers the filter down while it is low.

Pins
----

============  =========  ==============================================
Pin           Direction  Range
============  =========  ==============================================
vdd, vss      supply     3.0 to 3.6 V
vin           input      vref +- 0.8 V, from a source of at most 1 kohm
vref          input      vdd/2, from a source of at most 100 ohm
vout          output     vref +- 0.75 V into 5 pF, no DC load
trim3..trim0  input      0 or vdd, static; a higher code lowers the edge
en            input      0 or vdd; high runs the filter, low powers it down
============  =========  ==============================================

Electrical characteristics
--------------------------

Corners are typ (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C, rppd and
cap_cmim wcs) and fast (ff, 3.6 V, 105 C, rppd and cap_cmim bcs). The edge row
is measured at 3.0 and 3.6 V, -40 and 105 C on each process, with the trim
code chosen at 27 C and 3.3 V for that process. Mismatch rows use the 40
fixed seeds of the specification at typ. Min and Max are over every run of a
row, and Typ is the typ process (a range where the row has several runs
there). Every row comes from one ``make signoff`` run (``signoff run`` on both
configurations in signoff/). "Transistors" means section_hiq extracted from
its layout with every other block on its schematic, and "model" the filter
model built from that run's block simulations at the same corner. The Limit
column gives the specification's limit. The model's edge, ripple and offset
are the project's own rows, held to the same limits. The noise limit is not
met (see below).

.. include:: characteristics.rst
   :end-before: .. _noise-temperature:

Typical curves
--------------

The curves come from ``make datasheet`` (``signoff sim`` of the model,
response, function and psrr benches at the three corners, section_hiq extracted,
then ``doc/figures.py``).
Solid lines are the transistors, dashed lines the model built from the same
run's block simulations.

.. figure:: gain.png

   Gain at each corner's own supply and temperature, with the code that the
   model picks at 27 C and 3.3 V (the same code the transistor search
   picks).

.. figure:: passband.png

   Passband detail of the same runs.

.. figure:: step.png

   Output after a 1 V input step from power-up, code 6 at every corner
   (function bench).

.. figure:: noise_density.png

   Output noise density at the trimmed code, with the 1 kohm source and the
   100 ohm vref source.

.. figure:: trim_edge.png

   Edge against trim code at 27 C and 3.3 V on each process (response
   bench search on transistors, and the model). The shaded band is the
   specification's edge window.

.. figure:: psrr.png

   Supply rejection, |vout - vref| / |vdd| with vref and vin quiet against
   vss, at each corner's searched code (psrr bench). The dashed lines are
   the project's limits.

.. figure:: section_hiq_layout.png

   Layout of section_hiq (section B and its op-amp), drawn by
   layout/section_hiq.py and pictured by ``make picture``.

Application notes
-----------------

Reference and ADC connection
   vref is the signal ground of both sections. It drives both op-amps'
   non-inverting inputs and returns C1A and C1B, so it must come from a
   source of at most 100 ohm. The input current through R1A returns through
   C1A into that source, so above the passband vout follows vref at the ratio
   of the vref source resistance to R1A plus the input source. With 100 ohm
   and 0.94 Mohm that ratio is -79.4 dB, and the transistors reach -78.5 to
   -80.3 dB at 1 MHz across the corners (the floor of the gain plot, make
   datasheet). The model holds vref ideal, so its dashed lines keep falling.
   The ADC must therefore sample vout against vref, not against vss, so that
   the feedthrough cancels. A vref source of more than 100 ohm raises the
   floor in proportion and also adds its own noise at the output.

Supply rejection and power-up
   Ripple on vdd reaches vout - vref at most -56.3 dB from 10 Hz to 20 kHz
   and -55.2 dB from 20 kHz to 2 MHz over the three corners (psrr bench, in
   the same ``make signoff`` run as the table above, and the plot). The worst
   point in band is at 20 kHz, where section B's peak lifts what the trim
   switches inject, and above it near 2 MHz, where the ib lines carry it.
   These figures hold only with vref quiet against vss. A vref made from vdd
   by a divider moves with vdd, and the filter passes that movement to vout
   above the band. The switches and their drivers run from vdd_sw, which
   vdd charges through 7.7 Mohm into 24 pF, with a time constant of 197 us at
   typ, 277 us at slow and 128 us at fast (shutdown bench). The filter meets
   its characteristics once vdd_sw has settled, 2 ms after the supply
   reaches its level (seven time constants at slow), and the ADC should not
   rely on vout before then. A brown-out of 10 us takes 0.1 to 0.34 V off
   vdd_sw while the trim pins fall with vdd, and vout is back within 1 mV in
   at most 371 us.

Power-down
   With en low the bias core, its start-up pull-up and both op-amps are off,
   and the filter draws leakage only: 0.006 nA at typ, under 0.001 nA at
   slow and 2.26 nA at fast, read 5 ms after the supply ramp, at least 17 of
   vdd_sw's time constants (shutdown bench). vout is then undriven and drifts
   to vin through the filter's resistors, to within a few millivolts (switch
   leakage holds the nodes 3 to 5 mV above vin at fast with vin at
   vref - 0.8 V). When en rises, the bias starts through its start-up branch
   within microseconds, but the charge that C1B holds for vin - vref leaves
   through R3B into C2B. vout therefore swings from rail to rail and stays
   outside vref +- 0.9 V for up to 108 us after en rises, and it reaches
   1 mV of its final value within 345 to 363 us (wakeup bench, with vin held
   at vref + 0.8 V, vref - 0.8 V and vref + 0.33 V through the power-down,
   at the code of each corner's trim search). The ADC must not sample vout
   for the first 450 us after en rises. The inputs may stay driven while en
   is low. vdd_sw stays charged while en is low, so a wake-up does not wait
   for it. These figures come from the shutdown and wakeup benches at typ,
   slow and fast with section_hiq extracted, in the same ``make signoff``
   run as the table above.

Trim procedure
   Each part is trimmed once, at 27 C and 3.3 V. Each trimmed resistor is
   close to R (23 + code) / 29.5, R being its design value, so the edge
   falls as the code rises: by about 3.4 % a code on average, more at low
   codes and less at high codes. The code whose edge lies nearest 20.06 kHz
   is found by bisection on the measured edge over the 16 codes and stored
   in the chip's fuses or registers that drive trim3..trim0. A search on
   the gain at 20 kHz does not work: for every code whose edge lies above
   20 kHz, 20 kHz is inside the passband, where that gain follows the
   0.5 dB ripple rather than the code. The corners picked codes 1, 6 and 13 at
   slow, typ and fast, so the range leaves at least one code spare at each
   end. Across 10,000 model draws of mismatch at each corner the chosen
   codes stayed within 6 to 7 at typ, 1 at slow and 13 at fast
   (doc/mismatch_budget.rst).

Noise against temperature
   The output noise rises with temperature, mostly because the resistors'
   4kTR grows with T. At the code chosen at 27 C (code 6 on the typ process)
   the model bench of make datasheet (``signoff sim signoff/venquad.toml
   model --corner typ --at temp=-40,27,105``, section_hiq extracted) gives:

   .. include:: characteristics.rst
      :start-after: .. _noise-temperature:

MIM area and the noise limit
   Venquad holds 165,281 um^2 of MIM (both sections' cap_cmim units and both
   op-amps' Cc), 94.6 % of the kit's recommended MIM total for a whole chip
   (MIM.gR, 174,800 um^2). Within that area the capacitors are about a
   quarter of the first design's, so the resistors are about four times
   larger and their thermal noise sets a floor near 120 uVrms. The noise row
   (80 uVrms at typ) is not met: the filter reads 123.5 uVrms at typ with
   section_hiq extracted and 122.2 uVrms on the schematic, which is the
   specification's condition. Three attempts within the area are recorded in
   doc/attempts/ and summed up in the design notes, and a nodal estimate puts the capacitance that 80 uVrms
   needs at 630 to 730 pF, 2.4 to 2.8 times the budget.

Long mismatch budget
   ``make mismatch-budget`` draws the model 10,000 times at each corner with
   the kit's local variation of every rppd and cap_cmim unit and each
   op-amp's offset, and picks each draw's code as the trim procedure does.
   Every draw met the ripple and edge limits at every corner: the ripple
   reached at most 0.573, 0.557 and 0.589 dB at typ, slow and fast, the edge
   stayed within 19.73 to 20.54 kHz, and the output offset sigma was 1.13,
   1.05 and 1.25 mV. R and C mismatch alone moves each section's f0 by 0.05
   to 0.09 % and its Q by 0.03 to 0.05 % (one sigma). The 40-sample
   transistor set at typ gave at most 0.545 dB of ripple and 1.14 mV of
   offset sigma in the same ``make signoff`` run as the table above. The
   full table is in the mismatch budget record (doc/mismatch_budget.rst).

Known limits
------------

* The noise row is not met and is recorded as out of reach (see above).
* THD is given at the slow corner only, as the specification asks. The model
  is linear, so it gives no THD against amplitude or frequency.
