* driver28 common-mode kick at each stage's bases and collectors, neutralization scaled by neut
.include header.spice
.include cells.spice
.include levels.spice

vsup vsup 0 {vdd}
lbond vsup vbond 0.5n
rbond vbond vdd 0.1
iiref iref 0 {iref}
riref iref 0 1meg
vclk clk 0 0
@CODE@
rsp rf_in_p 0 50
rsn rf_in_n 0 50
rlp rf_out_p 0 50
rln rf_out_n 0 50

xdut rf_in_p rf_in_n rf_out_p rf_out_n vdd 0 iref clk code0 code1 code2 code3 code4 compare_enable replica_high driver28

cneut1p xdut.b1p xdut.c1n @DCN1@
cneut1n xdut.b1n xdut.c1p @DCN1@
cneut2p xdut.b2p xdut.c2n @DCN2@
cneut2n xdut.b2n xdut.c2p @DCN2@

* 10 fC common-mode charge into every base and collector, starting at 50 ps
.param kick=2m
ikb1p 0 xdut.b1p pwl(0 0 50p 0 55p {kick} 60p 0)
ikb1n 0 xdut.b1n pwl(0 0 50p 0 55p {kick} 60p 0)
ikc1p 0 xdut.c1p pwl(0 0 50p 0 55p {kick} 60p 0)
ikc1n 0 xdut.c1n pwl(0 0 50p 0 55p {kick} 60p 0)
ikb2p 0 xdut.b2p pwl(0 0 50p 0 55p {kick} 60p 0)
ikb2n 0 xdut.b2n pwl(0 0 50p 0 55p {kick} 60p 0)
ikc2p 0 xdut.c2p pwl(0 0 50p 0 55p {kick} 60p 0)
ikc2n 0 xdut.c2n pwl(0 0 50p 0 55p {kick} 60p 0)

* KLU: on the extracted core it factors the matrix about 14 times faster than SPARSE 1.3 with the same
* time points and the same gain to six digits (design notes, Run time on the extracted core); the
* noise deck keeps SPARSE because KLU breaks .noise
.options method=gear reltol=1e-4 klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
save v(xdut.b1p) v(xdut.b1n) v(xdut.c1p) v(xdut.c1n) v(xdut.b2p) v(xdut.b2n) v(xdut.c2p) v(xdut.c2n)
tran 0.5p 3n 0 1p
let base1 = (v(xdut.b1p) + v(xdut.b1n)) / 2
let collector1 = (v(xdut.c1p) + v(xdut.c1n)) / 2
let base2 = (v(xdut.b2p) + v(xdut.b2n)) / 2
let collector2 = (v(xdut.c2p) + v(xdut.c2n)) / 2
wrdata kick.txt base1 collector1 base2 collector2
.endc
.end
