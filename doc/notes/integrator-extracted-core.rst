Integrator bench on the drawn core
==================================

The integrator bench now takes its bias, its 16 branches and its reference from cim_core, so
signoff runs it on the extracted core. Each of its two slices (k = 16 and k = 0) holds one core
and one integrator, with the front end's 10 fF wire loads between them. The three mirror rigs
keep a schematic bias of their own, since the mirror ratio does not depend on where VBN comes
from.

Operating point
---------------

The first runs of the bench on the extracted core found no operating point at tt: dynamic and
true gmin stepping and source stepping all failed, and the transient operating point that
ngspice falls back on ended in "timestep too small". At ff_hot the fallback succeeded, which
leaves the bias waking rather than settled, and that run then passed its 6 minutes with a 1 ns
step. Nodesets alone converged for one set of values and failed for values 2.5 mV away. With
KLU in place of the sparse solver and nodesets near the bias levels, dynamic gmin stepping
converges at every corner. The sequence starts 1.4 us earlier and the step is held to at most
5 ns, so a corner takes about 2 minutes of one core.

Steering step at k = 0
----------------------

With the mirror's new units and 0.25 pF on the park node, integrator_step reached 0.509 mV at
ff_hot (``signoff sim`` of the integrator bench, extracted core, commit fe1001c), where INTEG
rises at k = 0: MSI's gate falls and draws charge from VINT, while the mirror output brings VINT
the park node's level, which sits lower at k = 0 than at k = 16. The same edge gave -0.375 mV
without the park capacitor. A 0.3/0.13 PMOS dummy on VINT, gated by gate_park, returns MSI's
gate charge at both INTEG edges, and brings the largest step at ff_hot to 0.41 mV in a copy of
that run's deck. A 0.5/0.13 dummy gave 0.35 mV at ff_hot but would take the k = 16 step at tt
to about 0.44 mV.

Figures
-------

Every figure below comes from ``signoff sim`` of the integrator bench on the extracted core at
commit f0189a0, with VRST's capacitor at 1 pF (vrst-core-coupling.rst). The third design review
found vrst_kick of 4.29, 3.95 and 4.49 mV and integrator_step of 0.482, 0.464 and 0.520 mV on the
core as first drawn.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - integrator_step (mV, at most 0.5)
     - 0.351
     - 0.349
     - 0.413
   * - vrst_kick (mV, at most 2)
     - 0.078
     - 0.071
     - 0.081
   * - mirror_ratio (%, at most 0.3)
     - 0.052
     - 0.125
     - 0.048
   * - bl_k16_mv (mV)
     - 585
     - 417
     - 763

A run takes 81, 118 and 112 s of one core at tt, ss_cold and ff_hot, so the bench's minutes are
3.
