* bias_dac: 5-bit current-steering DAC feeding both bias mirror references, unit a copy of iref

.subckt bias_dac d0 d1 d2 d3 d4 compare_enable x1 x2 iref ref vdd vss

* The unit is about 0.085 of iref. The replica drop grows faster than the DAC current, so a code
* moves it by about 2.3 % of the reference drop with tt near code 16. base_units sets code 0.
.param base_units=43
* X1 array over X2 array at every code, four for the four X1 devices. The X1 lines below are
* written out at four times, and tests/test_bias_dac_ratio.py holds them to it.
.param x1_ratio=4

* iref diode and its copy into Rref
* The copy sets the loop's target one for one and the loop cannot see its error. The PMOS pair
* (512 um2 each) and the NMOS sink pair (320 um2 each) keep it within 0.5 % of current sigma.
XMdiode iref iref vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=8 as=8.48p ad=6.08p ps=50.1u pd=33.5u  ; W/L 128, unit cells at W/L 12
XMcopy copy_top bias vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=8 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XMcopy_cascode copy cascode_gate copy_top vdd sg13_lv_pmos w=16u l=1u ng=2 m=4 as=5.44p ad=3.04p ps=33.4u pd=16.8u

* The follower puts the copy's cascode gate one NMOS Vgs below the iref pin, so the copy
* sees near the diode's Vsd and the copy ratio stays within 0.8 % over the corners. Without it
* the copy's drain sat 0.3 V lower and the copy ran 2.6 % high at fast_cold.
XMfollow vdd iref cascode_gate vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMfollow_sink cascode_gate copy vss vss sg13_lv_nmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; a quarter of the sink

* The follower only pulls the cascode gate up. Left without a pull-down, the gate kept its
* charge from the ramp, the copy cascode stayed off and the copy was near 1 % of iref until
* 300 ns. The leak brings the copy within 0.1 % of its final value by the first decision
* when iref comes up with vdd, 125 ns before rst_n rises.
XMleak cascode_gate vdd vss vss sg13_lv_nmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The X1 array at four times raised the gate load about threefold, and the diode's 1/gm with
* it already filters the pin. At 500 ohm the bias still lagged at the first decision, 150 ns
* after the ramp, and tt held one code above the closest; at 70 ohm it settles in time.
XRfilter iref bias vss rppd w=4u l=1u  ; about 70 ohm
XCfilter bias vdd cap_cmim w=36.5u l=36.5u  ; 2 pF

* NMOS sink of the copy, Rref's bottom on the output cascode
XMsink1 sink1 copy vss vss sg13_lv_nmos w=40u l=8u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u  ; 320 um2, gm/Id near 6
XMsink2 sink2 copy vss vss sg13_lv_nmos w=40u l=8u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMcascode1 copy ncascode sink1 vss sg13_lv_nmos w=48u l=1u ng=4 as=12.7p ad=9.12p ps=74.5u pd=49.5u
XMcascode2 ref ncascode sink2 vss sg13_lv_nmos w=48u l=1u ng=4 as=12.7p ad=9.12p ps=74.5u pd=49.5u

* output cascode gate from a quarter of iref
XMnbias ncascode bias vdd vdd sg13_lv_pmos w=16u l=1u ng=2 m=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
XMnbias_diode ncascode ncascode vss vss sg13_lv_nmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; both sink drains about 0.17 V below the copy gate

* input inverters
XMd0n d0_n d0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd0p d0_n d0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd0bn d0_b d0_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd0bp d0_b d0_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd1n d1_n d1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd1p d1_n d1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd1bn d1_b d1_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd1bp d1_b d1_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd2n d2_n d2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd2p d2_n d2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd2bn d2_b d2_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd2bp d2_b d2_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd3n d3_n d3 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; 8-unit switch gates
XMd3p d3_n d3 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMd3bn d3_b d3_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd3bp d3_b d3_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMd4n d4_n d4 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; 16-unit switch gates
XMd4p d4_n d4 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMd4bn d4_b d4_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd4bp d4_b d4_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcen ce_n compare_enable vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcep ce_n compare_enable vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcebn ce_b ce_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcebp ce_b ce_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Each bit and each array is its own instance, because the kit scales a MOS mismatch sigma
* by 1/sqrt(m) and m copies share one draw.

* Unit cell W=12u L=1u at 7 to 11 uA, gm/Id 12 to 15. It stays in saturation down to about
* 0.2 V between vdd and X2 at 1.14 V and -20 C.
* array x1 sources
* An X1 unit is four X2 units in one device (the same 6 um fingers, four times as many), so m
* counts the drawn X1 units. The layout splits each X1 unit around its X2 unit. The junction
* areas are four times those of the earlier m={x1_ratio*...} lines, so the circuit is unchanged.
XM1base s1b bias vdd vdd sg13_lv_pmos w=48u l=1u ng=8 m={base_units} as=21.76p ad=12.16p ps=133.6u pd=67.2u  ; always on, sets code 0
XM1b0 s10 bias vdd vdd sg13_lv_pmos w=48u l=1u ng=8 m=1 as=21.76p ad=12.16p ps=133.6u pd=67.2u
XM1b1 s11 bias vdd vdd sg13_lv_pmos w=48u l=1u ng=8 m=2 as=21.76p ad=12.16p ps=133.6u pd=67.2u
XM1b2 s12 bias vdd vdd sg13_lv_pmos w=48u l=1u ng=8 m=4 as=21.76p ad=12.16p ps=133.6u pd=67.2u
XM1b3 s13 bias vdd vdd sg13_lv_pmos w=48u l=1u ng=8 m=8 as=21.76p ad=12.16p ps=133.6u pd=67.2u
XM1b4 s14 bias vdd vdd sg13_lv_pmos w=48u l=1u ng=8 m=16 as=21.76p ad=12.16p ps=133.6u pd=67.2u
XM1half s1h bias vdd vdd sg13_lv_pmos w=24u l=1u ng=4 m=1 as=8.16p ad=8.16p ps=50.72u pd=50.72u  ; half unit

* array x1 switches, four X2 switches in one device
XM1sbase x1 vss s1b vdd sg13_lv_pmos w=16u l=0.13u ng=4 m={base_units} as=5.44p ad=5.44p ps=34.72u pd=34.72u  ; always on, copies the drop
XM1s0 x1 d0_n s10 vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1 as=5.44p ad=5.44p ps=34.72u pd=34.72u
XM1s1 x1 d1_n s11 vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=2 as=5.44p ad=5.44p ps=34.72u pd=34.72u
XM1s2 x1 d2_n s12 vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
XM1s3 x1 d3_n s13 vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=8 as=5.44p ad=5.44p ps=34.72u pd=34.72u
XM1s4 x1 d4_n s14 vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=16 as=5.44p ad=5.44p ps=34.72u pd=34.72u
XM1sh x1 ce_b s1h vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1 as=5.44p ad=5.44p ps=34.72u pd=34.72u  ; on while compare_enable is low
XM1d0 vss d0_b s10 vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1 as=5.44p ad=5.44p ps=34.72u pd=34.72u
XM1d1 vss d1_b s11 vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=2 as=5.44p ad=5.44p ps=34.72u pd=34.72u
XM1d2 vss d2_b s12 vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
XM1d3 vss d3_b s13 vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=8 as=5.44p ad=5.44p ps=34.72u pd=34.72u
XM1d4 vss d4_b s14 vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=16 as=5.44p ad=5.44p ps=34.72u pd=34.72u
XM1dh vss ce_n s1h vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1 as=5.44p ad=5.44p ps=34.72u pd=34.72u

* array x2 sources
XM2base s2b bias vdd vdd sg13_lv_pmos w=12u l=1u ng=2 m={base_units} as=4.08p ad=2.28p ps=25.4u pd=12.8u
XM2b0 s20 bias vdd vdd sg13_lv_pmos w=12u l=1u ng=2 m=1 as=4.08p ad=2.28p ps=25.4u pd=12.8u
XM2b1 s21 bias vdd vdd sg13_lv_pmos w=12u l=1u ng=2 m=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
XM2b2 s22 bias vdd vdd sg13_lv_pmos w=12u l=1u ng=2 m=4 as=4.08p ad=2.28p ps=25.4u pd=12.8u
XM2b3 s23 bias vdd vdd sg13_lv_pmos w=12u l=1u ng=2 m=8 as=4.08p ad=2.28p ps=25.4u pd=12.8u
XM2b4 s24 bias vdd vdd sg13_lv_pmos w=12u l=1u ng=2 m=16 as=4.08p ad=2.28p ps=25.4u pd=12.8u
XM2half s2h bias vdd vdd sg13_lv_pmos w=6u l=1u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; half unit

* array x2 switches
XM2sbase x2 vss s2b vdd sg13_lv_pmos w=4u l=0.13u m={base_units} as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2s0 x2 d0_n s20 vdd sg13_lv_pmos w=4u l=0.13u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2s1 x2 d1_n s21 vdd sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2s2 x2 d2_n s22 vdd sg13_lv_pmos w=4u l=0.13u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2s3 x2 d3_n s23 vdd sg13_lv_pmos w=4u l=0.13u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2s4 x2 d4_n s24 vdd sg13_lv_pmos w=4u l=0.13u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2sh x2 ce_b s2h vdd sg13_lv_pmos w=4u l=0.13u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2d0 vss d0_b s20 vdd sg13_lv_pmos w=4u l=0.13u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2d1 vss d1_b s21 vdd sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2d2 vss d2_b s22 vdd sg13_lv_pmos w=4u l=0.13u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2d3 vss d3_b s23 vdd sg13_lv_pmos w=4u l=0.13u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2d4 vss d4_b s24 vdd sg13_lv_pmos w=4u l=0.13u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2dh vss ce_n s2h vdd sg13_lv_pmos w=4u l=0.13u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends bias_dac
