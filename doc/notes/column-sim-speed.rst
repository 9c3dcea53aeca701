Column transient slower than planned
====================================

The first column run took about 90 s of one core for each simulated microsecond, against 5 to
10 s in the plan. About 900 PSP devices are evaluated at every time point, and a 2 ns time step
and the default step after each clock breakpoint gave over 1,300 points a microsecond.

The column benches take reltol = 1e-3 and a 20 ns largest step, and the bench drives its logic
inputs through resistors instead of kit buffers. The figures are in the README.
