* strongarm decisions through the core's sense and reference strings at half an LSB of each sign
.include $ROOT/circuits/transformer.spice
.include $ROOT/circuits/input_stage.spice
.include $ROOT/circuits/output_stage.spice
.include $ROOT/circuits/bias_dac.spice
.include $ROOT/circuits/strongarm.spice
.include $ROOT/circuits/driver28_core.spice
.include $ROOT/circuits/driver28.spice
* KLU: on the circuit of commit b182e0d the DC code sweep solves at every code on the extracted
* core, at the five corners and with the hold-cap fault, and a run takes about 30 s instead of
* 70 to 100 s on SPARSE with the same balance codes and decisions. On the DAC of commit 7c89c2e
* KLU found no operating point at code 24 at fast_hot, so a new DAC needs this checked again.
.options method=gear reltol=1e-4 klu rshunt=1e12

* smallest LSB at the sense input: 3.76 mV at fast_cold, from the code sweeps of the function bench
* at the five corners and the two crossings of CI; half of it, rounded down
.param half=1.8m
.csparam half={half}

vsupply vdd 0 {vdd}
rsp rf_in_p 0 50
rsn rf_in_n 0 50
rlp rf_out_p 0 50
rln rf_out_n 0 50

* code pins held at the code closest to balance, found by the sweep below
vcode code 0 0
bcode4 code4 0 v={vdd * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))}
bcode3 code3 0 v={vdd * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))}
bcode2 code2 0 v={vdd * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))}
bcode1 code1 0 v={vdd * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))}
bcode0 code0 0 v={vdd * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))}

* clock 10 MHz through 50 ohm, first rising edge at 100 ns
vclock clock_source 0 pulse(0 {vdd} 100n 100p 100p {50n-100p} 100n)
rclock clock_source clk 50

* compare_enable drops after the sixth decision, the latch must hold
venable enable_source 0 pwl(0 {vdd} 660n {vdd} 660.1n 0)
renable enable_source compare_enable 100

* The DAC copies iref into Rref, so moving iref would move both sides. A small bench current
* drawn from the core's ref node sets sense minus ref instead. Its balance and step currents
* are set from the operating points below, so the difference at the comparator is +-half at
* every corner. Sign at the six decisions: + - - + + -, then + + with compare_enable low.
iiref iref 0 {iref}
vbalance balance 0 0
vstep step 0 0
vpattern pattern 0 pwl(0 1 150n 1 150.1n -1 350n -1 350.1n 1 550n 1 550.1n -1 650n -1 650.1n 1)
bshift xdut.ref 0 i=v(balance)+v(step)*v(pattern)

xdut rf_in_p rf_in_n rf_out_p rf_out_n vdd 0 iref clk code0 code1 code2 code3 code4 compare_enable replica_high driver28
cbridge replica_high 0 5f

.control
save v(vdd) v(replica_high) v(xdut.sense) v(xdut.ref) v(clk) v(balance)

* code closest to balance with the PTAT reference
dc vcode 0 31 1
let replica_drop = v(vdd) - v(xdut.sense)
let reference_drop = v(vdd) - v(xdut.ref)
let gap = abs(replica_drop - reference_drop)
let best = 0
let index = 1
while index < 32
  if gap[index] < gap[best]
    let best = index
  end
  let index = index + 1
end
let lower = best - 1
let upper = best + 1
if lower < 0
  let lower = 0
end
if upper > 31
  let upper = 31
end
let lsb = (replica_drop[upper] - replica_drop[lower]) / (upper - lower)
echo "balance_code = $&best"
echo "lsb_sense = $&lsb"

* ngspice can crash on an analysis that follows an alter of a swept source, so the circuit is
* reset before each alter and the values carried over in variables
set code_value = "$&best"
reset
alter vcode dc=$code_value

* Rref from the ref node's move under 1 uA of bench current, then the currents for sense minus
* ref of exactly +-half
op
let drop = v(vdd) - v(xdut.sense)
let reference_drop = v(vdd) - v(xdut.ref)
set drop_value = "$&drop"
set reference_value = "$&reference_drop"
reset
alter vcode dc=$code_value
alter vbalance dc=1e-6
op
let string = (v(vdd) - v(xdut.ref) - $reference_value) / 1e-6
let balance_current = ($drop_value - $reference_value) / string
let step_current = half / string
echo "reference_string = $&string"
set balance_value = "$&balance_current"
set step_value = "$&step_current"
reset
alter vcode dc=$code_value
alter vbalance dc=$balance_value
alter vstep dc=$step_value

tran 1n 900n
let supply = v(vdd)[0]
let threshold = supply / 2

* decision 45 ns after each rising edge, hold 1 ns before the next
let expected = vector(8)
let expected[0] = 0
let expected[1] = 1
let expected[2] = 1
let expected[3] = 0
let expected[4] = 0
let expected[5] = 1
let expected[6] = 1
let expected[7] = 1
let wrong = 0
let level_low = 0
let level_high = supply
let difference_low = 1
let cycle = 0
while cycle < 8
  let t_decide = 145e-9 + cycle * 100e-9
  let t_hold = 199e-9 + cycle * 100e-9
  let t_input = 99.8e-9 + cycle * 100e-9
  meas tran v_decide find v(replica_high) at=$&t_decide
  meas tran v_hold find v(replica_high) at=$&t_hold
  meas tran v_sense find v(xdut.sense) at=$&t_input
  meas tran v_ref find v(xdut.ref) at=$&t_input
  let difference = v_sense - v_ref
  let wanted = expected[cycle]
  let decided = v_decide > threshold
  let held = v_hold > threshold
  if abs(decided - wanted) > 0.5
    let wrong = wrong + 1
  end
  if abs(held - wanted) > 0.5
    let wrong = wrong + 1
  end
  if cycle < 6
    if abs(difference) < difference_low
      let difference_low = abs(difference)
    end
  end
  if v_decide < threshold
    if v_decide > level_low
      let level_low = v_decide
    end
  else
    if v_decide < level_high
      let level_high = v_decide
    end
  end
  echo "row cycle=$&cycle input_difference=$&difference out_decided=$&v_decide out_held=$&v_hold expected=$&wanted"
  let cycle = cycle + 1
end

* Delay of the rising decision, clock edge to replica_high at half supply. A failed
* measure keeps the old value, so -1 stands for a decision that never rose.
let delay = -1
meas tran delay trig v(clk) val=$&threshold rise=2 targ v(replica_high) val=$&threshold rise=1
echo "wrong_decisions = $&wrong"
echo "smallest_difference = $&difference_low"
echo "out_low_worst = $&level_low"
echo "out_high_worst = $&level_high"
echo "decision_delay = $&delay"
.endc
.end
