* strongarm alone: decisions at plus and minus half an LSB, inputs through 2 kohm rppd strings
.options method=gear reltol=1e-4

* smallest LSB at the sense input: 3.76 mV at fast_cold, from the code sweeps of the function bench
* at the five corners and the two crossings of CI; half of it, rounded down
.param half=1.8m

vsupply vdd 0 {vdd}

* Common mode as at the core's balance: iref from vdd through five units, as in Rref.
iiref common 0 {iref}
xrc1 vdd c1 0 rppd w=2u l=2.81u
xrc2 c1 c2 0 rppd w=2u l=2.81u
xrc3 c2 c3 0 rppd w=2u l=2.81u
xrc4 c3 c4 0 rppd w=2u l=2.81u
xrc5 c4 common 0 rppd w=2u l=2.81u

* Sense minus ref of +-half, split evenly about the common mode, behind five units a side like
* the core's sense and reference strings. Signs at the six decisions: + - - + + -, then + + with
* enable low. The steps fall on the falling clock edges, about 12 time constants of 2 kohm and 2 pF
* before the next decision.
vpattern pattern 0 pwl(0 1 150n 1 150.1n -1 350n -1 350.1n 1 550n 1 550.1n -1 650n -1 650.1n 1)
bsense sense_source 0 v=v(common) + v(pattern) * half / 2
bref ref_source 0 v=v(common) - v(pattern) * half / 2
xrs1 sense_source s1 0 rppd w=2u l=2.81u
xrs2 s1 s2 0 rppd w=2u l=2.81u
xrs3 s2 s3 0 rppd w=2u l=2.81u
xrs4 s3 s4 0 rppd w=2u l=2.81u
xrs5 s4 sense 0 rppd w=2u l=2.81u
xrr1 ref_source r1 0 rppd w=2u l=2.81u
xrr2 r1 r2 0 rppd w=2u l=2.81u
xrr3 r2 r3 0 rppd w=2u l=2.81u
xrr4 r3 r4 0 rppd w=2u l=2.81u
xrr5 r4 ref 0 rppd w=2u l=2.81u

* clock 10 MHz through 50 ohm, first rising edge at 100 ns
vclock clock_source 0 pulse(0 {vdd} 100n 100p 100p {50n-100p} 100n)
rclock clock_source clk 50

* enable drops after the sixth decision, the latch must hold
venable enable_source 0 pwl(0 {vdd} 660n {vdd} 660.1n 0)
renable enable_source enable 100

xdut sense ref clk enable out vdd 0 strongarm
* the SAR's input
cload out 0 5f

.control
save v(vdd) v(out) v(sense) v(ref) v(clk)
tran 1n 900n

* Rising decision of the second cycle, clock edge to out at half supply. The latch starts
* metastable, so both edges are looked for after the first decision. The measure prints its
* figure only when out rose.
let threshold = v(vdd)[0] / 2
meas tran delay trig v(clk) val=$&threshold td=150n rise=1 targ v(out) val=$&threshold td=150n rise=1

* the decisions are read from the waveforms on a 1 ns grid, so none can be left unmeasured
linearize v(vdd) v(out) v(sense) v(ref)
let threshold = v(vdd)[0] / 2

* decision 45 ns after each rising edge, hold 1 ns before the next; out is high when sense is
* below ref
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
let smallest = 1
let drop = 0
let cycle = 0
while cycle < 8
  let decide = 145 + cycle * 100
  let held = 199 + cycle * 100
  let before = 99 + cycle * 100
  let difference = v(sense)[before] - v(ref)[before]
  let out_decided = v(out)[decide]
  let out_held = v(out)[held]
  let decided_high = out_decided > threshold
  let held_high = out_held > threshold
  let wanted = expected[cycle]
  if abs(decided_high - wanted) > 0.5
    let wrong = wrong + 1
  end
  if abs(held_high - wanted) > 0.5
    let wrong = wrong + 1
  end
  if cycle < 6
    if abs(difference) < smallest
      let smallest = abs(difference)
    end
  end
  let drop = drop + v(vdd)[before] - (v(sense)[before] + v(ref)[before]) / 2
  echo "row cycle=$&cycle input_difference=$&difference out_decided=$&out_decided out_held=$&out_held expected=$&wanted"
  let cycle = cycle + 1
end
let drop = drop / 8

echo "wrong_decisions = $&wrong"
echo "smallest_difference = $&smallest"
echo "input_drop = $&drop"
.endc
.end
