* calibration_sar under d_cosim against a behavioural replica

.param vdd=1.2

* supply and bench sources
vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 25n 100p 100p 49.9n 100n)
rclock clock_source clk 50
cclock clk 0 20f
vreset reset_source 0 pulse(0 {vdd} 100n 100p 100p 799.8n 1u)
rreset reset_source rst_n 50
creset rst_n 0 20f

* Targets in DAC units above the 16-unit base, one a calibration slot.
* Each changes while rst_n is low, and the search finishes by 600 ns into its slot.
vtarget target 0 pwl(0 12.6 0.95u 12.6 0.95001u 3.4 1.95u 3.4 1.95001u 21.9
+ 2.95u 21.9 2.95001u 16.2 3.95u 16.2 3.95001u 15.7 4.95u 15.7 4.95001u 30.5
+ 5.95u 30.5 5.95001u -2 6.95u -2 6.95001u 35)

* analog to logic
aclk [clk] [clk_d] to_logic
arst [rst_n] [rst_n_d] to_logic
arep [replica_high] [replica_high_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* SAR from the Icarus image of make rtl, linked into the run folder.
* Keep the name in lower case because ngspice may lower-case sim_args.
* A missing image makes ngspice hang instead of failing, so check the link first.
asar [clk_d rst_n_d replica_high_d] [code4_d code3_d code2_d code1_d code0_d enable_d done_d] sar
.model sar d_cosim simulation="ivlng" sim_args=["calibration_sar_cosim.vvp"]

* logic to analog
acode [code4_d code3_d code2_d code1_d code0_d enable_d done_d]
+ [code4 code3 code2 code1 code0 compare_enable done] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p input_load=1f

* behavioural replica and comparator
bcode code 0 v = (16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / {vdd}
bunits units 0 v = 16 + v(code) + 0.5 * (1 - v(compare_enable) / {vdd})
bcompare replica_high 0 v = {vdd} * (0.5 + 0.5 * tanh(50 * (v(units) - 16 - v(target))))

.options method=gear
.save v(code) v(done) v(compare_enable) v(vdd)

.control
tran 100p 8u

* reset state and the time of done in the first slot
meas tran vdd_level find v(vdd) at=0
let half = vdd_level / 2
meas tran reset_code find v(code) at=50n
meas tran reset_enable find v(compare_enable) at=50n
meas tran reset_done find v(done) at=50n
meas tran done_time when v(done)=$&half rise=1
let failures = (abs(reset_code - 16) gt 0.1) + (reset_enable lt half) + (reset_done gt half)
let done_ns = done_time / 1n
echo "done_ns = $&done_ns"

* final code of each slot
let expected = vector(8)
compose expected values 12 3 21 16 15 30 0 31
let slot = 0
repeat 8
  let t_read = slot * 1u + 0.85u
  meas tran code_read find v(code) at=$&t_read
  meas tran done_read find v(done) at=$&t_read
  meas tran enable_read find v(compare_enable) at=$&t_read
  let code_final = floor(code_read + 0.5)
  let miss = (abs(code_final - expected[slot]) gt 0.1) + (done_read lt half) + (enable_read gt half)
  let failures = failures + (miss gt 0)
  echo "code_$&slot = $&code_final"
  let slot = slot + 1
end
echo "failures = $&failures"
.endc

.end
