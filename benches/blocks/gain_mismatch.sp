* driver28 gain at 28 GHz at the closest DAC code, one mismatch sample
.include corner.spice
.include transformer.spice
.include input_stage.spice
.include output_stage.spice
.include driver28_core.spice
.include bias_dac.spice
.include strongarm.spice
.include driver28.spice

* supply through the bond wire
vsup vsup 0 {vdd}
lbond vsup vbond 0.5n
rbond vbond vdd 0.1

iiref iref 0 {iref}
riref iref 0 1meg
vclk clk 0 0

* 100 ohm differential source and load
vinp source_p 0 dc 0 ac 0.5
vinn source_n 0 dc 0 ac -0.5
rsp source_p rf_in_p 50
rsn source_n rf_in_n 50
rlp rf_out_p 0 50
rln rf_out_n 0 50

* code as logic levels, search cells as after calibration
vcode code 0 0
bcode4 code4 0 v={vdd * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))}
bcode3 code3 0 v={vdd * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))}
bcode2 code2 0 v={vdd * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))}
bcode1 code1 0 v={vdd * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))}
bcode0 code0 0 v={vdd * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))}
vce compare_enable 0 0

xdut rf_in_p rf_in_n rf_out_p rf_out_n vdd 0 iref clk code0 code1 code2 code3 code4 compare_enable replica_high driver28

* extracted wiring of the drawn core, lumped a side
* The emitter nets are reached by their flattened names, because they are no core ports.
Cwb1p xdut.b1p 0 18.5f
Cwb1n xdut.b1n 0 18.5f
Cwc1p xdut.c1p 0 17f
Cwc1n xdut.c1n 0 17f
Cwb2p xdut.b2p 0 28.6f
Cwb2n xdut.b2n 0 28.6f
Cwc2p xdut.c2p 0 25f
Cwc2n xdut.c2n 0 25f
Cwe1p xdut.xcore.xstage1.e1p 0 20f
Cwe1n xdut.xcore.xstage1.e1n 0 20f
Cwe2p xdut.xcore.xstage2.e2p 0 20f
Cwe2n xdut.xcore.xstage2.e2n 0 20f

.options method=gear reltol=1e-4
.control
set noaskquit

* closest code, a tie goes to the lower code
dc vcode 0 31 1
let distance = abs(v(xdut.ref) - v(xdut.sense))
let best = 0
let index = 1
while index < 32
  if distance[index] < distance[best]
    let best = index
  end
  let index = index + 1
end
set code = $&best

* Reset before the next analysis. Without it ngspice read freed memory after the sweep and
* aborted for some seeds.
reset
alter vcode = $code

op
let supply_mw = -1000 * i(vsup) * v(vsup)
let x1_headroom = v(vdd) - v(xdut.x1)
let x2_headroom = v(vdd) - v(xdut.x2)

ac lin 1 28g 28g
let vb1 = v(xdut.b1p) - v(xdut.b1n)
let vb2 = v(xdut.b2p) - v(xdut.b2n)
let vout = v(rf_out_p) - v(rf_out_n)
let stage1 = db(vb2 / vb1)
let stage2 = db(vout / vb2)
let s21 = db(2 * vout)

echo "figure best_code = $code"
echo "figure s21_28_db = $&s21"
echo "figure stage1_db = $&stage1"
echo "figure stage2_db = $&stage2"
echo "figure supply_mw = $&op1.supply_mw"
echo "figure x1_headroom = $&op1.x1_headroom"
echo "figure x2_headroom = $&op1.x2_headroom"
.endc
.end
