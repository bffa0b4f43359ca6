* Hand-written: a held 1.8 V supply, written as a table
vvdd vdd 0 1.8
r1 vdd 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 1n 10n
linearize v(vdd)
wrdata out.txt v(vdd)
.endc
.end
