deck that instantiates a subcircuit nobody defined
vin in 0 dc 1
rin in out 1k
x1 out 0 missing_cell
.tran 1n 10n
.end
