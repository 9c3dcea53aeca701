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
  through VRST plus that step plus its trip point after zeroing, and the code is the number of falling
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
   * - Comparator trip point and delay
     - ``benches/model_tran.sp``
     - trip point after zeroing, found on a slow ramp, and the time from that trip point to the output's fall on a 10 mV-per-clock ramp
   * - VRST's step after the DISCHARGE edge
     - ``benches/model_tran.sp``
     - VRST every 5 ns for 300 ns after the reference is steered onto VINT at k = 0

The comparator's delay is counted from its own trip point, a fixed step above VRST once it has
zeroed its offset, so the comparator bench's delay is counted the same way.

Mismatch
--------

For the yield the model draws 1,000 columns with seed 1. Each draws a part of the unit common to
every cell, which moves the reference too because both copy the one diode reference, a part for
each cell, the mirror ratio, the reference's own part and the comparator's offset. The sigmas are
in ``model/sigmas.toml``, which ``make mismatch`` writes from the matching bench's 100 samples
(doc/records/mismatch.rst). Rows 0 to k - 1 are the active cells, as in the inl bench.

Results
-------

The figures below come from the CI run at commit 324dc16 (``.ci/run`` on a clean clone), with
the parameters and the front end on the extracted core, the zeroed comparator with its trip
step, the mirror's larger units and the integrator's 1 pF on VRST. INL and compression are in
units, and the codes are the model's at k = 0, 1, 5, 11 and 16.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - INL, model
     - 0.00728
     - 0.01526
     - 0.00356
   * - INL, front end on transistors
     - 0.05325
     - 0.06528
     - 0.04572
   * - Largest INL difference (row model_inl, at most 0.25 at tt)
     - 0.06039
     - 0.07936
     - 0.04918
   * - INL from Rout and leakage alone (row model_compression, at most 0.01 at tt)
     - 0.000793
     - 0.000902
     - 0.000919
   * - Least unit Rout, 0.35 to 0.9 V, from the model's sweep
     - 2.34 GOhm
     - 3.49 GOhm
     - 1.28 GOhm
   * - Mirror ratio at 1.6 uA
     - 8.0022
     - 8.0027
     - 8.0072
   * - Reference current
     - 395.46 nA
     - 395.50 nA
     - 395.04 nA
   * - Comparator trip point above VRST, after zeroing
     - 4.72 mV
     - 4.53 mV
     - 5.37 mV
   * - Comparator delay from its trip point
     - 33.8 ns
     - 32.8 ns
     - 35.9 ns
   * - Deepest VRST step after the DISCHARGE edge
     - -0.23 mV
     - -0.29 mV
     - -0.14 mV
   * - Codes
     - 0, 2, 10, 22, 32
     - 0, 2, 10, 22, 32
     - 0, 2, 10, 22, 32
   * - Yield of 1,000 drawn columns (row model_yield, at least 99.9%)
     - 100%
     - 100%
     - 100%

Every drawn column keeps its code within 1 of 2k at every k. The sigmas are those of the matching
record after the comparator's zeroing and the mirror's larger units: the offset 0.42 mV, where
it was 4.5 mV, and the mirror ratio 0.31%, where it was 0.93%. The earlier sigmas, on the
circuits of the CI run at 16b4e78, gave 91.2, 87.5 and 91.2%.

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

The codes bench (the whole column on transistors, ``signoff sim`` at tt and ff_hot on the
circuits of commit 324dc16) reads 0, 2, 10, 22 and 32 for k = 0, 1, 5, 11 and 16, as the model
does. Its crossing errors, from VINT's crossing of VRST after the DISCHARGE edge, are 0.21 to
0.26 code at tt and 0.28 to 0.41 at ff_hot for k = 1 to 16, while the model's are under 0.10 at
tt and reach 0.20 at k = 16 at ff_hot. The model therefore places the conversion about 0.15 code
nearer the centre of the window than the transistors do, and its yield is read with that in
mind. The trip step was chosen from the codes bench, not from the model.

At k = 0 VINT ends within a millivolt of VRST, and the comparator, which trips 4.5 to 5.7 mV
above VRST, already reads crossed at the DISCHARGE edge, so the code is 0 on the transistors and
in the model. VRST's step after that edge is now under 0.3 mV in the model's transient deck,
where it was 4.2 to 4.5 mV before VRST and reset_level moved to quiet tracks in the core and VRST
took 1 pF (doc/notes/vrst-core-coupling.rst).
