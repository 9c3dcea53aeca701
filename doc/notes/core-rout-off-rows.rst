Core Rout read through the off rows
===================================

On the drawn core the rout bench first took the bitline's own resistance with row 0 on and
rows 1 to 15 off. That gave 0.68 GOhm at ff_hot, on the schematic of the core and on the
extracted netlist alike, against 2.4 GOhm at tt. At a bitline of 0.35 V and ff_hot the 15 off
rows conduct about 0.7 nS together, nearly as much as the unit itself, because their cascode
nodes follow the bitline and the off switches leak into them.

The row asks for the unit branch's own output resistance. The bench now takes the bitline's
conductance twice at each point, with row 0 on and with row 0 switched off exactly like the
others (X and Q low), and removes 15/16 of the second from the first. On the extracted core
that leaves 1.29 GOhm at ff_hot, 2.54 GOhm at tt and 3.52 GOhm at ss_cold, all at 0.35 V. The
ff_hot figure agrees with the single-branch schematic bench (1.28 GOhm). A first version
switched row 0 off by X alone, which left its Q switches on, gave it a larger off conductance
than the other rows and read 1.80 GOhm at ff_hot.

The bench also prints the whole bitline's figure (rout_bitline_min_gohm) and writes both
conductances per point to rout_bitline.csv. The off rows' share moves the bitline current by
about 0.1 nA over a 150 mV swing at ff_hot, under 0.1% of a unit, so it does not count against
the INL budget.
