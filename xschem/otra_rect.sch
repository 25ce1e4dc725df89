v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* otra_rect.sch : single-OTRA precision full-wave rectifier
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -1280 -260 0 0 0.6 0.6 {}
T {Mode switch} -900 -300 0 0 0.6 0.6 {}
T {Diodes M1 to M4} -480 -160 0 0 0.6 0.6 {}
T {OTRA} -60 -160 0 0 0.6 0.6 {}
T {Resistor pair MA/MB} 320 -160 0 0 0.6 0.6 {}
T {The circuit is that of Section 2 of "Full-Phase Operation Transresistance-Mode Precision
Full-Wave Rectifier Designs Using Single Operational Transresistance Amplifier".
MODE high: VO = VREF + R|IIN|      MODE low: VO = VREF - R|IIN|
R is the resistance of xpair, set by VA and VB.} -1280 300 0 0 0.4 0.4 {}
N -900 -180 -860 -180 {lab=IIN}
N -900 -180 -900 0 {lab=IIN}
N -900 0 -900 140 {lab=IIN}
N -900 140 -860 140 {lab=IIN}
N -340 -10 -200 -10 {lab=IP}
N -200 -40 -200 -10 {lab=IP}
N -200 -40 -80 -40 {lab=IP}
N -340 10 -180 10 {lab=IN}
N -180 -20 -180 10 {lab=IN}
N -180 -20 -80 -20 {lab=IN}
N 80 0 200 0 {lab=VO}
N 200 -20 200 0 {lab=VO}
N 200 -20 340 -20 {lab=VO}
C {iopin.sym} -1200 -160 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -1200 -120 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -1200 -80 0 0 {name=p3 lab=IIN sim_pinnumber=3}
C {opin.sym} -1200 -40 0 0 {name=p4 lab=VO sim_pinnumber=4}
C {ipin.sym} -1200 0 0 0 {name=p5 lab=VREF sim_pinnumber=5}
C {ipin.sym} -1200 40 0 0 {name=p6 lab=VA sim_pinnumber=6}
C {ipin.sym} -1200 80 0 0 {name=p7 lab=VB sim_pinnumber=7}
C {ipin.sym} -1200 120 0 0 {name=p8 lab=MODE sim_pinnumber=8}
C {ipin.sym} -1200 160 0 0 {name=p9 lab=IBIAS sim_pinnumber=9}
C {mode_switch_n.sym} -800 -160 0 0 {name=xswn}
C {lab_pin.sym} -860 -160 0 0 {name=l1 lab=B}
C {lab_pin.sym} -860 -140 0 0 {name=l2 lab=C}
C {lab_pin.sym} -740 -170 0 1 {name=l3 lab=MODE}
C {lab_pin.sym} -740 -150 0 1 {name=l4 lab=MODEB}
C {lab_pin.sym} -800 -90 3 0 {name=l5 lab=VSS}
C {mode_switch_p.sym} -800 160 0 0 {name=xswp}
C {lab_pin.sym} -860 160 0 0 {name=l6 lab=B}
C {lab_pin.sym} -860 180 0 0 {name=l7 lab=C}
C {lab_pin.sym} -740 150 0 1 {name=l8 lab=MODE}
C {lab_pin.sym} -740 170 0 1 {name=l9 lab=MODEB}
C {lab_pin.sym} -800 90 1 0 {name=l10 lab=VDD}
C {lab_pin.sym} -900 0 0 0 {name=l11 lab=IIN}
C {diode_quad.sym} -400 0 0 0 {name=xquad}
C {lab_pin.sym} -460 -10 0 0 {name=l12 lab=B}
C {lab_pin.sym} -460 10 0 0 {name=l13 lab=C}
C {lab_pin.sym} -400 60 3 0 {name=l14 lab=VSS}
C {lab_pin.sym} -200 -40 0 0 {name=l15 lab=IP}
C {lab_pin.sym} -180 10 0 1 {name=l16 lab=IN}
C {otra.sym} 0 0 0 0 {name=xotra}
C {lab_pin.sym} -80 20 0 0 {name=l17 lab=VREF}
C {lab_pin.sym} -80 40 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} 0 -80 1 0 {name=l19 lab=VDD}
C {lab_pin.sym} 0 80 3 0 {name=l20 lab=VSS}
C {lab_pin.sym} 200 0 0 1 {name=l21 lab=VO}
C {mos_resistor.sym} 400 0 0 0 {name=xpair}
C {lab_pin.sym} 340 0 0 0 {name=l22 lab=IN}
C {lab_pin.sym} 340 20 0 0 {name=l23 lab=IP}
C {lab_pin.sym} 460 -20 0 1 {name=l24 lab=VA}
C {lab_pin.sym} 460 0 0 1 {name=l25 lab=VB}
C {lab_pin.sym} 460 20 0 1 {name=l26 lab=VREF}
C {lab_pin.sym} 400 -70 1 0 {name=l27 lab=VDD}
C {lab_pin.sym} 400 70 3 0 {name=l28 lab=VSS}
