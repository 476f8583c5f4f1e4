* a subcircuit with no end
.subckt cell d g s vdd
X0 d g s vdd sg13_lv_pmos w=6u l=1u
