bias_dac output current against output voltage
.include corner.spice
.include bias_dac.spice
.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vd0 d0 0 {vdd}
vd1 d1 0 {vdd}
vd2 d2 0 {vdd}
vd3 d3 0 {vdd}
vd4 d4 0 {vdd}
vce ce 0 {vdd}
vx1 x1 0 0.8
vx2 x2 0 0.8

* PTAT sink on iref, the copy through a 2 kohm Rref
iiref iref 0 {iref}
rref vdd ref 2k
xdac d0 d1 d2 d3 d4 ce x1 x2 iref ref vdd 0 bias_dac

.control
* full scale draws the largest switch drop
dc vx2 0.6 1.14 0.01
let ix2 = i(vx2)
meas dc i_fs_080 find ix2 at=0.80
meas dc i_fs_095 find ix2 at=0.95
meas dc i_fs_100 find ix2 at=1.00
let ratio_fs = i_fs_095 / i_fs_080
echo "figure full_scale_095_over_080 = $&ratio_fs"

alter vd4 dc=0
alter vd3 dc=0
alter vd2 dc=0
alter vd1 dc=0
alter vd0 dc=0
dc vx2 0.6 1.14 0.01
let ix2 = i(vx2)
meas dc i_zero_080 find ix2 at=0.80
meas dc i_zero_095 find ix2 at=0.95
let ratio_zero = i_zero_095 / i_zero_080
echo "figure zero_095_over_080 = $&ratio_zero"
.endc
.end
