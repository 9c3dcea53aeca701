Design review
=============

The plan went through one review before any design work, from the requirements and the plan
alone. Each case was worked through by hand at the worst corner, with real loads, and only faults
that a case could show were kept (R1 to R13). A second reading of the plan and the specification
added S1 to S3. The table keeps each failing case, its severity, the fix or the reason for none,
and the test or run that covers it. Changes that the first cut made to the plan follow the table.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - X switches every row on at the START edge. Only the diode and the reference hold VBN,
       which drops 130 to 250 mV and recovers with a time constant near 0.65 us. With a SETTLE
       of 32 clocks every cell starts INTEGRATE 4 to 16% low and the code at k = 16 falls by up
       to one code.
     - high
     - SETTLE is long enough for VBN to settle within 0.2 mV, and the static gate load on VBN
       is kept under 3.5 pF. The plan's 64 clocks became 48 once the VBN step bench showed at
       most 41 (D12).
     - VBN step bench at every corner; codes bench (X goes from 0 to its pattern on each START
       edge); inl bench returns X to 0 before each conversion
   * - R2
     - At k = 0 the steering and reset edges leave VINT a few mV under VRST, the comparator reads
       "crossed" before DISCHARGE, and removing the synchronizer latency wraps the code to 61 or 62.
     - high
     - The synchronizer is held at "above" until the DISCHARGE edge, the code is floored at 0,
       saturates at 63, and DISCHARGE ends at 63.
     - Icarus test cases "comparator low before DISCHARGE" and "never crosses";
       codes bench k = 0 at every corner
   * - R3
     - Make-before-break steering ties VINT to a rail through both switches and moves it by up
       to 4.5 mV at an edge; idle drains at the rails add charge sharing.
     - medium
     - Break-before-make steering with a gap under 1 ns, and both idle currents parked on nodes
       inside the VINT range.
     - integrator bench, VINT step at each edge for k = 0 and 16
   * - R4
     - A fit of Rout over 0.35 to 0.9 V reports an average, so a dip at the low end passes. A DC
       sweep also moves 200 nA by less than ngspice's default tolerance.
     - medium
     - The rout bench takes the local Rout at each bitline point and reports the least.
     - rout bench; tests of ``benches/rout.py`` (a dip, a reversed sweep, bad files)
   * - R5
     - The wake budget left out the 4 pF integrator that VRST charges from 0 V, and no bench kept
       the weights through standby.
     - medium
     - WAKE is sized with the integrator load, and the codes bench writes, enters standby,
       wakes and converts without rewriting.
     - codes bench sequence at every corner; standby current taken from a transient after a write
   * - R6
     - At ff_hot an off cell leaks about 1% of a unit, 0.3 code at k = 0 over 16 cells.
     - medium
     - Off-cell leakage is held under 0.2% of a unit at ff_hot by the gating of the branch.
     - rout bench prints ``i_off_na``; codes bench k = 0 at ff_hot
   * - R7
     - A comparator that idles with equal inputs sits at its trip point and draws several uA in
       every reset phase.
     - medium
     - The comparator is enabled from 8 clocks before DISCHARGE until DONE, and its bias and
       output stage are off, with the output defined, while disabled.
     - comparator bench (``idle_na``, ``enabled_ua``); fullscale bench supply figure
   * - R8
     - Sampling on the falling edge does not center the code window once the comparator delay d
       counts, so the delay spread costs 0.3 code, not 0.15.
     - medium
     - The code error budget is kept for each sign against 1.5 - d/T and 1.5 + d/T, with d
       measured at each corner.
     - comparator bench ``delay_ns`` at every corner; codes bench at every corner
   * - R9
     - The kit draws a width and length error for every device, so units of 0.28 um give a unit
       sigma near 2.2% and minimum widths fail.
     - medium
     - Every matching unit is at least 0.5 um wide, and the cell source is two units in parallel.
     - unit bench, 40 seeds; 200 seeds outside CI (``doc/records/mismatch.rst``)
   * - R10
     - The inl run is about 200 us of simulation, and a planted fault that reran it at every
       corner would double the CI time.
     - medium
     - The inl bench runs the front end alone with no clock (D1), and planted circuit faults
       are aimed at short rows. The seconds of one core per simulated microsecond are measured
       for every bench, and each bench's minutes set from its slowest corner.
     - run times in the README
   * - R11
     - START during a conversion was sampled while READY stayed high.
     - low
     - READY is low from START until VALID, and START is acted on only in IDLE and DONE.
     - Icarus test case "START during a conversion"
   * - R12
     - The always-on glue leaked about 130 nA at ff_hot.
     - low
     - The row inverters and write drivers sit on the switched supply, so the always-on glue is
       the EN buffer, the reset synchronizer and the isolation gates.
     - standby bench at ff_hot
   * - R13
     - At ff, 70 C and 1.08 V with the MIM at its low end, k = 16 swings 356 mV and leaves about
       0.26 V for the mirror output stack.
     - low
     - Kept as a crossing of the ranges to run before the corners are closed.
     - integrator bench at the crossing fast_hot_low (``doc/records/crossings.rst``)
   * - S1
     - The rout row is judged on the schematic, while the specification asks for Rout on the
       extracted core. A drawn core at 0.8 GOhm would pass a schematic at 1.3 GOhm.
     - high
     - A configuration of kind analog for the drawn core, with DRC, LVS and the rout row on its
       extracted netlist at every corner.
     - ``signoff/noumac_core.toml``: DRC, LVS and the rout row on the extracted core at every
       corner; the column's benches also run on the extracted core
   * - S2
     - The controller's reset could be released with VDDL still rising behind a slow header,
       so the phase register leaves WAKE early at ss_cold.
     - medium
     - The header is sized for a VDDL time constant of a few ns with its decoupling, a weak
       pull-down holds VDDL at 0 V in standby, and the synchronizer releases reset no sooner
       than the second CLK edge, at least 100 ns after EN.
     - wake bench at every corner (``wake_vddl`` row, ``vddl_at_release_pct``)
   * - S3
     - The codes bench never overwrote a stored 1 with a 0, so a weak write of the true side
       would pass.
     - medium
     - The codes bench writes the complement 0x4A12 and lets it settle before writing 0xB5ED,
       so every cell is overwritten from the opposite value.
     - codes bench conversions at every corner

Second review, after the first cut
----------------------------------

The first cut was read as netlists, benches and results, together with the changed plan, and each
case below was shown by a run or by the plan's own numbers (D1 to D12).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The inl bench ran 17 whole conversions, 70 to 95 minutes a corner, and CI took 95 to 100
       minutes on 8 cores, which a 2-core machine cannot finish in time.
     - high
     - The inl bench runs the front end alone with no clock: bias, branches with their 6T cells,
       mirror and integrator, with the reference and comparator as loads, and the reset and
       steering driven from the bench through kit inverters. X switches at the start of each
       SETTLE and VINT is read at the end of INTEGRATE, both as long as the controller makes them.
     - inl bench at every corner; CI time and core-minutes in the README
   * - D2
     - The codes bench was 82 us of the whole column, over 25 minutes of one core at the slowest
       corner, with its minutes set from the tt rate.
     - high
     - SETTLE is 48 clocks, chosen from the VBN step bench (D12), X is released 8 clocks after
       DISCHARGE starts, and the writes and standby before WAKE are shorter, so the bench is
       68 us. Each bench's minutes are 1.4 times its slowest corner's run.
     - codes bench at every corner in CI
   * - D3
     - With the falling-edge capture and a 30 ns delay the code is 2k only for crossing errors in
       (-0.8, 0.2], and nothing showed how far a code of 2k + 1 was from 2k + 2.
     - medium
     - The codes bench prints each conversion's crossing error and the least late and early
       margin against 1.5 -/+ d/T, with d measured in the same conversion.
     - rows ``codes_late_margin`` and ``codes_early_margin`` (at least 0.3 code) at every corner
   * - D4
     - At k = 0 the comparator can read crossed at the DISCHARGE edge, so a crossing time read
       from that edge has no value and a failed measure voids the run.
     - medium
     - The bench checks the comparator at the DISCHARGE edge before it measures, writes no
       crossing for such a conversion, and the measurement accepts that only at k = 0.
     - codes bench k = 0 at every corner; tests of ``benches/measure.py``
   * - D5
     - The cim_core LVS schematic built from the leaf cells would hold their cparasitic wire
       loads, which signoff's LVS refuses.
     - high
     - The core's LVS schematic is built from copies of the leaves without wire loads; the
       schematic benches keep the loads.
     - noumac_core LVS
   * - D6
     - Magic's generator writes rppd without EXTBlock, so LVS would fail on the bias resistor.
     - medium
     - The layout build adds EXTBlock over the resistor.
     - noumac_core LVS
   * - D7
     - The integrator and comparator benches carried no row, so CI did not run them.
     - medium
     - Project rows at the Blocks table's budgets at every corner.
     - integrator and comparator rows in CI
   * - D8
     - Thin margins before layout: Rout 1.18 GOhm at ff_hot, and a unit sigma of 2.21% from a
       40-seed estimate good to about 11%.
     - medium
     - A 200-seed unit record and a 100-seed DNL record outside CI (``make mismatch``), and the
       Rout margin kept on the extracted core.
     - ``doc/records/mismatch.rst``; noumac_core rout row
   * - D9
     - The comparator's offset and the mirror's ratio mismatch are not budgeted.
     - medium
     - Mismatch runs of both and a model of the column that draws from them. Over 100 samples
       the comparator's offset sigma is 4.5 mV and the mirror ratio's 0.93%.
     - ``make mismatch`` (doc/records/mismatch.rst); the model bench's stretch row
       ``model_yield``, which misses (doc/model.rst)
   * - D10
     - At ss, 70 C and 1.08 V Rout was 1.033 GOhm at a bitline of 0.35 V, because the cascode top
       was out of saturation there.
     - high
     - The composite cascode's bottom is 2/1 and the VCN chain 6 diodes, which gives 1.22 GOhm
       there and 1.28 at ff_hot (doc/notes/branch-rout-hot-slow.rst).
     - row ``rout_hot_slow`` (at least 1.18 GOhm at ss, 70 C, 1.08 V)
   * - D11
     - The comparator bench started its ramp at a fixed 0.45 V, below the trip point once the
       enable edge lifted VRST, and printed a delay of 664 ns for 33 ns.
     - medium
     - The ramp starts a fixed step above VRST as the bench finds it.
     - comparator rows at every corner
   * - D12
     - No bench showed the bias loop's response, and the codes bench's VBN figure read VBN while
       it still recovered from the previous conversion.
     - medium
     - A bench with no clock switches all 16 cells on at once and prints VBN's overshoot and its
       time to settle within 0.2 mV. The codes bench prints VBN's drift across INTEGRATE.
     - rows ``vbn_settle`` (at most 48 clocks) and ``vbn_overshoot`` (at most 10% of the dip)
   * - D13
     - At k = 0 the codes bench read code 1 at every corner. INTEG falls on the DISCHARGE edge,
       the mirror's park node takes the steering edge, and its three followers, whose gates are
       VRST, pulled VRST down by 10 to 12 mV for about 50 ns. The comparator saw VINT above VRST
       again and crossed after the first sample.
     - high
     - A 0.5 pF MIM capacitor holds VRST in the integrator, which cuts the kick to 0.81 mV at tt
       (doc/notes/vrst-steering-kick.rst). The integrator bench now drops INTEG on the
       DISCHARGE edge at k = 0, as the controller does, and reads VRST there.
     - row ``vrst_kick`` (at most 2 mV); codes bench k = 0 at every corner, which now reads 0
       at ff_hot and still 1 at tt and ss_cold (listed in ``signoff/pending``)
   * - D14
     - The plan gives the comparator 0.15 mV of input noise. Before D13, the noise bench found
       0.73 to 0.78 mV at its first stage (``signoff sim`` at 500779d, three corners). VRST's own
       noise density there equalled the comparator's input-referred density, because VRST came
       from a source follower of about 100 nA with little capacitance.
     - low
     - None needed for the stretch row, which holds at every corner. The 0.5 pF of D13 also
       narrows VRST's noise bandwidth, and the comparator's share fell from 0.75 mV
       (``signoff sim`` of the noise bench at 500779d) to 0.64 mV at tt (CI run at 16b4e78).
     - noise bench at every corner (row ``noise_stretch``)

Third review, after the drawn core, the model and the flow
----------------------------------------------------------

The landed column was run from a clean clone, the drawn core was read from its script, GDS and
extracted netlist, and the plan's new sections (margin over mismatch, four-bit weights, the whole
column drawn, CPU) were read against the specification (E1 to E12, F1 to F5). Cases of the
core's second drawing and of the four-bit mode are planned, and their fix is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Branch, diode and reference units of 0.6/10 stand at different pitches, gaps and tie
       distances, the reference's centroid is about 50 um from the cells', and only the branch
       row has end dummies.
     - high
     - Planned for the core's second drawing: one pitch, gap and tie distance, the reference
       mirrored about the branch band and centred on the cells, dummies on four sides.
     - planned; ``core_matching`` in ``signoff/pending``
   * - E2
     - The reference's common-centroid pairing lays Metal5 tracks and risers over unit gates,
       and Metal4 covers a third of three diode gates.
     - medium
     - Planned for the second drawing: each reference unit one column, no metal above Metal2
       over a matched gate.
     - planned; ``core_matching``
   * - E3
     - VINT ran between ENB and the reference's steering gate with 2.88 fF and no shield.
     - high
     - VINT, VRST and reset_level sit on tracks of their own between VSS tracks in today's
       script (doc/notes/vrst-core-coupling.rst); VINT has 0.85 fF left to the steering gate.
       The named tracks of every net come with the second drawing.
     - integrator bench on the extracted core at every corner (rows ``integrator_step`` and
       ``vrst_kick``)
   * - E4
     - The core holds 2,138 um^2 of gate in 4,420 um^2 of device cells, and is 11,234 um^2
       with devices at 39% of its area.
     - medium
     - Planned for the second drawing, devices at 70% of the area. The shielded tracks took the
       core to 11,727 um^2.
     - planned; ``core_area``
   * - E5
     - A third of the core script is a row placer and channel packer, with pad offsets typed as
       bare numbers.
     - medium
     - Planned for the second drawing: every net on a named track in floorplan order, offsets
       read from the generated cells. VINT, VRST and reset_level already left the packer.
     - planned
   * - E6
     - cim_branch, cim_bias and cim_integrator are typed out by scripts.
     - low
     - Planned: the leaves drawn in xschem and the writers retired.
     - planned
   * - E7
     - The model found 87.4 to 91.3% of 1,000 drawn columns within 1 of 2k, from a 4.5 mV
       comparator offset sigma and a 0.93% mirror ratio sigma on a window leaning late.
     - high
     - The comparator zeroes its offset in the last 16 clocks of SETTLE (0.40 mV sigma over 20
       samples at tt), the mirror's units are two 3/10 PMOS in series (0.31% over 100 samples),
       and a trip step of 4.6 to 5.7 mV above VRST centres the window.
     - rows ``comparator_offset``, ``codes_late_margin``, ``codes_early_margin``,
       ``codes_margin_balance`` and ``model_yield``; ``doc/records/mismatch.rst``
   * - E8
     - CI took 28 to 36 minutes on 8 cores and 132 to 163 core-minutes, with the codes bench at
       23 to 30 minutes of one core.
     - high
     - Planned: the existing runs cut to 100 core-minutes, no run over 20 minutes of one core.
     - planned; ``ci_time`` in ``signoff/pending``
   * - E9
     - On the extracted core VRST kicked 3.95 to 4.49 mV at the DISCHARGE edge, through 3.4 fF
       to the reference's sum node and about 5.5 fF from reset_level to the steering logic, and
       k = 0 read code 1 at tt and ss_cold.
     - high
     - VRST and reset_level on quiet tracks with VSS beside them, 0.25 pF on the mirror's park
       node and 1 pF on VRST (doc/notes/vrst-core-coupling.rst).
     - row ``vrst_discharge`` (at most 0.5 mV, extracted core, comparator zeroed and on);
       codes bench k = 0 at every corner
   * - E10
     - integrator_step was 0.46 to 0.52 mV on the extracted core, against 0.5 mV, and was judged
       on the schematic only.
     - high
     - The integrator bench takes its bias, branches and reference from cim_core, and a dummy on
       VINT gated by the park gate returns the steering switch's gate charge
       (doc/notes/integrator-extracted-core.rst).
     - rows ``integrator_step`` and ``vrst_kick`` on the extracted core at every corner
   * - E11
     - A column deck with a 20 ns largest step moved a weight cell at ff_hot when the comparator
       switched, and the next code was 2 from 2k.
     - high
     - Every bench that holds written weights reads the 16 cells back and prints the count that
       flipped; the converting benches take a 5 ns largest step (doc/notes/weight-cell-flip.rst).
     - rows ``codes_weights`` (every corner), ``fullscale_weights`` and ``standby_weights``
   * - E12
     - Eight mismatch draws of the whole column put two columns outside 2k +- 1.
     - high
     - As E7, with a whole-column mismatch record checked against the model.
     - ``make column-mismatch`` (doc/records/column_mismatch.rst)
   * - F1
     - With four weight cells a row, standby would reach about 380 nA at ff_hot.
     - high
     - Planned with the four-bit mode: each cell at most 1.5 nA at ff_hot.
     - planned
   * - F2
     - Gating the smaller branches at their source gates would dip VBN 150 to 300 mV.
     - high
     - Planned with the four-bit mode: drain switches on the smaller branches.
     - planned
   * - F3
     - In MODE = 1 every millivolt counts twice as many codes, and the 0.75-code window leaves
       S = 237 and 239 failing in about one column in five.
     - high
     - Planned with the four-bit mode. The trip step and VRST's quiet track built here serve
       both modes, since both discharge at 10 mV a clock.
     - planned; ``vrst_discharge`` now
   * - F4
     - Ten times the comparator's area for 1.5 mV of offset would slow it to about 150 ns.
     - medium
     - The comparator zeroes its offset at today's sizes and 1.4 uA tail
       (doc/notes/comparator-zero-switch-leakage.rst).
     - rows ``comparator_offset``, ``comparator_delay``, ``comparator_enabled``,
       ``vrst_discharge`` and ``supply``; fault ``comparator_zero_phase``
   * - F5
     - The CPU budget left 40 core-minutes for new work that needs over 100.
     - high
     - Planned with E8.
     - planned

Changes to the plan
-------------------

The PMOS cascode bias of the mirror and the comparator's tail bias are made inside those blocks
from VBN and VCN, so each PMOS bias tracks the devices that it biases and only the NMOS biases
and VRST leave the bias generator.

The cascode of each cell is a composite pair with one gate, because a single wide cascode gave
under 1 GOhm at a bitline of 0.35 V. It is 10/1 over 2/1, with a VCN chain of 6 diodes, because
10/1 over 1/1 left the top out of saturation at ss, 70 C and 1.08 V (D10). The reference units use
the same composite, four in series.

The source unit is 0.6/10 rather than 0.55/9, for the unit sigma, and the diode reference is
eight strings of two units in series, which keeps the cells' current density.

An off cell also opens two minimum-size switches, gated by X and Q, between its source and its
cascode, which holds the off-cell leakage at ff_hot to 0.21 nA (R6).

The reference's sum is steered by cascodes whose gates swing between VCN and VSS, so the sum node
does not follow VINT during the discharge.

The benches that run the controller on the kit's cells draw each 1 ns input edge as four
straight pieces and hold it for four more points (EN in twenty pieces, held over 5 ns). The
waveform is unchanged; the extra breakpoints keep ngspice's steps short while the flip-flops
switch, because a failed step is never recovered with the kit's MOS model under OSDI
(doc/notes/controller-timestep.rst). The dnl bench draws its wordline and row edges the same way.

The power switch is sized for about 150 Ohm, with 4.5 pF of gate capacitance on VDDL and a weak
pull-down that holds VDDL at 0 V in standby (S2).

The write drivers are a kit buf_8 on BLW and inv_8 on BLWB. The interface lets every wordline rise
at once, and with buf_2 and inv_2 sixteen cells held the write lines off their levels at ff_hot
(doc/notes/write-driver-strength.rst).

The dnl bench reads the column current settled in a transient, 3 us after each row turns on,
rather than from a DC operating point for each count. Those operating points settled in a second
solution with VBN near 0 V and no column current (doc/notes/dnl-operating-point.rst).

The wake bench reads VDDL at the clock edge whose sampling releases the controller's reset, and
prints the droop that the same edge's switching current causes on its own. Read after that edge,
VDDL showed the droop (98.7% at tt) rather than whether it had settled (100.0%), both from
``signoff sim`` runs of the wake bench at tt, schematic.

SETTLE is 48 clocks and WAKE 96. The VBN step bench shows VBN within 0.2 mV at most 44 clocks
after all 16 cells switch on (extracted core, ss, 70 C, 1.08 V), and the rout bench's wake copy
shows the bias within 0.05% at most 8.6 us after EN (schematic, same crossing). Both shorten every
run of the whole column.

The front end (weights, core, mirror and integrator, comparator) is one subcircuit,
``noumac_front``, which the column and the front-end benches share.

The drawn core is 11,234 um^2 against the plan's 5,000 um^2, because every device is its own
generator cell wired in channels and series devices do not share diffusion. It is listed in
``signoff/pending``.

The core's rout bench holds the whole bitline, where the 15 rows that are off conduct about
0.7 nS together at ff_hot and a bitline of 0.35 V. It measures the bitline with row 0 on and with
it off, and ``benches/rout.py --rows 16`` takes 15/16 of the second out to leave the unit
branch's own Rout (doc/notes/core-rout-off-rows.rst). The whole bitline is printed beside it.

The project's own LU.b and wide-metal measurement runs as a project test on the built core GDS
(``tests/test_core_layout.py``), because signoff takes figures from a command bench only where
the command reads the extracted netlist.

VRST is held by a MIM capacitor in the integrator, first 0.5 pF and now 1 pF, because the
mirror's park followers passed each steering edge onto it (D13). The benches that stand in for
the integrator on VRST carry the same capacitor.

The comparator cancels its own offset. In the last 16 clocks of SETTLE, while the integrator's
reset holds VINT on VRST, AZ closes M2N2 of the second stage as a diode, and a 96 fF capacitor
from the first stage's output X to M2N2's gate stores the level at which both stages balance.
After AZ falls the comparator trips where it balanced, less a fixed step: a 0.54/10 source on
the tail's bias moves its current from X to XA and lifts the trip point by 4.8, 4.6 and 5.7 mV
at tt, ss_cold and ff_hot. That is the comparator's delay times the discharge slope, about 3 mV,
plus the column's own crossing error of about 0.2 code, so the code window is centred on the
conversion rather than on the comparator alone. The comparator is enabled from count 32 of
SETTLE, 16 clocks ahead of AZ, so that VRST has recovered from the enable edge before the level
is stored. Over 20 samples at tt the offset bench finds a sigma of 0.40 mV (``signoff sim`` at
ab3fc30, schematic), where the matching record found 4.5 mV over 100 samples before the change.

The mirror's nine units are each two 3/10 PMOS in series, which brings the ratio sigma from
0.93% to 0.31% over 100 samples of the matching bench at tt (doc/notes/mirror-ratio-sigma.rst).
VRST is held by 1 pF, and the mirror's park node by 0.25 pF, against the kick of the park
followers and the comparator's pull as VINT falls through VRST (doc/notes/vrst-core-coupling.rst).
