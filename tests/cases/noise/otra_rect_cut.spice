* ============================================================================
* otra_rect_cut.spice : extracted otra_rect cut down for the noise tests
* ============================================================================
* Cut from build/extracted/otra_rect.spice, the rc extraction of the
* otra_rect layout. The lines are kept as extracted, with their node names.
* Kept are 24 of the 1307 devices, at least one of every block and of both
* kinds where a block holds nfets and pfets, X2 with drain and source the
* other way round from X1, and X16 and X24 with nodes that carry no piece.
* Kept too are the wiring resistors Rw0 to Rw4 of VB (Rw0 on the port node
* itself), two of ip, one of b and two of xotra_tailp, and the coupling
* capacitors Cw0 and Cw1.
* X1307 is no device of the layout. It was added on real nodes, with its
* gate on xotra_vcn and its channel from xotra_dap to VSS, which no block
* takes, and the tests drop it wherever the netlist must be placed.
.subckt otra_rect VDD VSS IIN VO VREF VA VB MODE IBIAS
X0 xotra_tailn__a_21494_42612t24 xotra_pb__a_5053_43223t44 VDD__label0xt434 VDD__label0xt307 sky130_fd_pr__pfet_g5v0d10v5 ad=3.125 pd=11.25 as=3.125 ps=11.25 w=5 l=4
X1 xotra_gp__a_3021_17034t1 xotra_vcsp__a_1987_17008t17 xotra_dbp__a_2696_17034t1 VDD__label0xt77 sky130_fd_pr__pfet_g5v0d10v5 ad=1.55 pd=5.62 as=3.125 ps=11.25 w=5 l=1
X2 xotra_dbp__a_2696_17034t0 xotra_vcsp__a_1987_17008t8 xotra_gp__a_3021_17034t0 VDD__label0xt3 sky130_fd_pr__pfet_g5v0d10v5 ad=3.125 pd=11.25 as=1.55 ps=5.62 w=5 l=1
X3 VO__label3xt10 VB__label6xt1 ip__a_3803_2561t10 VREF__label4xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=2.34375 pd=8.75 as=2.34375 ps=8.75 w=3.75 l=1
X4 VDD__label0xt269 xotra_gp__a_3021_17034t31 xotra_ap__a_7273_43223t0 VSS__label1xt165 sky130_fd_pr__nfet_g5v0d10v5 ad=0.5625 pd=3.05 as=0.5625 ps=3.05 w=0.9 l=2
X6 xotra_tailp__a_3678_686t228 VREF__label4xt198 xotra_dap__a_1862_17034t38 VDD__label0xt176 sky130_fd_pr__pfet_g5v0d10v5 ad=1.55 pd=5.62 as=1.55 ps=5.62 w=5 l=1
X7 xotra_nap__a_6782_34650t25 xotra_vcn__a_6907_34624t18 xotra_dpp__a_7707_34650t13 VSS__label1xt71 sky130_fd_pr__nfet_g5v0d10v5 ad=1.55 pd=5.62 as=1.55 ps=5.62 w=5 l=4
X8 VSS__label1xt579 VSS__label1xt577 VSS__label1xt578 VSS__label1xt563 sky130_fd_pr__nfet_g5v0d10v5 ad=6.25 pd=21.25 as=0 ps=0 w=10 l=8
X11 VDD__label0xt801 VDD__label0xt799 VDD__label0xt801 VDD__label0xt800 sky130_fd_pr__pfet_g5v0d10v5 ad=1.55 pd=5.62 as=0 ps=0 w=5 l=1
X14 xotra_dnn__a_76103_3502t11 xotra_vcp__a_3943_45828t7 xotra_pan__a_83372_34679t24 VDD__label0xt104 sky130_fd_pr__pfet_g5v0d10v5 ad=1.55 pd=5.62 as=3.125 ps=11.25 w=5 l=1
X16 xotra_dbn in__a_54508_3531t43 xotra_tailn__a_21494_42612t256 VDD__label0xt8 sky130_fd_pr__pfet_g5v0d10v5 ad=1.55 pd=5.62 as=1.55 ps=5.62 w=5 l=1
X24 xotra_dlsn__a_98991_20178t7 xotra_dln xotra_dln__a_97266_20178t10 VSS__label1xt35 sky130_fd_pr__nfet_g5v0d10v5 ad=6.25 pd=21.25 as=6.25 ps=21.25 w=10 l=8
X27 xotra_vcp__a_3943_45828t2 IBIAS__label8xt25 VSS__label1xt774 VSS__label1xt773 sky130_fd_pr__nfet_g5v0d10v5 ad=3.125 pd=11.25 as=3.125 ps=11.25 w=5 l=4
X37 xotra_vcsp__a_1987_17008t3 xotra_vcsp__a_1987_17008t2 xotra_tailp__a_3678_686t16 VDD__label0xt397 sky130_fd_pr__pfet_g5v0d10v5 ad=3.125 pd=11.25 as=3.125 ps=11.25 w=5 l=4
X53 c__a_56405_17069t3 c__a_56405_17069t2 in__a_54508_3531t2 VSS__label1xt121 sky130_fd_pr__nfet_g5v0d10v5 ad=3.125 pd=11.25 as=3.125 ps=11.25 w=5 l=1
X90 VSS__label1xt341 xotra_z__a_27117_31149t95 VSS__label1xt340 VSS__label1xt339 sky130_fd_pr__nfet_g5v0d10v5 ad=3.125 pd=11.25 as=0 ps=0 w=5 l=4
X98 VO__label3xt16 VA__label5xt2 in__a_54508_3531t9 VREF__label4xt17 sky130_fd_pr__nfet_g5v0d10v5 ad=2.34375 pd=8.75 as=2.34375 ps=8.75 w=3.75 l=1
X121 xotra_dpp__a_7707_34650t10 xotra_ap__a_7273_43223t4 ip__a_3803_2561t4 VDD__label0xt399 sky130_fd_pr__pfet_g5v0d10v5 ad=3.125 pd=11.25 as=3.125 ps=11.25 w=5 l=1
X123 VSS__label1xt138 xotra_gp__a_3021_17034t16 VSS__label1xt137 VSS__label1xt136 sky130_fd_pr__nfet_g5v0d10v5 ad=3.125 pd=11.25 as=0 ps=0 w=5 l=4
X185 VREF__label4xt15 VREF__label4xt13 VREF__label4xt14 VREF__label4xt7 sky130_fd_pr__nfet_g5v0d10v5 ad=2.34375 pd=8.75 as=0 ps=0 w=3.75 l=1
X204 modeb__a_56305_17043t1 MODE__label7xt1 VDD__label0xt499 VDD__label0xt498 sky130_fd_pr__pfet_g5v0d10v5 ad=3.125 pd=11.25 as=3.125 ps=11.25 w=5 l=0.5
X386 b__a_55995_17069t6 MODE__label7xt5 IIN__label2xt2 VSS__label1xt734 sky130_fd_pr__nfet_g5v0d10v5 ad=3.125 pd=11.25 as=3.125 ps=11.25 w=5 l=0.5
X399 modeb__a_56305_17043t0 MODE__label7xt4 VSS__label1xt736 VSS__label1xt735 sky130_fd_pr__nfet_g5v0d10v5 ad=3.125 pd=11.25 as=3.125 ps=11.25 w=5 l=0.5
X468 b__a_55995_17069t1 modeb__a_56305_17043t3 IIN__label2xt1 VDD__label0xt96 sky130_fd_pr__pfet_g5v0d10v5 ad=3.125 pd=11.25 as=3.125 ps=11.25 w=5 l=0.5
X1307 xotra_dap__a_1862_17034t38 xotra_vcn__a_6907_34624t18 VSS__label1xt71 VSS__label1xt71 sky130_fd_pr__nfet_g5v0d10v5 ad=1.55 pd=5.62 as=1.55 ps=5.62 w=5 l=4
Rw0 VB VB__label6xn0 17.8062
Rw1 VB__label6xn0 VB__label6xn5 18.9043
Rw2 VB__label6xn0 VB__label6xt0 740.323
Rw3 VB__label6xn0 VB__label6xt1 737.959
Rw4 VB__label6xn0 VB__label6xt3 6951.05
Rw83125 ip__a_3803_2561t11 ip__a_3803_2561t9 2463.35
Rw83127 ip__a_3803_2561n12 ip__a_3803_2561t10 27.3437
Rw84483 b__a_55995_17069n9 b__a_55995_17069t4 497.641
Rw87934 xotra_tailp__a_3678_686t152 xotra_tailp__a_3678_686t273 3031.95
Rw87935 xotra_tailp__a_3678_686n256 xotra_tailp__a_3678_686t217 306.073
Cw0 IBIAS__label8xn12 VDD__label0xn16009 3.06947e-16
Cw1 IBIAS__label8xn12 VSS 2.12969e-14
.ends otra_rect
