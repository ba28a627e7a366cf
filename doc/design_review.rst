Design review table
===================

Each finding of the design review of the plan (DR1 to DR13), of the second review of the plan (R2-1 to
R2-3: cases found by reading the plan, entered here where they held for it) and of the review of the training,
logic and model plan (LR1 to LR8): the failing case, its severity, the fix or the reason for none, and the test
or run that shows it. Severity: **high** breaks the lane or a binding row; **medium** breaks a mode, a
corner or a review case; **low** costs margin, time or clarity.

"Status" says what the sign-off run named in the README's results shows (``signoff run signoff/rx.toml`` on a
clean clone, started by ``.ci/run``). A row that is not built or not met stands in ``signoff/pending`` with its
reason and best figure.

.. list-table::
   :header-rows: 1
   :widths: 6 6 26 26 22 14

   * - ID
     - Severity
     - Failing case
     - Fix (or reason for none)
     - Test or run that shows it
     - Status
@ROWS@
