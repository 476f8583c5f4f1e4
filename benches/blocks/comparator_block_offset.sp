* strongarm alone: input offset from two staircases of sense minus ref through 2 kohm rppd strings
.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* common mode as at the core's balance, as in comparator_block.sp
iiref common 0 {iref}
xrc1 vdd c1 0 rppd w=2u l=2.81u
xrc2 c1 c2 0 rppd w=2u l=2.81u
xrc3 c2 c3 0 rppd w=2u l=2.81u
xrc4 c3 c4 0 rppd w=2u l=2.81u
xrc5 c4 common 0 rppd w=2u l=2.81u

* Sense minus ref is start + increment * stair, split evenly about the common mode. The stair
* steps up once a cycle on the falling clock edge, 16 steps a staircase.
vstart start 0 0
vincrement increment 0 0
vstair stair 0 pwl(0 0 70n 0 70.1n 1 170n 1 170.1n 2 270n 2 270.1n 3 370n 3 370.1n 4
+ 470n 4 470.1n 5 570n 5 570.1n 6 670n 6 670.1n 7 770n 7 770.1n 8 870n 8 870.1n 9
+ 970n 9 970.1n 10 1070n 10 1070.1n 11 1170n 11 1170.1n 12 1270n 12 1270.1n 13
+ 1370n 13 1370.1n 14 1470n 14 1470.1n 15)
bsense sense_source 0 v=v(common) + (v(start) + v(increment) * v(stair)) / 2
bref ref_source 0 v=v(common) - (v(start) + v(increment) * v(stair)) / 2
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

* clock 10 MHz through 50 ohm, rising edges at 20 ns + k 100 ns
vclock clock_source 0 pulse(0 {vdd} 20n 100p 100p {50n-100p} 100n)
rclock clock_source clk 50
venable enable_source 0 {vdd}
renable enable_source enable 100

xdut sense ref clk enable out vdd 0 strongarm
cload out 0 5f

.control
save v(vdd) v(out) v(sense) v(ref)

* Coarse staircase from -7.5 to +7.5 mV in 1 mV steps. The tran ends with the clock low, as
* in comparator_offset.sp, so that the next one starts from a precharged latch.
alter vstart dc=-7.5e-3
alter vincrement dc=1e-3
tran 1n 1580n
linearize v(vdd) v(out) v(sense) v(ref)
let threshold = v(vdd)[0] / 2

* out is high while sense is below ref, so the crossing is the first low decision
let first_low = -1
let cycle = 15
while cycle >= 0
  let decided = v(out)[60 + cycle * 100]
  if decided < threshold
    let first_low = cycle
  end
  let cycle = cycle - 1
end
echo "coarse_crossing = $&first_low"
set coarse = "$&first_low"

* fine staircase of 16 steps over the 1 mV step that holds the crossing
if $coarse > 0
  let fine_start = -7.5e-3 + 1e-3 * ($coarse - 1)
  set fine_start = "$&fine_start"
  alter vstart dc=$fine_start
  alter vincrement dc=6.6667e-5
  tran 1n 1580n
  linearize v(vdd) v(out) v(sense) v(ref)
  let threshold = v(vdd)[0] / 2
  let last_high = -1
  let first_low = -1
  let cycle = 0
  while cycle < 16
    let decided = v(out)[60 + cycle * 100]
    let difference = v(sense)[19 + cycle * 100] - v(ref)[19 + cycle * 100]
    if decided > threshold
      let last_high = difference
    else
      if first_low = -1
        let first_low = difference
      end
    end
    let cycle = cycle + 1
  end
  if last_high > -1
    if first_low > -1
      let offset = (last_high + first_low) / 2
      echo "offset = $&offset"
    end
  end
end
.endc
.end
