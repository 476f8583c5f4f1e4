* strongarm: clocked comparator with SR latch, out high when inp is below inn

.subckt strongarm inp inn clk enable out vdd vss

* input hold capacitors
XCinp inp vdd cap_cmim w=36.5u l=36.5u  ; 2 pF, kickback stays common mode
XCinn inn vdd cap_cmim w=36.5u l=36.5u

* clock gate
XMgn1 clk_n clk gate_mid vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgn2 gate_mid enable vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgp1 clk_n clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgp2 clk_n enable vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcn clock clk_n vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; drives tail and precharge
XMcp clock clk_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* input pair and tail
XMtail tail clock vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; weak, keeps the pair gain high (W=4u gave 1.16 mV of sigma)
XMinp node_p inp tail vss sg13_lv_nmos w=180u l=2u ng=12 as=38.7p ad=34.2p ps=215.2u pd=184.6u  ; 360 um2, about 0.29 mV of offset sigma, larger slows the decision
XMinn node_n inn tail vss sg13_lv_nmos w=180u l=2u ng=12 as=38.7p ad=34.2p ps=215.2u pd=184.6u

* regenerative latch
XMnp left right node_p vss sg13_lv_nmos w=128u l=2u ng=4 as=33.92p ad=24.32p ps=194.1u pd=129.5u  ; 256 um2, the largest term at 64 um2 (0.51 mV)
XMnn right left node_n vss sg13_lv_nmos w=128u l=2u ng=4 as=33.92p ad=24.32p ps=194.1u pd=129.5u
XMpp left right vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u  ; 32 um2, 0.08 mV
XMpn right left vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u

* precharge while the clock is low
XMprel left clock vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; the four give 0.08 mV, off while deciding
XMprer right clock vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMprep node_p clock vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpren node_n clock vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Buffer left and right before the SR latch. A NAND input loads its node by an amount that
* depends on the held state, which gave several mV of offset.
XMbln left_b left vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; buffers and SR latch together 0.02 mV
XMblp left_b left vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbrn right_b right vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbrp right_b right vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SR latch, NOR pair
XMqn1 hold right_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMqn2 hold hold_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMqp1 hold_mid right_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMqp2 hold hold_b hold_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbn1 hold_b left_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbn2 hold_b hold vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbp1 hold_b_mid left_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbp2 hold_b hold hold_b_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output buffer
XMon out hold vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMop out hold vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends strongarm
