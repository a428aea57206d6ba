.. ----------------------------------------------------------------------------------------
.. design_review.rst    Review findings and the runs that close them
.. ----------------------------------------------------------------------------------------

victrip design review
=====================

1. Scope
--------

This table keeps every fault that a review of victrip found, with the failing case, its
severity, the fix in the design (or the reason for none) and the bench or test that shows
it closed. R1-R12 come from the review of the plan (victrip plan: design review), case 1 of
the second review of the plan, and F1-F8 from the review of the first cut, which read its
netlists and the waveforms of a CI run of commit 6dbc885. A figure names the run that made
it. A finding whose figure is not met yet also stands in signoff/pending with its best
figure.

2. Findings
-----------

The severity is high where a specification row fails or a read returns a wrong bit, medium
where a row is measured too kindly or a case is never run, low where a figure is off by
less than its margin.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Shown by
   @ROWS@
