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
1 ps and is the function that the characteriser imports.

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
- The critical charge of qi with 0 stored, for the fast shape drawn out of it, moves Q past half
  the supply in a deck of its own with a step of at most 2 ps, and 1 fC less does not. The time
  that Q spends beyond 10% after 1000 fC there agrees with the bench's fine run within 1%.
