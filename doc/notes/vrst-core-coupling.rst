VRST and VINT beside switching nets in the drawn core
=====================================================

With the reference and bias taken from the extracted core, the integrator bench gave vrst_kick
of 4.29, 3.95 and 4.49 mV at tt, ss_cold and ff_hot against 0.81, 0.66 and 0.95 mV on the
schematic, and integrator_step up to 0.52 mV. The new vrst bench, which holds the extracted core,
the integrator and the comparator at k = 0, still showed VRST 4.25 mV down within 200 ns of the
DISCHARGE edge once VRST and VINT had tracks of their own (``signoff sim`` of the vrst bench at
tt, extracted core, commit c0b5b65), and 4.06 mV with the comparator taken out of a copy of
that deck. The last of the three nets below was the cause.

Three nets of the bias band were packed into channel tracks beside nets that switch at that edge:

.. list-table::
   :header-rows: 1

   * - Net
     - Neighbours that switch
     - Coupling before
     - Coupling after
   * - VRST
     - the reference's sum (track below), ENB (track above), EN beside its Metal4 link
     - 3.4, 3.9 and 3.1 fF
     - under 0.07 fF each
   * - reset_level, which VRST follows
     - the steering logic (int_m, DISCH, park_m and others) along 107 um of channel two
     - 5.5 fF in all, 24.6 fF of wiring
     - under 0.25 fF in all
   * - VINT
     - the reference's steering gate gate_int, ENB
     - 2.88 fF to gate_int
     - 0.85 fF to gate_int

reset_level was the largest cause. It is a node of a few tens of fF fed by a current source, the
steering logic kicked it by about 20 mV at the edge, and the VRST follower passed the kick on
whole while reset_level recovered over about 150 ns.

The bias band's channels now hold VINT, VRST and reset_level on tracks of their own between the
two channels, each between VSS tracks that both VSS links meet, and VRST's Metal4 link runs
between two VSS links. The packer no longer places those nets. The core grew by 3.1 um in height,
to 11,727 um^2, and DRC and LVS pass (``signoff run signoff/noumac_core.toml --only drc,lvs``).

VRST still has 4.1 fF to VBN and 3.1 fF to the diode's drain in the branch band, where the Metal2
stubs of the diode units' gates cross its track. Both are bias nodes that move by well under a
millivolt at the DISCHARGE edge, so they were left.

With reset_level moved as well, the vrst bench gave 1.02 mV at tt (commit 227f963), the same
as the schematic core (1.05 mV). The rest came from the integrator's park node. At k = 0 it carries no
current, so the falling gate of the park switch and the mirror output's charge move it by about
10 mV, and its three followers, whose gates are VRST, pass that on. 0.25 pF on the park node
holds it, and the vrst bench gives 0.45 mV at tt and 0.44 mV at ss_cold (commit fe1001c). What
remains comes mostly with the comparator, whose enable step (0.87 mV at tt) still settles through
the bias when DISCHARGE starts and whose input pair moves as VINT falls through VRST.

The dummy that balances the integrator's steering charge on VINT (integrator-extracted-core.rst)
leaves VINT a little further below VRST at that edge, and took the tt figure to 0.487 mV
(commit db4366b). VRST's own capacitor is therefore 1 pF instead of 0.5 pF, which gives 0.416 mV
at tt in a copy of that deck. The bias then settles within 0.05% 8.48 us after EN at ss_cold
(rout bench, schematic, commit f0189a0), against 9.6 us of WAKE.
