* rppd thermal noise in this ngspice: one Rrep unit against 4kTR, at tt (27 C) only
.include corner.spice

iin 0 in dc 1u ac 1
xr in 0 0 rppd w=2u l=2.81u

.control
op
let resistance = v(in) / 1u
noise v(in) iin lin 3 27g 29g
setplot noise1
let kelvin = 300.15
let expected = sqrt(4 * 1.380649e-23 * kelvin * op1.resistance)
let simulated = onoise_spectrum[1]
echo rppd_ohm = $&op1.resistance
echo noise_nv = $&simulated
echo thermal_nv = $&expected
.endc
.end
