* a MOS line that lost a net
.subckt cell d g s vdd
X0 d g vdd sg13_lv_pmos w=6u l=1u
.ends cell
