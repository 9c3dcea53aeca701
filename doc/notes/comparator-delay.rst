Comparator too slow on the discharge ramp
=========================================

The first comparator had a plain mirror load on its first stage and a class-A second stage. On
the 10 mV-per-clock ramp it switched 82 ns after the crossing at tt, twice the 40 ns budget.

Cause
-----

Near the crossing the first stage's output sat close to its upper rail, about 0.7 V, because
the mirror load gives it a high impedance and nothing bounds its swing. The small differential
current near the crossing had to pull that node down by 0.4 V, and the Miller capacitance of the
second stage's input device added to its load. A diode clamp on that node alone moved the trip
point by 14 mV, because it was not matched on the other side.

Fix
---

The first stage now has diode loads with a cross-coupled pair at 0.8 of their size, so its
outputs swing only a few tens of mV around one V_GS and its gain stays near 5 without
hysteresis. A mirror-loaded second stage turns the two outputs into one, so the systematic
offset cancels. With the tail at 1.4 uA the delay was 30 ns at tt and 31 ns at ss_cold and
ff_hot, with a trip offset of -3 mV, which is the ramp's 0.1 mV/ns times the delay (comparator
bench, schematic, with cim_bias). The second stage was narrowed later, which added up to 1.4 ns
(comparator-enabled-current).
