Planted faults
==============

A planted fault is a patch in ``tests/faults/`` that is applied to a copy of the project, never to the
product.

Sign inversion of the DCO word
------------------------------

``tests/faults/word_sign.patch`` negates the phase error D into the loop filter, so the word moves away
from lock. Since the logic was split into units the patch applies to ``rtl/pll_top.sv``. ``make fault-word-sign`` applies it to a copy of the committed tree and runs the loop bench at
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

Odd ratio accepted
------------------

``tests/faults/ratio_odd.patch`` keeps the ratio check's range of 16 to 24 but drops its even-ratio
rule, the kind of slip a range comparison invites. It is the ``ratio_odd`` entry of the sign-off
configuration and must fail ``logic_bench``. Applied to a copy of the working tree and run through
``benches/logic_bench.py`` it gave ``failures = 6``: the write of 17 was taken without ratio_error, the
next writes found the loop unlocked, and every later ratio step, mode change and relock case failed.

Weak receiver output stage
--------------------------

``tests/faults/refrx_weak_output.patch`` leaves the receiver's output stage at the 3 fins of its first
stage instead of 10. It is the ``refrx_weak_output`` entry and must fail ``refrx_edge``. Applied to a copy
and run through the refrx bench it gave an edge of 22.2 ps at tt and 37.6 ps at ss_hot against 15 ps
(the clean receiver gives 8.5 and 13.9 ps), and a delay of 42.0 ps at ss_hot against 40 ps.

Doubled bit-6 band load
-----------------------

``tests/faults/dco_band6_load.patch`` enters the three bit-6 band capacitors as 320 fF, the fin count of
their switches, instead of 153.5 fF. Every band below 64 then carries twice the bit-6 load, and a gap
opens in the tuning range between band 63 and band 64. It is the ``dco_band6_load`` entry and must fail
``cold_start``, a model row, through the model bench's own fits. Applied to a copy of commit 2bc8bb7 and
run through the model bench at ff_cold (where 5.0 GHz needs band 49, below the gap), the fits put 5.0
GHz in band 64 and read bands 60 to 81 for the band search's table, with the step from 63 to 64 at
1,524 LSB, and the model gave ``cold_locked = 0`` and ``fallback_locked = 0``; the groups
that need lock printed that they were not measured. The clean tree locks at every corner. At tt and
ss_hot 5.0 GHz lies in bands above 64, which the patch leaves alone.

In the sign-off run of commit bd9be53 this fault was not caught. ff_cold gave ``cold_locked = 0``, but at
tt and ss_hot the model bench stopped in its noise sources on a stage spectrum of the faulty DCO that was
still flat 1 mV away, so cold_start had no value there. Since commit d23408f such a spectrum takes its
neighbours' level, and the patched model bench on a clean clone of that commit ran through at tt and
ss_hot with ``cold_locked = 1`` and one spectrum replaced at each. At ff_cold it gave ``cold_locked = 0`` again. That faults run was stopped before signoff gave its verdict, because its clean baseline reruns the whole spec.

Core overfilled
---------------

``tests/faults/core_overfilled.patch`` sets ``CORE_UTILIZATION = 95`` in ``flow/config.mk`` where the
logic needs 45, a core sized for a logic about half as large. Global placement adds its pin-density
padding to the cell area, finds it above the free core area (108.4%) and stops with GPL-0301 before it
places a cell. The flow bench reads that stop from the stage's own log, prints the stage and the error
line, and gives ``violations`` as the 30,776 movable instances left unplaced, so ``flow_route``
fails; a flow that stops without such a report stays a bench failure. It is the ``core_overfilled``
entry of the sign-off configuration. Applied to a copy of the working tree outside CI (3 cores) the
patched flow stopped after 169 s and 179 CPU seconds, and a sign-off run of a copy holding only the
flow bench, its rows and this fault judged it caught by ``flow_route`` (30776, at most 0) in a fault
phase of 173 s. It replaces the detailed router stopped after two passes, whose rerun repeated nearly
a whole flow (5,017 CPU seconds and 28.3 minutes on 4 cores in the sign-off run of commit 233eb50).
Utilisations of 80 and 87% placed and routed with no overflow, and a top routing layer of M5 routed
with none, while M4 is refused at the floorplan (the clock's own layer), which is a crash and no
measured stop.
