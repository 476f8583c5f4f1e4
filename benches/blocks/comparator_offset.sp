* strongarm input-referred offset through the core's strings, two staircases of sense minus ref
.include $ROOT/circuits/transformer.spice
.include $ROOT/circuits/input_stage.spice
.include $ROOT/circuits/output_stage.spice
.include $ROOT/circuits/bias_dac.spice
.include $ROOT/circuits/strongarm.spice
.include $ROOT/circuits/driver28_core.spice
.include $ROOT/circuits/driver28.spice
.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}
rsp rf_in_p 0 50
rsn rf_in_n 0 50
rlp rf_out_p 0 50
rln rf_out_n 0 50

* code pins held at the code closest to balance
vcode code 0 0
bcode4 code4 0 v={vdd * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))}
bcode3 code3 0 v={vdd * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))}
bcode2 code2 0 v={vdd * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))}
bcode1 code1 0 v={vdd * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))}
bcode0 code0 0 v={vdd * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))}

* clock 10 MHz through 50 ohm, rising edges at 20 ns + k 100 ns
vclock clock_source 0 pulse(0 {vdd} 20n 100p 100p {50n-100p} 100n)
rclock clock_source clk 50
venable enable_source 0 {vdd}
renable enable_source compare_enable 100

* A bench current drawn from the core's ref node steps up once a cycle on the falling edge,
* 16 steps a staircase. iref itself stays put, because the DAC copies it into Rref.
iiref iref 0 {iref}
vbalance balance 0 0
vstep step 0 0
vstair stair 0 pwl(0 0 70n 0 70.1n 1 170n 1 170.1n 2 270n 2 270.1n 3 370n 3 370.1n 4
+ 470n 4 470.1n 5 570n 5 570.1n 6 670n 6 670.1n 7 770n 7 770.1n 8 870n 8 870.1n 9
+ 970n 9 970.1n 10 1070n 10 1070.1n 11 1170n 11 1170.1n 12 1270n 12 1270.1n 13
+ 1370n 13 1370.1n 14 1470n 14 1470.1n 15)
bshift xdut.ref 0 i=v(balance)+v(step)*v(stair)

xdut rf_in_p rf_in_n rf_out_p rf_out_n vdd 0 iref clk code0 code1 code2 code3 code4 compare_enable replica_high driver28
cbridge replica_high 0 5f

.control
save v(vdd) v(replica_high) v(xdut.sense) v(xdut.ref) v(balance)

* code closest to balance
dc vcode 0 31 1
let gap = abs(v(xdut.ref) - v(xdut.sense))
let best = 0
let index = 1
while index < 32
  if gap[index] < gap[best]
    let best = index
  end
  let index = index + 1
end
alter vcode dc=$&best

* Replica drop, reference drop and Rref at that code, Rref from the ref node's move under
* 1 uA of bench current. The staircases read them back as op1.drop, op1.reference, op2.string,
* op2.start and op2.increment, because each analysis opens a plot of its own.
op
let drop = v(vdd) - v(xdut.sense)
let reference = v(vdd) - v(xdut.ref)
alter vbalance dc=1e-6
op
let string = (v(vdd) - v(xdut.ref) - op1.reference) / 1e-6

* Coarse staircase from -15 to +15 mV in 2 mV steps. The tran ends with the clock low,
* because a run that stopped while the latch was deciding left the next operating point
* unable to converge.
let start = -15e-3
let increment = 2e-3
let current = (op1.drop - op1.reference + start) / string
alter vbalance dc=$&current
let current = increment / string
alter vstep dc=$&current
tran 0.5n 1580n 0 1n

* replica_high is high while sense is below ref, so the crossing is the first low decision
let first_low = -1
let cycle = 15
while cycle >= 0
  let t_decide = 60e-9 + cycle * 100e-9
  meas tran decided find v(replica_high) at=$&t_decide
  if decided < 0.6
    let first_low = cycle
  end
  let cycle = cycle - 1
end
let fine_start = -1
if first_low > 0
  let fine_start = op2.start + op2.increment * (first_low - 1)
end
echo "coarse_crossing = $&first_low"

* fine staircase of 16 steps over the 2 mV step that holds the crossing
if fine_start > -1
  let current = (op1.drop - op1.reference + fine_start) / op2.string
  alter vbalance dc=$&current
  let current = op2.increment / 15 / op2.string
  alter vstep dc=$&current
  tran 0.5n 1580n 0 1n

  let last_high = -1
  let first_low = -1
  let cycle = 0
  while cycle < 16
    let t_decide = 60e-9 + cycle * 100e-9
    let t_input = 19e-9 + cycle * 100e-9
    meas tran decided find v(replica_high) at=$&t_decide
    meas tran sense_before find v(xdut.sense) at=$&t_input
    meas tran ref_before find v(xdut.ref) at=$&t_input
    if decided > 0.6
      let last_high = sense_before - ref_before
    else
      if first_low = -1
        let first_low = sense_before - ref_before
      end
    end
    let cycle = cycle + 1
  end
  echo "balance_code = $&dc1.best"
  if last_high > -1
    if first_low > -1
      let offset = (last_high + first_low) / 2
      echo "offset = $&offset"
    end
  end
else
  echo "offset search failed: threshold outside +-15 mV"
end
.endc
.end
