* refers to a subcircuit that does not exist
.subckt unknown_device X A VDD VSS
xmissing X A VDD VSS no_such_cell
.ends
