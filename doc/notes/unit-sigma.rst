Unit sigma above limit on the fixed seeds
=========================================

The first branch gave a unit sigma of 2.91% on the 40 fixed seeds, against 2.5%, although 200
seeds gave 2.2%. M1 runs at a gm/I of 15.5 per volt rather than 13, so the threshold term is
larger than budgeted, and the diode reference's own mismatch moves every unit together.

The M1 unit is now 0.6/10 (was 0.55/9), and the diode reference is 8 strings of 2 units, which
has the same current density. The unit bench gives 2.21% on the 40 seeds at tt and 1.96% over
200 seeds. The margin is thin, and a 40-seed set can still miss.
