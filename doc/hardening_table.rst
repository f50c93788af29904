.. written by study/hardening.py from the strike bench runs of ``study/hardening.py --jobs 3`` on 2026-12-20 at commit a2e98cd

Critical charge in fC per node, with the corner and the stored value at the head of each
column. For a node of a storage loop the criterion is that loop left flipped at the next GATE
rise or Q moved past half the supply, and for any other node Q moved past half the supply. A
value of 1000 means that no strike up to 1000 fC met the criterion, and a dash marks a corner
that was not run.

=============  ================  =======  =======  =====  =====  ======  ======  ======  ======
cell           role              node     net      typ 0  typ 1  slow 0  slow 1  fast 0  fast 1
=============  ================  =======  =======  =====  =====  ======  ======  ======  ======
isf_dlhq_rh_1  part 1            d1       d1       1000   1000   1000    1000    1000    1000
isf_dlhq_rh_1  part 1            int1     int1     9      10     7       8       10      13
isf_dlhq_rh_1  part 1            int2     int2     15     12     12      10      18      14
isf_dlhq_rh_1  part 1            k1n      k1n      1000   1000   1000    1000    1000    1000
isf_dlhq_rh_1  part 1            k1p      k1p      1000   1000   1000    1000    1000    1000
isf_dlhq_rh_1  part 2            d2       d2       1000   1000   1000    1000    1000    1000
isf_dlhq_rh_1  part 2            int4     int4     7      9      6       7       9       11
isf_dlhq_rh_1  part 2            int5     int5     13     11     10      9       16      12
isf_dlhq_rh_1  part 2            k2n      k2n      1000   1000   1000    1000    1000    1000
isf_dlhq_rh_1  part 2            k2p      k2p      1000   1000   1000    1000    1000    1000
isf_dlhq_rh_1  part 3            d3       d3       1000   1000   1000    1000    1000    1000
isf_dlhq_rh_1  part 3            int6     int6     1000   1000   1000    1000    1000    1000
isf_dlhq_rh_1  part 3            int3     int3     1000   1000   1000    1000    1000    1000
isf_dlhq_rh_1  part 3            k3n      k3n      1000   1000   1000    1000    1000    1000
isf_dlhq_rh_1  part 3            k3p      k3p      1000   1000   1000    1000    1000    1000
isf_dlhq_rh_1  S and C-elements  sp       sp       205    1000   345     1000    239     1000
isf_dlhq_rh_1  S and C-elements  sn       sn       1000   1000   1000    1000    1000    1000
isf_dlhq_rh_1  S and C-elements  c1n      c1n      39     1000   53      1000    40      1000
isf_dlhq_rh_1  S and C-elements  c1p      c1p      622    62     1000    58      598     55
isf_dlhq_rh_1  S and C-elements  c2n      c2n      13     1000   10      928     17      1000
isf_dlhq_rh_1  S and C-elements  c2p      c2p      28     15     23      12      34      20
isf_dlhq_rh_1  S and C-elements  r1n      r1n      1000   1000   1000    1000    1000    1000
isf_dlhq_rh_1  S and C-elements  r1p      r1p      1000   1000   1000    1000    1000    1000
isf_dlhq_rh_1  S and C-elements  r2n      r2n      1000   1000   1000    1000    1000    1000
isf_dlhq_rh_1  S and C-elements  r2p      r2p      1000   1000   1000    1000    1000    1000
isf_dlhq_rh_1  output            qi       qi       13     15     10      11      17      20
isf_dlhq_rh_1  output            Q        Q        21     17     14      12      29      25
isf_dlhq_rh_1  clock             ckb1     ckb1     1000   1000   1000    1000    1000    1000
isf_dlhq_rh_1  clock             ckb2     ckb2     1000   1000   1000    1000    1000    1000
isf_dlhq_rh_1  clock             ckb3     ckb3     1000   1000   1000    1000    1000    1000
isf_dlhq_rh_1  clock             ckbc     ckbc     1000   1000   1000    1000    1000    1000
sg13g2_dlhq_1  kit latch         Db       db       1000   1000   -       -       -       -
sg13g2_dlhq_1  kit latch         net4     net4     31     251    -       -       -       -
sg13g2_dlhq_1  kit latch         net7     net7     1000   19     -       -       -       -
sg13g2_dlhq_1  kit latch         qint     qint     13     9      -       -       -       -
sg13g2_dlhq_1  kit latch         net8     net8     13     26     -       -       -       -
sg13g2_dlhq_1  kit latch         net9     net9     56     9      -       -       -       -
sg13g2_dlhq_1  kit latch         qint_b   qint_b   31     35     -       -       -       -
sg13g2_dlhq_1  kit latch         Q        Q        26     21     -       -       -       -
sg13g2_dlhq_1  kit latch         GATE_B   gate_b   1000   1000   -       -       -       -
sg13g2_dlhq_1  kit latch         GATE_BB  gate_bb  1000   1000   -       -       -       -
=============  ================  =======  =======  =====  =====  ======  ======  ======  ======

Figures of the strike bench. restore_ps is the longest restore time of the part-3 nets that
are restored within 3 ns, none where no net is. The restore search is not run on sg13g2_dlhq_1, whose
only loop is not restored. strikes counts the strike runs of the record, searches included,
and wall_s is the time of the run in seconds.

=============  ===============  ======  ==============  ============  ============  ===============  ==========  =======  ======
cell           corner           upsets  q_transient_ps  latent_flips  restore_ps    unrestored_nets  pin_upsets  strikes  wall_s
=============  ===============  ======  ==============  ============  ============  ===============  ==========  =======  ======
sg13g2_dlhq_1  typ_1p20V_25C    92      3313            0             not searched  not searched     8           535      157
isf_dlhq_rh_1  typ_1p20V_25C    23      1286            155           1060          0                8           981      1039
isf_dlhq_rh_1  slow_1p08V_125C  50      1569            132           1190          0                8           979      1034
isf_dlhq_rh_1  fast_1p32V_m40C  23      1061            146           990           0                8           966      988
=============  ===============  ======  ==============  ============  ============  ===============  ==========  =======  ======
