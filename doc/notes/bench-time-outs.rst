Bench time-outs after the 5 ns steps
====================================

The benches that convert (codes, fullscale and the column bench of ``make column``) take steps of
at most 5 ns so that the weight cells hold (weight-cell-flip.rst), and the comparator is now
enabled for 64 more clocks of each conversion. Both make those runs slower, and a time-out fails
its row.

What was seen:

- Side by side with seven other runs, the codes bench took about 45 minutes of one core at tt and
  ff_hot, and ss_cold passed its 44-minute time-out (``signoff sim`` at commit ab3fc30).
- In the ``.ci/run`` on a clean clone at commit 324dc16, which shared the machine with
  ``make column``, the fullscale bench passed its 32-minute time-out, so the rows supply,
  function_typical and fullscale_weights gave no value.
- ``make column`` beside that CI run passed the column bench's 25-minute time-out after 21.4 us
  of its 23.4 us.

The time-outs are now 70 minutes for codes, 50 for fullscale and 40 for the column bench, about
1.4 times the slowest of these loaded runs. CI's wall time and core-minutes stand over their aim
in ``signoff/pending`` (ci_time) until the codes and fullscale runs are cut.
