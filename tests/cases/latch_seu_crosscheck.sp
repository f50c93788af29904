* strike on qi of isf_dlhq_rh_1 with 0 stored, written apart from the strike bench for its cross-check
.include "{header}"
.include "{netlist}"
.temp 25

vdd vdd 0 1.2
vd d 0 0
vgate gate 0 pwl(0 1.2 0.2n 1.2 0.3667n 0 3.6n 0 3.7667n 1.2 4.6n 1.2 4.7667n 0)
xcell q d gate vdd 0 qi isf_dlhq_rh_1
cload q 0 5f

* the collected charge is I0 (tf - tr), drawn out of qi from 0.6 ns
istrike qi 0 exp(0 {peak} 0.6n 5p 0.6n 50p)

.control
set num_threads=1
tran 0.5p 8.7n 0 2p
meas tran q_top max v(q) from=0.6n to=8.6n
meas tran q_up when v(q)=0.12 rise=1
meas tran q_down when v(q)=0.12 fall=1
let q_top_v = q_top
let beyond_s = q_down - q_up
print q_top_v beyond_s
.endc
.end
