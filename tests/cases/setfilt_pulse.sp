second simulation of one pulse on A of isf_setfilt_1, written for tests/test_setfilt_crosscheck.py

.include "{header}"
.include "{netlist}"
.temp {temp}

vdd vdd 0 {vdd}
* pulse() gives the flat top pw, so the width between the 50% points is pw plus one edge
va a 0 pulse({rest} {peak} 1n {edge} {edge} {top} 100n)
xcell x a vdd 0 isf_setfilt_1
cload x 0 5f

.control
set num_threads=1
tran 1p {stop} 0 2p
meas tran peak_x max v(x) from=1n to={stop}
meas tran trough_x min v(x) from=1n to={stop}
let peak_v = peak_x
let trough_v = trough_x
print peak_v trough_v
.endc

.end
