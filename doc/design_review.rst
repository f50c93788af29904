Design review
=============

The plan of the library had one review round before any design work, by three reviewers who had
no part in it. Each finding below is kept with its failing case, its severity and the fix that
the plan took, and with the test or run that now covers it. A finding whose part is not built
yet is marked as not covered.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A strike on the D net flipped all three parts of the latch, because D carried the drains
       of TG1, TG2 and TG3 (100 fC pulled D below the rail through its driver).
     - high
     - An input inverter for each part (N1, N2, N3), so D reaches gates only. Every net with a
       drain in the cell is struck, and strikes at the drivers of D and GATE are reported as
       pin_upsets.
     - not covered yet (the latch is not built)
   * - R2
     - The filter and delay cells inverted: five or three inversions from A to X.
     - high
     - Four inversions in both. The delay cells are an input inverter, a weak stage, a restoring
       stage and an output inverter.
     - delay cells: the schematics in cells/ and their LVS in signoff (drawn group), and the
       delay bench (benches/delay.py), which fails when X has not reached A's level at the end
       of either edge's window. Filter: not covered yet.
   * - R3
     - OpenROAD removed delay and filter cells as buffers during floorplan and placement.
     - high
     - A floorplan script sets dont_touch on every isf instance, and DONT_USE stays for
       synthesis.
     - not covered yet (no block)
   * - R4
     - The unclocked-keeper fault could pass the latch's energy row, because the fight current
       came from the D source.
     - high
     - Input inverters put the fight on VDD. The bench counts VDD and the input pins over a
       fixed 4 ns window with no leakage subtracted, and the row is tightened between the clean
       and faulted figures.
     - not covered yet (the latch is not built)
   * - R5
     - The GATE minimum pulse width failed whichever way it was measured.
     - high
     - The pulse width is characterised on the part-3 criterion and declared in [models]
       differs with setup and hold.
     - not covered yet (no Liberty)
   * - R6
     - A hardened latch got no per-node critical charge, because bisection ran only where
       1000 fC flipped Q.
     - high
     - Per node, the least charge that flips the node's own loop, or for other nets the least
       that moves Q past half the supply.
     - not covered yet (no strike bench)
   * - R7
     - reject_ps as the wider polarity hid the narrow one, and the Schmitt bypass fault could
       pass a 150 ps limit.
     - high
     - reject_ps is the smaller polarity, latch_reject is 200 ps, the bypass keeps the input
       stacks of S, and the row is tightened between the clean and bypassed figures.
     - not covered yet (no filter or latch)
   * - R8
     - A part-3 upset reappeared on Q at the next rise of GATE, for 370 to 660 ps.
     - medium
     - Documented within the Liberty GATE-to-Q delay, and reported by the strike bench as
       reopen_ps. The second review (case 2 below) finds the documentation not enough.
     - not covered yet (no strike bench)
   * - R9
     - CI ran signoff twice and left the comparison out of the budget.
     - high
     - make all holds the build steps only, make test runs signoff once, and make compare is not
       in CI.
     - the Makefile: ``make all`` builds cells and extracted netlists, and ``make test`` calls
       ``signoff run`` once (CI run of .ci/run)
   * - R10
     - Characterisation needed about twice its budget.
     - high
     - Bisection seeded from the neighbouring point, one ngspice process per cell and corner,
       and budget rows measured under ``taskset -c 0,1``.
     - not covered yet (no characterisation)
   * - R11
     - latch_reject at the fast corner and latch_dq at the slow corner could not both hold.
     - high
     - latch_dq and latchr_dq at most 2000 ps.
     - not covered yet (the latch is not built)
   * - R12
     - pdly_first could not be met, because a mux alone takes 170 to 270 ps.
     - medium
     - The pdly rows hold at the typical corner, delay0 at most 300 ps.
     - not covered yet (release 2)
   * - R13
     - A Schmitt trigger may not save energy in a delay cell.
     - medium
     - The delay study compares S and a plain inverter as the restoring stage.
     - doc/delay_study.rst, at schematic level so far (``python3 benches/delay_study.py``)

Second review of the plan
-------------------------

A second reading of the plan and the specification found two cases in the hardened latch, which
is not built yet. Both are rules of the latch's design, and both stay on the pending list with
the latch's Liberty until it is characterised.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - case
     - failing case
     - severity
     - rule
     - covered by
   * - 1
     - Hold taken on part 3 alone accepts a D change that parts 1 and 2 capture before GATE
       closes. The C-element then sees two new values and drives Q to the new D, so the
       Liberty's hold time is too short by up to most of the filter delay.
     - high
     - Hold is the worst over parts 1, 2 and 3 and Q, each of which must keep the old D. The
       part-3 criterion serves setup and the minimum pulse width only.
     - not built yet (isf:arcs in signoff/pending)
   * - 2
     - After a strike flips part 3 while holding, Q moves when GATE next rises after only S and
       the output inverter, well before the Liberty's GATE-to-Q delay, so a latch fed by it can
       capture the struck value as a hold race.
     - high
     - The earliest movement of Q after GATE rises with part 3 flipped is measured at each
       corner and used as the GATE-to-Q delay of a separate minimum-delay Liberty for hold
       analysis.
     - not built yet (isf:arcs in signoff/pending)
