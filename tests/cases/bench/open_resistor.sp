* Hand-written: a resistor with one node, which ngspice refuses
vvdd vdd 0 1.8
r1 vdd nowhere
.control
tran 1n 10n
.endc
.end
