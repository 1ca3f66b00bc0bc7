Design review
=============

The plan was reviewed before design work by reading it against the specification and the kit's model cards, with hand arithmetic and no simulation. Each finding below names the case that fails, how serious it is, what the design does about it, and the run that covers it with what that run showed. A second reading of the plan gave the three cases at the end. All figures are from the schematic, and each names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 3 22 22 6 22 25

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it showed
F_ROWS

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - #
     - Case
     - Held?
     - What was done
     - Test or run, and what it showed
S_ROWS
