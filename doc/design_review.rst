.. ----------------------------------------------------------------------
..  design_review.rst    Review findings, fixes and their results
.. ----------------------------------------------------------------------

sevnblram design review table
=============================

The macro has been through three rounds of review: the review of the plan (R1 to R9),
the second review of the plan (cases 1 to 4) and the review of the first cut (R10 to
R17). Every finding is listed below with its severity, the failing case, the fix or the
reason for none, the test or run that shows the fix, and its result now. Runs are
``signoff sim`` runs named by a letter, as in the README's results, with fixed seeds.
"Not yet shown" means what it says.

1. Review of the plan
---------------------

The first round was made by reading the plan, the specification and the locked limits.
Its nine findings are all serious.

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 25 25

   * - ID
     - Failing case
     - Fix in the design
     - Test or run
     - Result now
@@R1_R9@@

2. Second review of the plan
----------------------------

Four cases were found by reading the plan and the specification, with nothing
simulated. Cases 1, 2 and 4 are serious, case 3 is a rule for the later flow.

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 25 25

   * - Case
     - Failing case
     - Fix in the design
     - Test or run
     - Result now
@@CASES@@

3. Review of the first cut
--------------------------

The third round read the first cut's netlists, benches, logic and CI results and
measured two margins again on independent benches. R10 to R14, R16 and R17 are
serious, R15 is minor.

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 25 25

   * - ID
     - Failing case
     - Fix in the design
     - Test or run
     - Result now
@@R10_R17@@
