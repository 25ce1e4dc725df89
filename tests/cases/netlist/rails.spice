* rails.spice : hand-written case for benches/netlist/lump_rails.py in the
* form of signoff's flat rc netlist, two rails in pieces and one signal net
.subckt blk VDD VSS A
X0 A__p1 A__p2 VSS__t1 VSS__t2 sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=5 l=1
X1 A__p2 A__p1 VDD__t1 VDD__t2 sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=5 l=1
X2 VSS__t1 VSS__t2 VSS VSS__t1 sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=5 l=1
X3 A__p1 VSS__t2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=5 l=1
Rw0 VSS VSS__t1 2.5
Rw1 VSS__t1 VSS__t2 1.5
Rw2 VDD VDD__t1 3.0
Rw3 VDD__t1 VDD__t2 4.0
Rw4 A A__p1 10.0
Rw5 A__p1 A__p2 20.0
Cw0 A__p1 VSS__t2 1e-15
Cw1 VDD__t1 VSS__t1 2e-15
Cw2 VSS__t1 VSS__t2 3e-15
Cw3 A__p2 A 4e-15
.ends blk
