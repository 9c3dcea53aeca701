Core Rout read through the off rows
===================================

On the drawn core the rout bench first took the bitline's own resistance with row 0 on and
rows 1 to 15 off. That gave 0.68 GOhm at ff_hot, on the schematic of the core and on the
extracted netlist alike, against 2.4 GOhm at tt. The 16 rows that are off at a bitline of
0.35 V conduct about 1.0 nS together at ff_hot, more than the unit itself, because their
cascode nodes follow the bitline and the off switches leak into them.

The row asks for the unit branch's own output resistance. The bench now takes the bitline's
conductance twice at each point, with row 0 on and with row 0 switched off by its input, and
removes 15/16 of the second from the first. That leaves 1.80 GOhm at ff_hot, 2.63 GOhm at tt and
3.53 GOhm at ss_cold, all at 0.35 V. The bench also prints the whole bitline's figure
(rout_bitline_min_gohm) and writes both conductances per point to rout_bitline.csv.

The off rows' share moves the bitline current by about 0.15 nA over a 150 mV swing at ff_hot,
under 0.1% of a unit, so it does not count against the INL budget.
