* bias_dac: 5-bit current-steering DAC feeding both bias mirror references

.subckt bias_dac d0 d1 d2 d3 d4 compare_enable x1 x2 vdd vss

* unit cell W=20u L=0.5u gives Iu near 26 uA at tt, base_units sets N0
.param base_units=6
.param ref_length=26.5u

* reference
XMref bias bias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 m=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u  ; two units, diode, halves the bias node impedance
XRref bias vss vss rppd w=0.5u l={ref_length}                                          ; sets Iu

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

* The arrays use m for the binary weights. The kit scales a MOS mismatch sigma by 1/sqrt(m),
* which matches separate units. Each array and each bit is its own instance.

* array x1 sources
XM1base s1b bias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 m={4*base_units} as=6.8p ad=3.8p ps=41.4u pd=20.8u
XM1b0 s10 bias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 m=4 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XM1b1 s11 bias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 m=8 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XM1b2 s12 bias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 m=16 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XM1b3 s13 bias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 m=32 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XM1b4 s14 bias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 m=64 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XM1half s1h bias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 m=4 as=3.4p ad=3.4p ps=20.7u pd=20.7u  ; half unit

* array x1 switches, 4u per unit keeps the drop near 20 mV at slow_cold
XM1sbase x1 vss s1b vdd sg13_lv_pmos w=4u l=0.13u m={4*base_units} as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; always on, copies the drop
XM1s0 x1 d0_n s10 vdd sg13_lv_pmos w=4u l=0.13u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1s1 x1 d1_n s11 vdd sg13_lv_pmos w=4u l=0.13u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1s2 x1 d2_n s12 vdd sg13_lv_pmos w=4u l=0.13u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1s3 x1 d3_n s13 vdd sg13_lv_pmos w=4u l=0.13u m=32 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1s4 x1 d4_n s14 vdd sg13_lv_pmos w=4u l=0.13u m=64 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1sh x1 ce_b s1h vdd sg13_lv_pmos w=4u l=0.13u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; on while compare_enable is low
XM1d0 vss d0_b s10 vdd sg13_lv_pmos w=4u l=0.13u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1d1 vss d1_b s11 vdd sg13_lv_pmos w=4u l=0.13u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1d2 vss d2_b s12 vdd sg13_lv_pmos w=4u l=0.13u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1d3 vss d3_b s13 vdd sg13_lv_pmos w=4u l=0.13u m=32 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1d4 vss d4_b s14 vdd sg13_lv_pmos w=4u l=0.13u m=64 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1dh vss ce_n s1h vdd sg13_lv_pmos w=4u l=0.13u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* array x2 sources
XM2base s2b bias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 m={base_units} as=6.8p ad=3.8p ps=41.4u pd=20.8u
XM2b0 s20 bias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 m=1 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XM2b1 s21 bias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 m=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XM2b2 s22 bias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 m=4 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XM2b3 s23 bias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 m=8 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XM2b4 s24 bias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 m=16 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XM2half s2h bias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 m=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u  ; half unit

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
