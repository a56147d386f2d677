Planted faults
==============

A planted fault is a patch in ``tests/faults/`` that is applied to a copy of the project, never to the
product.

Sign inversion of the DCO word
------------------------------

``tests/faults/word_sign.patch`` negates the phase error D into the loop filter, so the word moves away
from lock. ``make fault-word-sign`` applies it to a copy of the committed tree and runs the loop bench at
tt. It is not yet a ``[[fault]]`` entry of the sign-off configuration.

Recorded run (loop bench at tt, transistors, on the commit that added the loop bench):

.. list-table::
   :header-rows: 1

   * - Figure
     - Clean tree
     - With the patch
   * - ``tx10_sign_ok``
     - 1
     - 0
   * - ``tx10_gap_closed``
     - 1
     - 0
   * - ``tx10_count_errors``
     - 0
     - 0
   * - ``settle_slips``
     - 0
     - 1
   * - ``locked``
     - 0
     - 0

The ten-cycle run fails on both its sign and its gap checks, and the settling run slips, so the fault is
caught by the runs it was written for. On the clean tree ``locked`` is 0 only because the settling run
misses its window (see the pending list).

In ``tests/test_logic.py`` the same patch fails six logic tests on a copy, among them the word-sign test.
