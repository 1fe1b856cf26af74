# Venquad

Venquad is the anti-alias filter in front of a housekeeping ADC: a fourth-order
0.5 dB Chebyshev low-pass with its passband edge at 20 kHz, in IHP SG13G2 at
3.3 V (3.0 to 3.6 V, -40 to 105 C). Its main figure is DC accuracy, an
untrimmed output offset sigma of at most 3 mV. It is built from two
single-op-amp multiple-feedback (MFB) biquads, ordered by rising pole-Q, with
section gains set so that both op-amp outputs peak at the output's level
(Continuous Time Active Analog Filters, Chapter 10, Sections 10.3.2 and 10.3.3).

```
                  trim3..trim0, en
                          |
                     +---------+  t3..t0, tb3..tb0 (static), enb, vdd_sw
                     | control |-----------+-------------------+
                     | vdd_sw: |           |                   |
                     | rhigh RC|           |                   |
                     +---------+           |                   |
 vin --(source <= 1 k)--> +----------------+--+   +------------+-------+
                          | section_lowq (A)  |mid| section_hiq (B)    |--> vout (ADC, 5 pF)
                          | 11.94 kHz, Q 0.705|-->| 20.63 kHz, Q 2.940 |
                          | gain -1.000       |   | gain -0.944, drawn |
                          +---------+---------+   +---------+----------+
                                    | ib_a                  | ib_b
                          +---------+-----------------------+----------+
                          | bias: beta multiplier, rppd, start-up,     |
                          | off with en_on and enb from control        |
                          +--------------------------------------------+
 vref (vdd/2, from at most 100 ohm) is the signal ground: it drives both
 op-amps' non-inverting inputs and returns C1A and C1B.
```

Each filter resistor is 23 base rppd units in series with trim segments of 1,
2, 4 and 8 units at its x end, each shorted by a transmission gate while its
trim bit is low, so R(code) = R (23 + code) / 29.5. A higher code gives a lower
edge. The capacitors are 24.2 x 24.2 um cap_cmim units (C1A 34, C2A 8, C1B 224,
C2B 3). With both op-amps' Cc the filter holds 165,281 um^2 of MIM, 94.6 % of
the kit's recommended total per chip (MIM.gR, 174,800 um^2), which is why the
noise row is out of reach (see the design notes). Venquad has no digital logic:
the trim pins feed a transistor-level driver, so it has no RTL view and no
OpenROAD flow.

Regulator ripple on vdd must not reach vout - vref, which the ADC samples. The
control block makes vdd_sw from vdd through 7.7 Mohm of rhigh into 24 pF of
MOS gate (a 197 us time constant at typ, 128 us at fast), and vdd_sw supplies
the trim inverters and every switch's n-well, which couple into x. Each
op-amp has 2 pF from its ib line to vdd, and the bias's core and sinks use
10 um channels, so the ib lines follow vdd. vref must be quiet against vss,
because the filter rejects vdd, not a vref that moves with it.

While en is low the filter is powered down. The control block's enable pair gives
enb high and en_on low, the bias turns its core and start-up pull-up off and
pulls both ib lines to vdd, and each op-amp holds its output device's gate
at vss, so vout is undriven and drifts to vin through the resistors. When en
rises, the bias starts through its start-up branch as it does after a supply
ramp. Every device lies inside its model's fitted range (L up to 10 um, at
least 0.3 um of width per finger), which tests/test_device_range.py checks on
every netlist the project writes and on section_hiq as extracted.

## Pins

| Pin | Direction | Range |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| vin | input | vref +- 0.8 V, from at most 1 kohm |
| vref | input | vdd/2, from at most 100 ohm |
| vout | output | vref +- 0.75 V into 5 pF, no DC load |
| trim3..trim0 | input | 0 or vdd, static |
| en | input | 0 or vdd; high runs the filter, low powers it down |

## Results

Section B (section_hiq) is drawn and signed off on its own by
`signoff run signoff/section_hiq.toml` (DRC, LVS, extraction and its hiq_peak
row, SIGNOFF PASS). signoff runs no antenna rules, so `make rules` runs the
kit's antenna deck on it and reads no Ant.* item, with one dantenna on vref
beside the input pair. Every row of `signoff/venquad.toml` simulates section B
extracted and every other block on its schematic. The figures below come from
`.ci/run` on a fresh clone of commit 695557c with an empty HOME and a copy of
the locked limits beside it (159 tests, both configurations whole, 25 min 9 s
on 8 cores). The schematic
noise figure comes from `build/venv/bin/python3 design/noise_attempts.py`. Corners are typ
(tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C, passives wcs) and fast (ff, 3.6 V,
105 C, passives bcs). Mismatch rows use 40 fixed seeds at typ. "Transistors"
means section_hiq extracted with every other block on its schematic, and
"model" the filter model built from that run's block simulations at the same
corner.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| -0.5 dB edge, code chosen at 27 C and 3.3 V | 19.2 to 20.8 kHz | 19.86 and 20.53 kHz | slow at 105 C, typ at -40 C | transistors |
| attenuation at 60 kHz | at least 40 dB | 45.09 dB | slow | transistors |
| passband ripple | at most 0.8 dB | 0.511 dB | fast | transistors |
| ripple over the mismatch set | at most 0.8 dB | 0.545 dB | typ, sample 15 | transistors |
| output offset sigma | at most 3 mV | 1.14 mV | typ, 40 samples | transistors |
| supply current | at most 450 uA | 224 uA | typ | transistors |
| THD, 2 kHz, 1.5 Vpp out, worst code (3) | at most -60 dB (stretch -70) | -79.7 dB | slow | transistors |
| output noise, 10 Hz to 20 kHz, from .noise | at most 80 uVrms (stretch 50) | 123.6 uVrms, not met and recorded as out of reach (122.2 on the schematic) | typ | transistors |
| settling to 1 mV after a 1 V step, 2 ms after the ramp | at most 300 us | 267.1 us | typ | transistors |
| DC gain of the step | -0.6 to -0.4 dB | -0.498 to -0.496 dB | all corners | transistors |
| phase margin, section A / B | at least 55 deg | 83.9 / 66.2 deg | fast | transistors |
| gain margin, section A / B | at least 10 dB | 35.2 / 42.0 dB | fast | transistors |
| bias start-up error, 1 us and 1 ms ramps, and en rising 200 us after the ramp | at most 5 % | 2.5e-5 % | fast | transistors |
| overload recovery to 1 mV, vin 1 ms at either rail (own row) | at most 330 us | 297.8 us (270.3 slow, 291.3 typ), codes 13, 1 and 6 from its own search | fast | transistors, overload bench |
| brown-out recovery to 1 mV, vdd 10 us at 0 V with en held, 2 ms after the ramp (own row) | at most 450 us | 371.1 us (338.4 slow, 342.5 typ), codes 13, 1 and 6 from its own search | fast | transistors, brownout bench |
| supply current with en low, 5 ms after the ramp, at least seven vdd_sw time constants (own rows) | at most 100 nA, 10 nA at typ | 2.26 nA (0.0064 typ, under 0.001 slow) | fast | transistors, shutdown bench |
| wake-up to 1 mV after en rises, vin held at vref + 0.8, - 0.8 and + 0.33 V (own row) | at most 450 us | 362.6 us (345.4 slow, 356.2 typ), codes 13, 1 and 6 from its own search | fast | transistors, wakeup bench |
| supply rejection, 10 Hz to 20 kHz, vref quiet (own row) | at most -50 dB | -56.3 dB (-64.5 slow, -60.4 typ) | fast | transistors, psrr bench |
| supply rejection, 20 kHz to 2 MHz, vref quiet (own row) | at most -40 dB | -55.2 dB (-55.7 slow, -55.6 typ) | fast | transistors, psrr bench |
| peak gain of section B alone (section_hiq) | 8.7 to 9.3 dB | 8.988 to 9.005 dB | all corners | extracted section_hiq |
| model against transistors, gain at 20 kHz | at most 0.3 dB | 0.012 to 0.021 dB | all corners | model and transistors |
| model edge (own row) | 19.2 to 20.8 kHz | 19.91 to 20.54 kHz | all corners and the edge row's extremes | model |
| model ripple (own row) | at most 0.8 dB | 0.520 to 0.555 dB | all corners | model |
| model output offset sigma (own row) | at most 3 mV | 1.05 to 1.25 mV | all corners | model |
| model output noise, printed beside the transistors' | none | 122.5 against 123.6 uVrms (typ), 101.7 / 102.5 (slow), 151.5 / 152.8 (fast) | trimmed code | model and transistors |

The overload, brown-out, wake-up and psrr benches run the trim search of their
own process and passives at 27 C and 3.3 V first, as the product is trimmed,
and print the code they used (`benches/trimmed.py`); at the crossing
fast_low_supply the overload and brown-out benches pick the fast corner's
code 13. The brown-out bench holds en from its own source through the dip,
so that the dip tests the start-up branch. The startup bench also starts the
bias from en with the supply up. The wake-up bench holds en low for 5 ms
with vin at each level, checks that x of section B has stopped drifting
within 10 mV of vin, and reads vout outside vref +- 0.9 V for up to 108 us
after en rises.
Own rows: the trim code lies within 1 to 14 (1, 6 and 13 at slow, typ and
fast, the same codes that the model picks), trim steps within 25 % of
R(code) (18.05 % at typ), the f0 of A over f0 of B moves at most 0.273 % and Q
at most 0.366 % across codes 1 to 14 (limits 0.3 and 0.4 %), and Q of both
sections lies within 0.042 % of design at typ (limit 0.5 %). The planted
faults are caught: C2B of four units by hiq_peak (7.77 dB) and by the
model's ripple (1.53 to 1.55 dB), an open start-up branch by the startup row
(99.999 to 100 % error), ib_b's power-down device wired to vss by
shutdown_current (92 to 249 uA), a lost substrate tie by layout/rules.py,
and vref's antenna diode dropped from layout and netlist by the kit's
antenna deck in `make rules` (48 items on each of Ant.b_Metal5,
Ant.b_TopMetal1 and Ant.b_TopMetal2). The crossings that
CI leaves out are recorded in doc/crossings.rst, the 10,000-draw model budget
in doc/mismatch_budget.rst, and the datasheet is doc/datasheet.rst.

What is not met or not built yet stands in `signoff/pending`, which CI
prints. The noise row is unmet and recorded as out of reach, with its three
attempts in doc/attempts/. The noise and THD stretch targets are printed and
gate nothing.

## Tools

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with the
kit's OSDI models, xschem, KLayout with its Python module (`PYTHON_EXE`),
Python 3.11 or newer with its venv module (Debian's python3-venv), and
`signoff`, the sign-off command installed on the machine. `signoff run`
judges every row of `signoff/venquad.limits.toml` (a copy of the locked
limits) and the project's own rows in `signoff/venquad.toml`. Only a run whose
last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending`
the verdict is SIGNOFF OPEN.

## Set-up

Every Python of the project runs in a virtual environment, `build/venv`,
which `make setup` makes from the python3 on PATH and fills with the exact
versions in `requirements.txt` (numpy, scipy, matplotlib, pytest and what
they need). We pin them because a newer numpy or scipy moves the designed
resistors in their last digits. Debian's own python3 refuses pip outside a
virtual environment (PEP 668), so nothing is installed into the system
Python. On a fresh clone the two commands are:

```
make setup
make ci
```

`make ci` builds the netlists and the GDS, runs the tests, then
`signoff run` on every configuration in `signoff/`, and is what `.ci/run`
calls after it has installed python3-venv where python3 cannot make a virtual
environment. Every other make target does its own set-up first. Outside make,
put the environment first on PATH (`export PATH=$PWD/build/venv/bin:$PATH`),
so that signoff's bench commands find its python3.

## Use

| Command | What it does |
|---|---|
| `make response` | the main job: trim search and the filter's response at the typical corner |
| `make model` | the model bench at the typical corner: block runs, the model and the whole filter at the model's code |
| `make offset-samples` | the dc bench over 100 mismatch samples at typ, written to doc/offset_samples.rst (outside CI, about 10 minutes on three cores) |
| `make mismatch-budget` | 10,000 model draws at each corner, written to doc/mismatch_budget.rst (outside CI, about 15 minutes) |
| `make datasheet` | the datasheet's curves at three corners and noise against temperature, then the plots and doc/characteristics.rst (after `make signoff`) |
| `make fit` | the resistor corrections from the simulated sections (`design/fit_sections.py --extracted` for section B as drawn) |
| `make rules` | our own LU.b, wide-metal and centroid checks and the kit's antenna deck on build/gds/section_hiq.gds |
| `make picture` | the datasheet's picture of section_hiq, doc/section_hiq_layout.png, from the GDS |
| `make crossings` | each block's shortest bench, the recovery benches and the psrr bench at the crossings that CI leaves out, eight at once (doc/crossings.rst) |
| `$PYTHON_EXE layout/section_hiq.py --part NAME` | one layout part alone in a labelled wrapper, for its own DRC and LVS |
| `build/venv/bin/python3 design/noise_attempts.py` | the noise of design variants within the MIM budget |
| `make ci` | netlists, the tests, then `signoff run` on every configuration in `signoff/` (what `.ci/run` calls) |

A single bench at one corner runs with
`signoff sim signoff/venquad.toml BENCH --corner typ --samples 0`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells (opamp, bias, tgate_lowq and tgate_hiq, and control typed out by a script), the section netlists typed out by `design/sections.py`, the top `venquad.spice`, and `generate/`, the script that types out control.sch |
| `layout/` | section_hiq drawn by `section_hiq.py` from its three parts, `pycells.py`, which loads the kit's PCells, `rules.py`, our own LU.b, wide-metal and centroid check, and `antenna.py`, which runs the kit's antenna deck and counts its Ant.* items |
| `design/` | section ordering, gain assignment, MFB synthesis and predistortion |
| `model/` | the filter model (`venquad.py`) and the long mismatch budget (`budget.py`) |
| `benches/` | ngspice decks, `pins.spice` (the trim pins that every deck includes), the shared trim search (`search.py`), `trimmed.py` (a deck on the trimmed filter), and the response, stability and model command benches |
| `measure/` | measurement code used by the benches |
| `tests/` | unit tests; `tests/cases/` holds the test decks |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet with its plots and `figures.py`, which makes them, the design review, design notes, the crossings record, the mismatch budget, and `attempts/`, the noise row's three recorded attempts and the trim_q_move attempt |
| `tests/faults/` | the planted faults, each a patch that a sign-off run applies to a copy |
