Design review
=============

The plan was reviewed before design (DR-1 to DR-12), its second reading added two cases (R2-1,
R2-2), and the first landing was reviewed on its cells, RTL, benches and CI waveforms (DR-13 to
DR-20). Each finding has a test or run that covers its fix. Severity: critical stops the main
function, major misses a row or a budget, minor is a margin.

Results name the run that made them and say whether they come from the schematic, the RTL or the
flow. A ``signoff sim`` run is one bench at the corners named; a CI run is ``.ci/run`` on a clean
clone.

.. list-table::
   :header-rows: 1
   :widths: 6 7 24 22 21 20

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Last result
@ROWS@
