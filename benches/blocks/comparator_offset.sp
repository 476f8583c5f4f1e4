strongarm input-referred offset, bisection of the input difference
.include corner.spice
.include strongarm.spice
.options method=gear reltol=1e-4
.param common={vdd-0.2}

vcomparator vdd_cmp 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 20n 100p 100p {50n-100p} 100n)
rclock clock_source clk 50
venable enable 0 {vdd}

* sense is ref plus the trial difference, both through 2 kohm
vref ref_source 0 {common}
vdifference sense_source ref_source 0
xrsense sense_source inp 0 rppd w=2u l=15.2u
xrref ref_source inn 0 rppd w=2u l=15.2u

xcomparator inp inn clk enable out vdd_cmp 0 strongarm
cbridge out 0 5f

.control
save v(out)

* Each tran opens a new plot and hides the vectors of the last, so the bounds are kept as
* variables. out is high below the threshold, so the low bound must decide high.
set low_bound = -15e-3
set high_bound = 15e-3
set valid = 1
alter vdifference dc=$low_bound
tran 0.05n 65n
meas tran out_low find v(out) at=60n
if out_low < 0.6
  set valid = 0
end
alter vdifference dc=$high_bound
tran 0.05n 65n
meas tran out_high find v(out) at=60n
if out_high > 0.6
  set valid = 0
end

* 12 halvings leave 7 uV of 30 mV
repeat 12
  let middle = ($low_bound + $high_bound) / 2
  set middle = "$&middle"
  alter vdifference dc=$middle
  tran 0.05n 65n
  meas tran out_middle find v(out) at=60n
  if out_middle > 0.6
    set low_bound = "$middle"
  else
    set high_bound = "$middle"
  end
end

if $valid = 1
  let offset = ($low_bound + $high_bound) / 2
  echo "figure offset = $&offset"
else
  echo "offset search failed: threshold outside +-15 mV"
end
.endc
.end
