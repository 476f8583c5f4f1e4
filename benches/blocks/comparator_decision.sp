strongarm decisions at half an LSB of each sign
.include corner.spice
.include strongarm.spice
.options method=gear reltol=1e-4
* smallest LSB at the sense input: 8.04 mV at slow_cold, from the code sweep of the function bench
.param lsb=8.0m
.param half={lsb/2}
.param common={vdd-0.2}

vsupply vdd 0 {vdd}
vcomparator vdd_cmp 0 {vdd}

* clock 10 MHz through 50 ohm, first rising edge at 100 ns
vclock clock_source 0 pulse(0 {vdd} 100n 100p 100p {50n-100p} 100n)
rclock clock_source clk 50

* enable drops after the sixth decision, the latch must hold
venable enable_source 0 pwl(0 {vdd} 660n {vdd} 660.1n 0)
renable enable_source enable 100

* sense minus ref changes on each falling edge: + - - + + - then + + with enable low
vref ref_source 0 {common}
vsense sense_source 0 pwl(0 {common+half} 150n {common+half} 150.1n {common-half}
+ 350n {common-half} 350.1n {common+half} 550n {common+half} 550.1n {common-half}
+ 650n {common-half} 650.1n {common+half})
xrsense sense_source inp 0 rppd w=2u l=15.2u
xrref ref_source inn 0 rppd w=2u l=15.2u

xcomparator inp inn clk enable out vdd_cmp 0 strongarm
cbridge out 0 5f

.control
save v(out) v(inp) v(inn) v(clk) v(vdd) i(vcomparator)
tran 0.1n 900n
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
let cycle = 0
while cycle < 8
  let t_decide = 145e-9 + cycle * 100e-9
  let t_hold = 199e-9 + cycle * 100e-9
  let t_input = 99.8e-9 + cycle * 100e-9
  meas tran v_decide find v(out) at=$&t_decide
  meas tran v_hold find v(out) at=$&t_hold
  meas tran v_diff find v(inp) at=$&t_input
  meas tran v_ref find v(inn) at=$&t_input
  let difference = v_diff - v_ref
  let wanted = expected[cycle]
  let decided = v_decide > threshold
  let held = v_hold > threshold
  if abs(decided - wanted) > 0.5
    let wrong = wrong + 1
  end
  if abs(held - wanted) > 0.5
    let wrong = wrong + 1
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

* delay of the rising decision, clock edge to out at half supply
meas tran delay trig v(clk) val=$&threshold rise=2 targ v(out) val=$&threshold rise=1
meas tran supply_current avg i(vcomparator) from=100n to=700n
let current = -supply_current
echo "figure wrong_decisions = $&wrong"
echo "figure out_low_worst = $&level_low"
echo "figure out_high_worst = $&level_high"
echo "figure decision_delay = $&delay"
echo "figure supply_current = $&current"
.endc
.end
