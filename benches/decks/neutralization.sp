* neutralization devices alone at the stage operating point; Cbc from the collector current at 28 GHz
.include header.spice
.include cells.spice

@DEVICES@

.control
set wr_singlescale
set wr_vecnames
ac lin 1 28g 28g
let c1 = i(vc1)
let c2 = i(vc2)
wrdata neutralization.txt c1 c2
.endc
.end
