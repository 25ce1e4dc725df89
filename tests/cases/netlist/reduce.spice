* reduce.spice : hand-written case for benches/netlist/reduce_rc.py in the
* form of signoff's flat rc netlist: two rails and a bias net in pieces, one
* kept signal net A, two fingers of one device on joined nets only, and a
* pair on the inner net T whose one half (X6) touches A, with a stack above
* its other half on D2, a group on ports only and a capacitor on T
.subckt blk VDD VSS A BIAS
X0 A__p1 BIAS__g1 VSS__t1 VSS__t2 sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=5 l=1
X1 A__p2 BIAS__g2 VDD__t1 VDD__t2 sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=5 l=1
X2 VSS__t1 VSS__t2 VSS VSS__t1 sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=5 l=1
X3 BIAS__g1 BIAS__g2 VSS__t2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=5 l=1
X4 VSS BIAS__g1 BIAS__g3 VSS__t1 sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=8 as=1 ps=4 w=5 l=1
X5 BIAS__g1 BIAS__g2 VSS__t2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=5 l=2
X6 A__p1 VDD__t1 T__s1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=4 l=1
X7 D2__a VDD T__s2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=4 l=1
X8 T__s1 VDD D2 VSS__t1 sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=4 l=1
X9 VDD BIAS__g1 D2__a VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=4 l=1
X10 D2 BIAS VDD__t2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=4 l=1
X11 VDD BIAS__g2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=4 l=1
X12 VDD__t1 BIAS__g1 VSS__t2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=4 l=1
X13 VSS T__s1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=4 l=1
X14 VSS__t1 T__s2 VSS__t2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=4 l=1
Rw0 VSS VSS__t1 2.5
Rw1 VSS__t1 VSS__t2 1.5
Rw2 VDD VDD__t1 3.0
Rw3 VDD__t1 VDD__t2 4.0
Rw4 A A__p1 10.0
Rw5 A__p1 A__p2 20.0
Rw6 BIAS BIAS__g1 30.0
Rw7 BIAS__g1 BIAS__g2 40.0
Cw0 A__p1 VSS__t2 1e-15
Cw1 VDD__t1 VSS__t1 2e-15
Cw2 BIAS__g1 BIAS__g3 3e-15
Cw3 A__p2 BIAS__g2 4e-15
.ends blk
