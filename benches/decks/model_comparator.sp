* driver28 model bench: strongarm threshold over a staircase of sense minus ref, transistors
.include header.spice
.include cells.spice
.include levels.spice

vsupply vdd 0 {vdd}

* Both inputs are fed through 2 kohm, as the core's strings feed them, at the reference level
* that the bias sweep gave. The step moves on each falling clock edge.
vref ref_source 0 {vdd - @DROP@}
vstair stair 0 pwl(@STAIR@)
bsense sense_source 0 v = v(ref_source) + v(stair)
rref ref_source inn 2k
rsense sense_source inp 2k

* clock 10 MHz through 50 ohm, rising edges at 100 ns + k 100 ns
vclock clock_source 0 pulse(0 {vdd} 100n 100p 100p {50n-100p} 100n)
rclock clock_source clk 50
venable enable_source 0 {vdd}
renable enable_source enable 100

xcomparator inp inn clk enable replica_high vdd 0 strongarm
cload replica_high 0 5f

.options method=gear reltol=1e-4 klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
save v(replica_high) v(inp) v(inn)
tran 0.5n @TSTOP@ 0 1n
let difference = v(inp) - v(inn)
wrdata comparator.txt v(replica_high) difference
.endc
.end
