Reference units out of step with the cells
==========================================

The source unit changed from 0.55/9 to 0.6/10 for mismatch while the reference kept the old
unit, and the cell-to-reference ratio went to 8.27 at ss_cold and 7.85 at ff_hot.

The reference is built from the new unit again. The ratio is 8.020 at tt, 8.004 at ss_cold and
8.038 at ff_hot.
