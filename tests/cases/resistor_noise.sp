* 50 ohm source with a 50 ohm series resistor into an ideal buffer, at 27 C

.temp 27
vsource source 0 dc 0 ac 1
rsource source middle 50
rseries middle input 50
ebuffer output 0 input 0 1
rload output 0 1meg

.control
noise v(output) vsource lin 3 27g 29g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata resistor_noise.txt inoise_spectrum
.endc

.end
