v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* otra.sym : symbol of the operational transresistance amplifier
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 0 80 0 {}
L 4 -80 20 -60 20 {}
L 4 0 -80 0 -35 {}
L 4 0 35 0 80 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IP dir=in sim_pinnumber=1}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=in sim_pinnumber=2}
B 5 77.5 -2.5 82.5 2.5 {name=VO dir=out sim_pinnumber=3}
B 5 -82.5 17.5 -77.5 22.5 {name=VREF dir=in sim_pinnumber=4}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout sim_pinnumber=5}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=6}
B 5 -82.5 37.5 -77.5 42.5 {name=IBIAS dir=in sim_pinnumber=7}
P 4 4 -60 -70 60 0 -60 70 -60 -70 {}
T {IP} -56 -40 0 0 0.2 0.2 {vcenter=true}
T {IN} -56 -20 0 0 0.2 0.2 {vcenter=true}
T {VO} 64 -16 0 0 0.2 0.2 {}
T {VREF} -56 20 0 0 0.2 0.2 {vcenter=true}
T {VDD} 4 -64 0 0 0.2 0.2 {}
T {VSS} 4 52 0 0 0.2 0.2 {}
T {IBIAS} -56 40 0 0 0.2 0.2 {vcenter=true}
T {@symname} -60 -100 0 0 0.25 0.25 {}
T {@name} -60 84 0 0 0.25 0.25 {}
