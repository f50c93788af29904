Hardening of the latch
======================

isf_dlhq_rh_1 keeps its state in three loops. Parts 1 and 2 each hold D in a transmission gate,
an inverter and a clocked keeper, and part 3 holds it behind the weak inverter I3 and its keeper.
The clocked C-element drives qi from parts 1 and 2 while the latch holds, the Schmitt trigger S
drives qi from part 3, and the clocked C-element R pulls part 3 back to the value that parts 1
and 2 share. A strike that flips one loop therefore leaves the other two to hold qi and to
restore part 3. This document gives what the strike bench measures on the extracted cell at the
three corners, beside the kit's unhardened sg13g2_dlhq_1, and the study of the output stage that
the two-row latch takes.

Strike bench
------------

benches/latch_seu.py is the signoff bench latch_seu of isf_dlhq_rh_1 and runs at every corner
on the netlist that signoff extracts. A strike is a current I0 (exp(-t/tf) - exp(-t/tr)) into or
out of one net, so it collects I0 (tf - tr). Every net of the cell that has a drain or source
in the cell is struck, except VDD and VSS. D and GATE reach gates only, so they are not among
them, and 31 nets remain.

============ ==================================================================================
set          strikes
============ ==================================================================================
hold         every net, current into and out of it, 0 and 1 stored, shapes (tr, tf) of
             (5 ps, 50 ps) and (20 ps, 200 ps), 1000 fC, 0.23 ns after GATE has fallen; GATE
             rises 3 ns after the strike with D at the stored value and falls 1 ns later
capture      D changes at the setup time of its corner, rising and falling, while GATE falls;
             1000 fC on every net of parts 1 and 2 (ckb1, d1, int1, int2, k1n, k1p and the
             same of part 2) 100, 300 and 600 ps after GATE's falling 50% point, both
             directions and both shapes; GATE rises again 3 ns after the strike
pins         the kit's sg13g2_buf_1 drives D and GATE; D moves to the other value while the
             latch holds and back before GATE rises; 1000 fC on the output and the inner net
             of each buffer, both directions, both stored values, both shapes
============ ==================================================================================

Each run is judged on Q, which carries 5 fF.

=================== ============================================================================
figure              definition
=================== ============================================================================
upsets              hold and capture strikes after which Q leaves 10% of the supply from its
                    rail at any time from the moment the strike current has fallen below a
                    tenth of its peak (a hundredth for qi and Q) through GATE's next rise to
                    5 ns after it
q_transient_ps      the longest time that Q spends beyond 10% of the supply from its rail,
                    from the strike's start, over the hold and capture strikes
latent_flips        hold and capture strikes that leave part 1 or part 2 flipped when GATE
                    next starts to rise while Q stays within the upset judge
qcrit_NET_S_fc      for a loop node (int1 to int6) the least charge that leaves its own loop
                    flipped when GATE next starts to rise or moves Q past half the supply, and
                    for any other net the least charge that moves Q past half the supply, with
                    S stored, over both directions and both shapes; 1000 where none does
restore_NET_ps      for a net of part 3, the least time from the start of a 1000 fC strike to
                    GATE's next rise after which Q passes the upset judge, over both stored
                    values, directions and shapes; restore_ps is the largest of them
pin_upsets          strikes of the pin set that move Q past half the supply
setup_rise_ps,      the setup time of D against GATE's falling edge on which the capture set
setup_fall_ps       runs (see below)
=================== ============================================================================

A loop counts as flipped when either of its two nodes is past half the supply toward the wrong
value. The critical charges are found by bisection on whole fC from 1000 fC down, run only for
the combinations whose 1000 fC strike met the criterion, so a hardened node costs one run per
combination. The restore times are found by bisection on a 10 ps grid between the time at
which the strike current has fallen below a tenth of its peak and 3 ns.

The setup time is the least lead of D's 50% point over GATE's falling 50% point at which qi has
passed half the supply toward the new value at GATE's 50% point, and qi and every loop node are
within 10% of the supply of the new value 5 ns later. ``setup_time()`` finds it by bisection to
1 ps, with a time step of at most 5 ps and a time point at GATE's 50% point, and is the function
that the characteriser imports.

Simulation
----------

One ngspice process serves up to 40 strikes. Each strike sets its waveforms with ``alter``, so
the netlist is read once. The time step is at most 50 ps, and 40 time points are placed at the
strike's start with a spacing that grows as the square of their number, up to nine tenths of
the time at which the current falls to a hundredth of its peak. A strike whose judged move of Q
lies within 3% of the supply of 10%, whose move from the strike's start lies within 3% of half
the supply, or whose loop node lies within 3% of half the supply is run again with a step of at
most 5 ps, and so is the strike with the longest transient until the longest is one so run.
On 48 strikes of six nets at the typical corner, the coarse runs gave the judged move within
1.7% of the supply, the move from the strike's start within 1.1% and the time beyond 10% within
30 ps of runs with a step of at most 2 ps and 300 such points (scratch runs on 2026-12-20).

Cross-checks
------------

tests/test_latch_seu_crosscheck.py runs the bench on stand-ins and on the schematic:

- The charge that ngspice integrates from the strike source is I0 (tf - tr) within 0.5% for
  both shapes and both directions.
- A Q that moves 10% of the supply plus 0.2% at the first instant that the judge counts is an
  upset and one that moves 10% less 0.2% is not, for a net judged from a tenth of the peak and
  for qi and Q. A full-swing move that ends before that instant is not an upset.
- A loop that flips 10 ps before GATE starts to rise counts as flipped, and one that flips
  10 ps after does not.
- The restore time of int3 on the schematic with 1 stored, for the slower shape drawn out of it,
  is 1010 ps at the typical corner. In the strike deck of study/latch_review.py, a deck of its
  own, Q stays within 10% of its rail with GATE rising 10 ps later than that and leaves it with
  GATE rising 20 ps earlier.
- On a stand-in whose qi and loop nodes follow D through one RC of 300 ps, the setup search
  lands within 1.5 ps above the hand-calculated delay of a 0.167 ns ramp through that RC, for
  both senses. With a step of at most 50 ps and no time point at GATE's 50% point it landed
  2.2 ps above, past that bound, which is why the search runs at the fine step.
- The critical charge of qi with 0 stored, for the fast shape drawn out of it, moves Q past half
  the supply in a deck of its own with a step of at most 2 ps, and 1 fC less does not. The time
  that Q spends beyond 10% after 1000 fC there agrees with the bench's fine run within 1%.

Results
-------

The figures below are those of the extracted one-row cell in the ``signoff run`` of the CI run
of commit 279e3b2 on 2026-12-20 (a clean clone under ``taskset -c 0,1``). signoff searches
critical charges and restore times at the typical corner only and judges upsets at all three,
to keep CI within its hour. ``make compare`` (study/hardening.py) runs every search at every
corner, and its restore times are given in the text.

================= ====== ============== ============ ========== ========== ============== ==============
corner            upsets q_transient_ps latent_flips restore_ps pin_upsets setup, rise    Q settled, rise
                                                                           and fall (ps)  and fall (ps)
================= ====== ============== ============ ========== ========== ============== ==============
typ_1p20V_25C     23     1286           155          1060       8          568, 885       181, 116
slow_1p08V_125C   50     1569           132          -          8          1002, 1588     310, 180
fast_1p32V_m40C   23     1061           146          -          8          379, 566       114, 77
================= ====== ============== ============ ========== ========== ============== ==============

Q settled is capture_settle_rise_ps and capture_settle_fall_ps, the time from GATE's falling 50%
point until Q last comes within 10% of the supply of the new D when D arrives at the setup time.
In that run the bench took 16.3 minutes at the typical corner, 9.1 at the slow corner and 8.7
at the fast corner, two corners at a time on the two cores, and CI took 27.9 minutes in all.

The two-row cell, which keeps the devices and the output stage of the one-row cell, gave the
figures below in the ``signoff run`` of commit f34cafe on 2026-12-20 (the working copy, all
cores, two benches at a time), with critical charges and restore times searched at the typical
corner only.

================= ====== ============== ============ ========== ========== ============== ==============
corner            upsets q_transient_ps latent_flips restore_ps pin_upsets setup, rise    Q settled, rise
                                                                           and fall (ps)  and fall (ps)
================= ====== ============== ============ ========== ========== ============== ==============
typ_1p20V_25C     22     1295           156          1040       8          580, 854       182, 119
slow_1p08V_125C   49     1584           132          -          8          1025, 1522     309, 187
fast_1p32V_m40C   23     1071           146          -          8          384, 550       116, 79
================= ====== ============== ============ ========== ========== ============== ==============

Its upsets in hold are on the same nets as the one-row cell's, without sn at the slow corner, and
the 24 capture upsets at the slow corner are the same. Arrangement B of the placement study added
an upset on r1p at the typical corner (doc/latch_study.rst, Two-row layout) and was not kept.

Every upset in hold comes from the output stage. A strike on qi, Q or an inner node of the
C-element (c1n, c1p, c2n, c2p) or of S (sp, and sn at the slow corner) drives Q directly, and
the stage restores it only after Q has passed the judge's window, although the stored value
comes back every time. Strikes on the loops, on part 3, on R and on the clock nets pass at every
corner. The specification's row latch_upsets therefore stays pending, and the output stage is
studied below.

At the slow corner the capture set adds 24 upsets, every net of parts 1 and 2 in both
directions with the fast shape 100 ps after a rising capture. They are the same 50% move of Q
whatever the net. With D at the setup time Q settles 310 ps after the edge, and the judge of a
fast strike 100 ps after the edge starts 233 ps after it, so Q is judged while it still
completes the capture. They count as upsets, as the judge is written.

Parts 1 and 2 flip silently. 6 to 18 fC on int1, int2, int4 or int5, and 1000 fC on their
keeper stacks and input inverters, leave the loop flipped until GATE rises while Q holds, which
latent_flips counts. R restores part 3 within 1060 ps of a 1000 fC strike at the typical
corner, 1190 ps at the slow and 990 ps at the fast corner (``make compare`` at commit a2e98cd),
so a strike on part 3 at least 1.2 ns before GATE rises never shows at Q.

The pin set flips Q whenever a strike pulls GATE up, on the buffer's output or through its inner
net, with D away from the stored value. A strike on the D buffer never moves Q while the latch
holds. The clock net is the block's to protect.

Beside the kit latch
--------------------

``make compare`` extracts the kit's sg13g2_dlhq_1 from the kit's layout, matches its nets to the
kit's schematic names, and runs the same bench on it at the typical corner. Its one loop is
qint and qint_b, qint_b drives Q, and the capture set strikes every net but Q. It has no
restoring loop, so its restore time is not searched. The table and the plot below were written
by ``make compare`` at commit a2e98cd on 2026-12-20, which took 19 minutes with three ngspice
processes at a time. That was before the latch was drawn two rows high, so their figures for
isf_dlhq_rh_1 are those of the extracted one-row cell.

.. include:: hardening_table.rst

.. figure:: hardening_qcrit.svg

   Least critical charge per node over both stored values at the typical corner, one-row cell.

The two-row cell's critical charges at the typical corner are the qcrit figures that latch_seu
printed in the ``signoff run`` of commit aa7f3c9 on 2026-12-20 (the working copy, all cores). The
table gives them in fC for the nets that flipped at less than 1000 fC. Every other net of the
two-row cell held at 1000 fC with either value stored.

========  ========  ========
net       0 stored  1 stored
========  ========  ========
int1      8         10
int2      12        10
int4      7         9
int5      13        11
sp        141       1000
c1n       40        1000
c1p       627       64
c2n       13        1000
c2p       28        16
qi        13        16
Q         21        17
========  ========  ========

The kit latch flips its one loop, and Q with it, at 9 to 31 fC on its storage and output nodes,
which is where the isf latch flips a loop of part 1 or 2 without a move at Q. At the typical
corner the kit latch has 92 upsets and leaves Q beyond 10% of its rail for up to 3313 ps,
against 23 upsets and 1286 ps for the one-row isf latch. Every node of
part 3, of R and of the clocks of the isf latch holds at 1000 fC. Its output stage is as soft as
the kit's: qi and Q move Q past half the supply at 10 to 29 fC.

Output stage
------------

The output stage drives Q while the latch holds. It is the clocked C-element from int2 and int5
to qi, the Schmitt trigger S from int3 to qi, and the output inverter from qi to Q.
study/output_stage.py strikes every net of that stage in hold with 1000 fC, both shapes, both
directions and either value stored, at the three corners, through the strike bench's hold set
(critical charges, restore times, the capture set and the pin set are left out). It runs the
latch bench on the same netlists. Every candidate runs on its schematic and on a one-row layout
extracted with ``signoff extract``.

========= ==================================================================================
candidate output stage
========= ==================================================================================
O0        as drawn, with the C-element at n 0.45 p 0.8 um and the output inverter at n 0.56
          p 0.84 um
O1        C-element and output inverter at n 0.74 p 0.89 um, the widest devices that the
          one-row layout draws
O2, O3    C-element and output inverter two and three times as wide as in O0
O4        O3 with the output inverter six times as wide as in O0
S1        qi in two copies, qia and qib, each driven by a C-element and an S of its own sized
          as in O0, and merged into Q by a C-element of n 0.74 p 0.89 um with qib on its outer
          devices and a keeper through qk whose feedback devices are 0.15/0.13 um
S2        S1 with the merging C-element at n 0.56 p 0.84 um and the keeper's feedback devices
          at 0.15/1.0 um
========= ==================================================================================

layout/isf_dlhq_rh_1.py draws every device as one finger, at most 0.74 um wide for an nmos, and a
pmos of the C-element or the output inverter wider than 0.89 um brings its poly within Gat.b of
the D route beside the VDD rail. O2 to O4 were therefore run on schematics only. The split
candidates are drawn by a builder in the study that places parts 1 to 3, R and ckbc as the
layout script does. S1 takes 75 sites and S2 77, against 56. The layouts of O1, S1 and S2 passed
signoff's drc, lvs and lef checks in project folders of their own on 2026-12-20. In the split
stage qia and qib reach Q through gates only, so only Q is judged from a hundredth of the
strike's peak there.

=============== ===============================================================================
column          definition
=============== ===============================================================================
dq_typical,     dq_ps of the latch bench at the typical, slow and fast corner, the schematic at
dq_slow,        the typical corner only
dq_fast
transparent_fj, transparent_energy_fj, gate_energy_fj and gate_cap_ff at the typical corner
gate_fj,
gate_cap_ff
reject_ps       the smaller of reject_rise_ps and reject_fall_ps at the fast corner, <167 where
                the narrowest pulse that the bench draws is not rejected
failing_nets    struck nets with at least one upset, of the nets struck
judged_%        the largest move of Q from its rail in the upset judge's window, in percent of the
                supply, over every strike
beyond_ps       the longest time that Q spends beyond 10% of the supply from its rail, from the
                strike's start
upsets          per net, the strikes that fail the judge, of 24 (three corners, two stored values,
                two directions, two shapes)
=============== ===============================================================================

The tables were written on 2026-12-20 by ``python3 study/output_stage.py --jobs 3 --table
doc/output_stage.rst`` with the strike bench of commit a2e98cd, before the study itself was
committed. The layout builders that the study shares with layout/isf_dlhq_rh_1.py were moved
into functions of that script afterwards, without a change to any drawn shape.

.. include:: output_stage.rst

Findings
~~~~~~~~

Nodes inside a stack
    No candidate meets the judge. A node between two series devices that conducts to qi or to Q
    (c1n, c2n, c1p and c2p, and on and op of the merging C-element) passes the strike current on
    to that net until the current has fallen below what the device between the node and its
    rail carries. With the (5 ps, 50 ps) shape the current is still 1.55 mA when the judge
    starts, 133 ps after the strike's start, several times what the widest device of the row
    carries. In a screening run on schematics at the typical corner, C-elements of three, six
    and ten times the drawn width, with the output inverter six times as wide, still failed on
    qi and on all four nodes of the C-element.

Q's own net
    A strike on Q is judged from 248 ps after its start with the fast shape, when 155 uA still
    flows. The drawn output inverter leaves 15 of 24 such strikes failing. Six times its width
    (O4) leaves 2, the worse at the slow corner with Q 62% of the supply from its rail.

Energy
    While GATE is high only S drives qi, and it slews slowly, so a wider output inverter conducts
    from rail to rail for longer on every D edge. On schematics the transparent energy rises
    from 22.4 fJ (O0) to 31.5, 43.9 and 88.0 fJ (O2, O3 and O4), and dq_ps at the typical
    corner from 605 to 1238 ps.

Split stage
    The copies work as intended on the extracted cells. No strike on qia, qib or a node of
    either C-element or S fails in the extracted S1, and in S2, with its weaker keeper, only
    qia fails once, by 10.3%. Q, on, op and qk fail at every corner instead, and Q fails more
    often than in O0 (18 of 24 strikes against 15), because the merging C-element drives it
    through two series devices. The
    extracted S1 draws 100.1 fJ per D edge against 33.9 fJ, loads GATE with 19.2 fF against
    14.4 fF, and takes 1998 ps from D to Q at the typical corner. At the slow corner its Q does
    not follow a 1 ns D edge within the bench's window. qia is then the slower copy, driven
    only by S while it carries the merging C-element's gates over a Metal2 lane across the
    cell. S2's weaker keeper and smaller merging C-element bring the energy to 70.2 fJ and dq_ps
    to 1672 ps, and the slow corner still does not settle.

c1p on schematics
    On the schematic of O0, 1000 fC of the slower shape drawn out of c1p with 1 stored flips all
    three parts at every corner, so Q stays wrong until GATE rises (2.8 ns). Both pmos devices
    beside c1p are off, and the strike drives the node several volts below ground. The study
    does not separate the path to parts 1 and 2, of which the gate overlap of XC1P and XC2P onto
    int2 and int5 is the likely one. On the extracted O0 the wiring capacitance of int2 and int5
    holds them, and the same strike leaves every loop in place. On
    the schematics of S1 and S2 the faster shape does the same from c1pa and from c1pb at the
    fast corner, which is the one failing strike on each of those nets in the table. That case
    is marginal, as a version of the strike bench from before commit a2e98cd flipped only part 2
    with it. The wider C-elements of O2 to O4 show longer times beyond 10% on c1p and c2p, up to
    4.2 ns.

Choice
~~~~~~

The output stage stays as drawn (O0), and the two-row latch takes it unchanged. No candidate
meets the judge, and the nets that fail are set by the stage's topology rather than its sizes.
The cheapest change, O1, fits the same 56 sites and costs 1.8 fJ per D edge, 0.3 fJ per GATE
edge, 0.1 fF on the GATE pin and 31 ps of D-to-Q delay at the typical corner (56 ps at the slow
corner), and it removes only sn from the eight nets that fail on the extracted cell. The split
stage moves the failures to Q and the merging C-element at two to three times the energy per D
edge, 19 to 21 more sites and a GATE pin about 5 fF heavier, and at the slow corner the latch
bench can't measure its D-to-Q delay, since Q does not settle within the window. latch_upsets
stays pending with the nets of the output stage.
