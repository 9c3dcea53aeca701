Column model
============

The column model in ``model/column.py`` predicts VINT at the end of INTEGRATE, the INL of that
voltage and the code for every k from 0 to 16. Its parameters come from small decks that the
model bench runs at the corner it is given, on the extracted core and the schematic mirror,
reference and comparator. You run it like any other bench::

    signoff sim signoff/noumac.toml model --corner tt

The bench writes its decks, their logs and tables into the run folder, and ``model.csv`` there
holds one row for each k with the model's and the front end's VINT and INL and the model's code.

Equations
---------

The model follows one conversion step by step:

- The unit current I_u(V) is the bitline current with row 0 on less 15/16 of the current with
  every row off, and one off cell leaks 1/16 of the latter. The unit's Rout is the inverse of
  the slope of I_u.
- The column current at k is k I_u(V_BL) + (16 - k) I_off(V_BL), where the bitline voltage
  V_BL is the mirror input's voltage at that same current.
- VINT rises at I_out(I_column, VINT) / C(VINT) for 32 clocks, from VRST plus the step that the
  reset release, the steering edges and the comparator's enable leave at k = 0.
- The reference takes VINT down at I_ref(VINT) / C(VINT). VRST steps at the DISCHARGE edge and
  recovers over about 100 ns. The comparator switches its delay after the last time VINT falls
  through VRST plus that step plus its static offset, and the code is the number of falling
  clock edges before that switch, floored at 0 and held at 63, exactly as the controller counts.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
     - Taken from
   * - Unit current and off-cell leakage against the bitline
     - ``benches/model_dc.sp``
     - DC sweeps of the core's bitline from 0.2 V to VDD in 10 mV steps
   * - Bitline voltage and mirror output against the mirror's input current
     - ``benches/model_dc.sp``
     - DC sweep of a bench current from 0 to 4 uA at seven VINT levels, and a log sweep down to 1 fA
   * - VINT capacitance
     - ``benches/model_dc.sp``
     - .ac at 1 MHz at three VINT levels, with the mirror, reference, comparator and wires on VINT
   * - Reference current against VINT
     - ``benches/model_dc.sp``
     - DC sweep of VINT with DISCH high
   * - Pedestal at k = 0
     - ``benches/model_tran.sp``
     - VINT less VRST at the end of 32 clocks with every row off, through kit inverters
   * - Comparator offset and delay
     - ``benches/model_tran.sp``
     - DC trip point, and the time from that trip point to the output's fall on a 10 mV-per-clock ramp
   * - VRST's step after the DISCHARGE edge
     - ``benches/model_tran.sp``
     - VRST every 5 ns for 300 ns after the reference is steered onto VINT at k = 0

The comparator's delay is counted from its own trip point, so the offset and the delay add up
to the comparator bench's figure, which is counted from VRST.

Mismatch
--------

For the yield the model draws 1,000 columns with seed 1. Each draws a part of the unit common to
every cell, which moves the reference too because both copy the one diode reference, a part for
each cell, the mirror ratio, the reference's own part and the comparator's offset. The sigmas are
in ``model/sigmas.toml``, which ``make mismatch`` writes from the matching bench's 100 samples
(doc/records/mismatch.rst). Rows 0 to k - 1 are the active cells, as in the inl bench.

Results
-------

The figures below come from the CI run at commit 16b4e78 (``.ci/run`` on a clean clone), with
the parameters and the front end on the extracted core and the integrator's 0.5 pF on VRST
(doc/notes/vrst-steering-kick.rst). INL and compression are in units, and the codes are the
model's at k = 0, 1, 5, 11 and 16.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - INL, model
     - 0.00046
     - 0.00310
     - 0.00566
   * - INL, front end on transistors
     - 0.04230
     - 0.06676
     - 0.03032
   * - Largest INL difference (row model_inl, at most 0.25 at tt)
     - 0.04184
     - 0.06977
     - 0.02657
   * - INL from Rout and leakage alone (row model_compression, at most 0.01 at tt)
     - 0.000257
     - 0.000357
     - 0.001104
   * - Least unit Rout, 0.35 to 0.9 V, from the model's sweep
     - 2.73 GOhm
     - 3.56 GOhm
     - 1.28 GOhm
   * - Mirror ratio at 1.6 uA
     - 7.9999
     - 8.0002
     - 8.0024
   * - Reference current
     - 395.45 nA
     - 395.49 nA
     - 395.04 nA
   * - Comparator offset, static
     - 0.661 mV
     - 0.235 mV
     - 1.077 mV
   * - Comparator delay from its trip point
     - 37.4 ns
     - 34.9 ns
     - 42.4 ns
   * - Deepest VRST step after the DISCHARGE edge
     - -4.25 mV
     - -4.23 mV
     - -4.47 mV
   * - Codes
     - 1, 3, 10, 22, 33
     - 1, 3, 11, 23, 33
     - 1, 3, 10, 23, 33
   * - Yield of 1,000 drawn columns (row model_yield, stretch, at least 99%)
     - 91.2%
     - 87.5%
     - 91.2%

The yield misses its stretch row at every corner. With each sigma drawn alone at tt, the
comparator's offset (4.5 mV) leaves 97.1% and the mirror ratio (0.93%) 99.8%, while the unit
and the reference alone leave every column within 1 of 2k. Without the offset the yield is
99.4% (98.6% at ff_hot). These shares were computed with the model's own functions on the
tables of ``signoff sim`` runs at commit cbc163a, before VRST had its capacitor, when the yield
read 93.2, 89.8 and 92.0%.

Agreement with the transistors
------------------------------

The model leaves out what happens between the rows' switching at START and the reset's
release, and it takes the pedestal once, at k = 0. A copy of the inl deck that also read VRST and
VINT around each reset release was run at tt and at ss_cold on the extracted core, before VRST
had its capacitor. At tt, VRST had not quite settled from the X edges by the end of SETTLE at
the largest k, so VINT started INTEGRATE 0.9 mV higher at k = 16 than at k = 12. That tilts the
endpoint line and gave the front end its INL of 0.026 unit, which the model does not show. With
the capacitor the same bow reaches 0.042 unit (VINT 0.57 mV higher at k = 16 than before). At
ss_cold VINT started INTEGRATE 1.5 mV higher at k = 1 than at k = 2, most of the front end's
0.11 unit INL there, and with the capacitor the front end reads 0.067. Every model run also
includes the comparator's enable in its pedestal (about 0.75 mV on VINT), which the inl bench
leaves disabled, so the model's VINT lies about that much above the front end's at every k.

The codes bench (the whole column on transistors, CI run at 16b4e78) read 1, 2, 11, 23 and 33
at tt, 1, 2, 10, 23 and 32 at ss_cold and 0, 2, 11, 23 and 33 at ff_hot. With the falling-edge
capture the code steps to 2k + 1 once the crossing error passes 0.5 - d/T, about 0.19 code at
tt. The codes bench's crossing errors at k = 5 and 11 (0.26 and 0.32 at tt) lie past that step
and the model's (0.11 and 0.16) short of it, so the two differ by one code there. The model
gives 3 at k = 1, where the transistors give 2. Its crossing there, about 200 ns after the edge,
still meets 1.4 mV of the VRST step that its transient deck read.

At k = 0 VINT ends within a millivolt of VRST. Before VRST had its capacitor, the steering edges
at DISCHARGE pulled the integrator's parked node down by 15 mV within 2 ns (tt), and the gates
of its parking followers, which sit on VRST, carried that step to VRST while the reset was open.
VRST fell by 11 mV within 20 ns and recovered over about 100 ns, so the comparator read "above"
again past the first falling edge, and every corner gave code 1. The capacitor holds that kick
to under 1 mV in the integrator bench. With the comparator enabled on VINT and VRST, the model's
transient deck still finds VRST 4.2 to 4.5 mV down about 50 ns after the edge, and the model
gives 1 at k = 0 at every corner. The transistors now give 0 at ff_hot and 1 at tt and ss_cold.
