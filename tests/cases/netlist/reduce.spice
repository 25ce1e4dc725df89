* reduce.spice : hand-written case for benches/netlist/reduce_rc.py in the
* form of signoff's flat rc netlist: two rails and a bias net in pieces, one
* kept signal net A, two fingers of one device on joined nets only
.subckt blk VDD VSS A BIAS
X0 A__p1 BIAS__g1 VSS__t1 VSS__t2 sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=5 l=1
X1 A__p2 BIAS__g2 VDD__t1 VDD__t2 sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=5 l=1
X2 VSS__t1 VSS__t2 VSS VSS__t1 sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=5 l=1
X3 BIAS__g1 BIAS__g2 VSS__t2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=5 l=1
X4 VSS BIAS__g1 BIAS__g3 VSS__t1 sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=8 as=1 ps=4 w=5 l=1
X5 BIAS__g1 BIAS__g2 VSS__t2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=5 l=2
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
