* a width that is no number
.subckt cell d g s vdd
X0 d g s vdd sg13_lv_pmos w=six l=1u
.ends cell
