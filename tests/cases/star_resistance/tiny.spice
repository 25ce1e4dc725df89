* ============================================================================
* tiny.spice : synthetic extracted netlist of the star_resistance block
* ============================================================================
* Node label0x.n5 of the res.ext, where the sense track meets the first sense
* column, is reduced away here as signoff does: its 6, 1 and 2 Ohm arms to
* n0, n7 and n6 become 10, 20 and 3.333 Ohm between those three nodes.
* Net R is no port and has no label, so its nodes are the pieces of
* a_4600_400, and signoff names its last device terminal, t2, after the net.
* Its star node n0 and the node n1 are reduced away.
.subckt tiny P Q VSS
X0 P__label0xt0 Q__label1xt0 P__label0xt1 VSS__label2xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=3.125 pd=11.25 as=3.125 ps=11.25 w=5 l=1
X1 P__label0xt2 Q__label1xt1 VSS__label2xt1 VSS__label2xt1 sky130_fd_pr__nfet_g5v0d10v5 ad=3.125 pd=11.25 as=3.125 ps=11.25 w=5 l=1
X2 P__label0xt3 VSS__label2xt2 P__label0xt4 VSS__label2xt2 sky130_fd_pr__nfet_g5v0d10v5 ad=3.125 pd=11.25 as=3.125 ps=11.25 w=5 l=1
X3 r__a_4600_400t0 VSS__label2xt2 r VSS__label2xt2 sky130_fd_pr__nfet_g5v0d10v5 ad=3.125 pd=11.25 as=3.125 ps=11.25 w=5 l=1
X4 r__a_4600_400t1 VSS__label2xt1 VSS__label2xt1 VSS__label2xt1 sky130_fd_pr__nfet_g5v0d10v5 ad=3.125 pd=11.25 as=3.125 ps=11.25 w=5 l=1
Rw0 P P__label0xn0 2
Rw1 P__label0xn0 P__label0xn1 1
Rw2 P__label0xn1 P__label0xt0 4
Rw3 P__label0xn1 P__label0xt1 4
Rw4 P__label0xt0 P__label0xt1 10
Rw5 P__label0xn0 P__label0xn2 3
Rw6 P__label0xn2 P__label0xn3 1
Rw7 P__label0xn2 P__label0xn4 2
Rw8 P__label0xn3 P__label0xn4 5
Rw9 P__label0xn3 P__label0xt2 2
Rw10 P__label0xn4 P__label0xt2 1
Rw11 P__label0xn0 P__label0xn7 10
Rw12 P__label0xn0 P__label0xn6 20
Rw13 P__label0xn7 P__label0xn6 3.33333333
Rw14 P__label0xn7 P__label0xt3 2
Rw15 P__label0xn6 P__label0xn8 1
Rw16 P__label0xn8 P__label0xt4 2
Rw17 Q Q__label1xn0 1.5
Rw18 Q__label1xn0 Q__label1xt0 2.5
Rw19 Q__label1xn0 Q__label1xn1 1
Rw20 Q__label1xn1 Q__label1xt1 3
Rw21 VSS VSS__label2xt0 0.8
Rw22 VSS__label2xt0 VSS__label2xt1 1.2
Rw23 VSS__label2xt1 VSS__label2xt2 1.2
Rw24 r__a_4600_400t0 r__a_4600_400t1 6.2
Rw25 r__a_4600_400t0 r 15.5
Rw26 r__a_4600_400t1 r 10.3333333
Cw0 P__label0xn0 VSS 1.52f
Cw1 Q__label1xn0 P__label0xn0 0.31f
.ends tiny
