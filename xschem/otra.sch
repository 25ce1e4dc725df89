v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* otra.sch : operational transresistance amplifier from the cells
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -520 -160 0 0 0.6 0.6 {}
T {Bias} -100 -160 0 0 0.6 0.6 {}
T {Input cell of IP} -100 240 0 0 0.6 0.6 {}
T {Input cell of IN} -100 640 0 0 0.6 0.6 {}
T {Diamonds and followers} -100 1040 0 0 0.6 0.6 {}
T {Current-differencing core} -100 1400 0 0 0.6 0.6 {}
T {Gain node capacitor} -100 1820 0 0 0.6 0.6 {}
T {Compensation of GP} 860 240 0 0 0.4 0.4 {}
T {Compensation of GN} 860 640 0 0 0.4 0.4 {}
T {Every net inside a cell is one of its ports.
Those left unused here are marked NC.} 520 1540 0 0 0.35 0.35 {}
N 900 320 900 400 {lab=GP}
N 1040 320 1040 400 {lab=GP}
N 900 320 1040 320 {lab=GP}
N 960 460 960 500 {lab=VSS}
N 1100 460 1100 500 {lab=VSS}
N 960 500 1100 500 {lab=VSS}
N 900 720 900 800 {lab=GN}
N 1040 720 1040 800 {lab=GN}
N 900 720 1040 720 {lab=GN}
N 960 860 960 900 {lab=VSS}
N 1100 860 1100 900 {lab=VSS}
N 960 900 1100 900 {lab=VSS}
N -60 1920 -60 2000 {lab=Z}
N 80 1920 80 2000 {lab=Z}
N 220 1920 220 2000 {lab=Z}
N 360 1920 360 2000 {lab=Z}
N 500 1920 500 2000 {lab=Z}
N 640 1920 640 2000 {lab=Z}
N 780 1920 780 2000 {lab=Z}
N 920 1920 920 2000 {lab=Z}
N 1060 1920 1060 2000 {lab=Z}
N -60 1920 80 1920 {lab=Z}
N 80 1920 220 1920 {lab=Z}
N 220 1920 360 1920 {lab=Z}
N 360 1920 500 1920 {lab=Z}
N 500 1920 640 1920 {lab=Z}
N 640 1920 780 1920 {lab=Z}
N 780 1920 920 1920 {lab=Z}
N 920 1920 1060 1920 {lab=Z}
N 0 2060 0 2100 {lab=VSS}
N 140 2060 140 2100 {lab=VSS}
N 280 2060 280 2100 {lab=VSS}
N 420 2060 420 2100 {lab=VSS}
N 560 2060 560 2100 {lab=VSS}
N 700 2060 700 2100 {lab=VSS}
N 840 2060 840 2100 {lab=VSS}
N 980 2060 980 2100 {lab=VSS}
N 1120 2060 1120 2100 {lab=VSS}
N 0 2100 140 2100 {lab=VSS}
N 140 2100 280 2100 {lab=VSS}
N 280 2100 420 2100 {lab=VSS}
N 420 2100 560 2100 {lab=VSS}
N 560 2100 700 2100 {lab=VSS}
N 700 2100 840 2100 {lab=VSS}
N 840 2100 980 2100 {lab=VSS}
N 980 2100 1120 2100 {lab=VSS}
N 1200 1920 1200 2000 {lab=Z}
N 1060 1920 1200 1920 {lab=Z}
N 1260 2060 1260 2100 {lab=VSS}
N 1120 2100 1260 2100 {lab=VSS}
N 1340 1920 1340 2000 {lab=Z}
N 1200 1920 1340 1920 {lab=Z}
N 1400 2060 1400 2100 {lab=VSS}
N 1260 2100 1400 2100 {lab=VSS}
N 1480 1920 1480 2000 {lab=Z}
N 1340 1920 1480 1920 {lab=Z}
N 1540 2060 1540 2100 {lab=VSS}
N 1400 2100 1540 2100 {lab=VSS}
N 1620 1920 1620 2000 {lab=Z}
N 1480 1920 1620 1920 {lab=Z}
N 1680 2060 1680 2100 {lab=VSS}
N 1540 2100 1680 2100 {lab=VSS}
N 700 390 760 390 {lab=DLSP}
N 700 410 760 410 {lab=GSP}
N 700 790 760 790 {lab=DLSN}
N 700 810 760 810 {lab=GSN}
N 60 1540 120 1540 {lab=NAN}
N 60 1560 120 1560 {lab=NBN}
N 60 1580 120 1580 {lab=NAP}
N 60 1600 120 1600 {lab=NBP}
N 60 1620 120 1620 {lab=NMP}
N 60 1640 120 1640 {lab=NAI}
N 60 1660 120 1660 {lab=NBI}
N 380 1540 440 1540 {lab=PAN}
N 380 1560 440 1560 {lab=PBN}
N 380 1580 440 1580 {lab=PAP}
N 380 1600 440 1600 {lab=PBP}
N 380 1620 440 1620 {lab=PMP}
N 380 1640 440 1640 {lab=PAI}
N 380 1660 440 1660 {lab=PBI}
C {ipin.sym} -440 0 0 0 {name=p1 lab=IP sim_pinnumber=1}
C {ipin.sym} -440 40 0 0 {name=p2 lab=IN sim_pinnumber=2}
C {opin.sym} -440 80 0 0 {name=p3 lab=VO sim_pinnumber=3}
C {ipin.sym} -440 120 0 0 {name=p4 lab=VREF sim_pinnumber=4}
C {iopin.sym} -440 160 0 0 {name=p5 lab=VDD sim_pinnumber=5}
C {iopin.sym} -440 200 0 0 {name=p6 lab=VSS sim_pinnumber=6}
C {ipin.sym} -440 240 0 0 {name=p7 lab=IBIAS sim_pinnumber=7}
C {otra_nbias.sym} 0 0 0 0 {name=xnbias}
C {lab_pin.sym} -60 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -60 -10 0 0 {name=l2 lab=PB}
C {lab_pin.sym} -60 10 0 0 {name=l3 lab=AP}
C {lab_pin.sym} -60 30 0 0 {name=l4 lab=AN}
C {lab_pin.sym} 60 -30 0 1 {name=l5 lab=A3}
C {lab_pin.sym} 60 -10 0 1 {name=l6 lab=VCP}
C {lab_pin.sym} 60 10 0 1 {name=l7 lab=VCSP}
C {lab_pin.sym} 60 30 0 1 {name=l8 lab=VCSN}
C {lab_pin.sym} 0 80 3 0 {name=l9 lab=VSS}
C {otra_pbias.sym} 320 0 0 0 {name=xpbias}
C {lab_pin.sym} 260 -30 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 260 -10 0 0 {name=l11 lab=TAILP}
C {lab_pin.sym} 260 10 0 0 {name=l12 lab=TAILN}
C {lab_pin.sym} 260 30 0 0 {name=l13 lab=BP}
C {lab_pin.sym} 380 -20 0 1 {name=l14 lab=BN}
C {lab_pin.sym} 380 0 0 1 {name=l15 lab=B3}
C {lab_pin.sym} 380 20 0 1 {name=l16 lab=VCN}
C {lab_pin.sym} 320 -80 1 0 {name=l17 lab=VDD}
C {otra_pdiodes.sym} 640 0 0 0 {name=xpdiodes}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=VCP}
C {lab_pin.sym} 640 -60 1 0 {name=l19 lab=VDD}
C {otra_vcs.sym} 960 0 0 0 {name=xvcs}
C {lab_pin.sym} 900 -10 0 0 {name=l20 lab=VCSP}
C {lab_pin.sym} 900 10 0 0 {name=l21 lab=VCSN}
C {lab_pin.sym} 1020 -10 0 1 {name=l22 lab=TAILP}
C {lab_pin.sym} 1020 10 0 1 {name=l23 lab=TAILN}
C {lab_pin.sym} 960 -60 1 0 {name=l24 lab=VDD}
C {otra_ndiode.sym} 1280 0 0 0 {name=xndiode}
C {lab_pin.sym} 1220 0 0 0 {name=l25 lab=VCN}
C {lab_pin.sym} 1280 60 3 0 {name=l26 lab=VSS}
C {otra_sense_pair.sym} 0 400 0 0 {name=xsensep}
C {lab_pin.sym} -60 380 0 0 {name=l27 lab=VREF}
C {lab_pin.sym} -60 400 0 0 {name=l28 lab=IP}
C {lab_pin.sym} -60 420 0 0 {name=l29 lab=DAP}
C {lab_pin.sym} 60 390 0 1 {name=l30 lab=DBP}
C {lab_pin.sym} 60 410 0 1 {name=l31 lab=TAILP}
C {lab_pin.sym} 0 330 1 0 {name=l32 lab=VDD}
C {otra_sense_cascode.sym} 320 400 0 0 {name=xcascp}
C {lab_pin.sym} 260 380 0 0 {name=l33 lab=DAP}
C {lab_pin.sym} 260 400 0 0 {name=l34 lab=DBP}
C {lab_pin.sym} 260 420 0 0 {name=l35 lab=DLP}
C {lab_pin.sym} 380 390 0 1 {name=l36 lab=GP}
C {lab_pin.sym} 380 410 0 1 {name=l37 lab=VCSP}
C {lab_pin.sym} 320 330 1 0 {name=l38 lab=VDD}
C {otra_amp_load.sym} 640 400 0 0 {name=xloadp}
C {lab_pin.sym} 580 390 0 0 {name=l39 lab=DLP}
C {lab_pin.sym} 580 410 0 0 {name=l40 lab=GP}
C {lab_pin.sym} 700 390 0 1 {name=l41 lab=DLSP}
C {noconn.sym} 760 390 0 1 {name=n1}
C {lab_pin.sym} 700 410 0 1 {name=l42 lab=GSP}
C {noconn.sym} 760 410 0 1 {name=n2}
C {lab_pin.sym} 640 460 3 0 {name=l43 lab=VSS}
C {mos_cap.sym} 960 400 0 0 {name=xccp}
C {mos_cap.sym} 1100 400 0 0 {name=xccp2}
C {lab_pin.sym} 900 320 0 0 {name=l44 lab=GP}
C {lab_pin.sym} 960 500 0 0 {name=l45 lab=VSS}
C {otra_sense_pair.sym} 0 800 0 0 {name=xsensen}
C {lab_pin.sym} -60 780 0 0 {name=l46 lab=VREF}
C {lab_pin.sym} -60 800 0 0 {name=l47 lab=IN}
C {lab_pin.sym} -60 820 0 0 {name=l48 lab=DAN}
C {lab_pin.sym} 60 790 0 1 {name=l49 lab=DBN}
C {lab_pin.sym} 60 810 0 1 {name=l50 lab=TAILN}
C {lab_pin.sym} 0 730 1 0 {name=l51 lab=VDD}
C {otra_sense_cascode.sym} 320 800 0 0 {name=xcascn}
C {lab_pin.sym} 260 780 0 0 {name=l52 lab=DAN}
C {lab_pin.sym} 260 800 0 0 {name=l53 lab=DBN}
C {lab_pin.sym} 260 820 0 0 {name=l54 lab=DLN}
C {lab_pin.sym} 380 790 0 1 {name=l55 lab=GN}
C {lab_pin.sym} 380 810 0 1 {name=l56 lab=VCSN}
C {lab_pin.sym} 320 730 1 0 {name=l57 lab=VDD}
C {otra_amp_load.sym} 640 800 0 0 {name=xloadn}
C {lab_pin.sym} 580 790 0 0 {name=l58 lab=DLN}
C {lab_pin.sym} 580 810 0 0 {name=l59 lab=GN}
C {lab_pin.sym} 700 790 0 1 {name=l60 lab=DLSN}
C {noconn.sym} 760 790 0 1 {name=n3}
C {lab_pin.sym} 700 810 0 1 {name=l61 lab=GSN}
C {noconn.sym} 760 810 0 1 {name=n4}
C {lab_pin.sym} 640 860 3 0 {name=l62 lab=VSS}
C {mos_cap.sym} 960 800 0 0 {name=xccn}
C {mos_cap.sym} 1100 800 0 0 {name=xccn2}
C {lab_pin.sym} 900 720 0 0 {name=l63 lab=GN}
C {lab_pin.sym} 960 900 0 0 {name=l64 lab=VSS}
C {otra_diamond_n.sym} 0 1200 0 0 {name=xdiamn}
C {lab_pin.sym} -60 1180 0 0 {name=l65 lab=GP}
C {lab_pin.sym} -60 1200 0 0 {name=l66 lab=GN}
C {lab_pin.sym} -60 1220 0 0 {name=l67 lab=Z}
C {lab_pin.sym} 60 1180 0 1 {name=l68 lab=AP}
C {lab_pin.sym} 60 1200 0 1 {name=l69 lab=AN}
C {lab_pin.sym} 60 1220 0 1 {name=l70 lab=A3}
C {lab_pin.sym} 0 1130 1 0 {name=l71 lab=VDD}
C {lab_pin.sym} 0 1270 3 0 {name=l72 lab=VSS}
C {otra_diamond_p.sym} 320 1200 0 0 {name=xdiamp}
C {lab_pin.sym} 260 1180 0 0 {name=l73 lab=GP}
C {lab_pin.sym} 260 1200 0 0 {name=l74 lab=GN}
C {lab_pin.sym} 260 1220 0 0 {name=l75 lab=Z}
C {lab_pin.sym} 380 1180 0 1 {name=l76 lab=BP}
C {lab_pin.sym} 380 1200 0 1 {name=l77 lab=BN}
C {lab_pin.sym} 380 1220 0 1 {name=l78 lab=B3}
C {lab_pin.sym} 320 1130 1 0 {name=l79 lab=VDD}
C {lab_pin.sym} 320 1270 3 0 {name=l80 lab=VSS}
C {otra_follow_n.sym} 640 1200 0 0 {name=xfollown}
C {lab_pin.sym} 580 1170 0 0 {name=l81 lab=DNP}
C {lab_pin.sym} 580 1190 0 0 {name=l82 lab=DNN}
C {lab_pin.sym} 580 1210 0 0 {name=l83 lab=BP}
C {lab_pin.sym} 580 1230 0 0 {name=l84 lab=BN}
C {lab_pin.sym} 700 1170 0 1 {name=l85 lab=B3}
C {lab_pin.sym} 700 1190 0 1 {name=l86 lab=IP}
C {lab_pin.sym} 700 1210 0 1 {name=l87 lab=IN}
C {lab_pin.sym} 700 1230 0 1 {name=l88 lab=VO}
C {lab_pin.sym} 640 1120 1 0 {name=l89 lab=VDD}
C {lab_pin.sym} 640 1280 3 0 {name=l90 lab=VSS}
C {otra_follow_p.sym} 960 1200 0 0 {name=xfollowp}
C {lab_pin.sym} 900 1170 0 0 {name=l91 lab=DPP}
C {lab_pin.sym} 900 1190 0 0 {name=l92 lab=DPN}
C {lab_pin.sym} 900 1210 0 0 {name=l93 lab=AP}
C {lab_pin.sym} 900 1230 0 0 {name=l94 lab=AN}
C {lab_pin.sym} 1020 1170 0 1 {name=l95 lab=A3}
C {lab_pin.sym} 1020 1190 0 1 {name=l96 lab=IP}
C {lab_pin.sym} 1020 1210 0 1 {name=l97 lab=IN}
C {lab_pin.sym} 1020 1230 0 1 {name=l98 lab=VO}
C {lab_pin.sym} 960 1280 3 0 {name=l99 lab=VSS}
C {lab_pin.sym} 960 1120 1 0 {name=l100 lab=VDD}
C {otra_core_n.sym} 0 1600 0 0 {name=xcoren}
C {lab_pin.sym} -60 1540 0 0 {name=l101 lab=DPN}
C {lab_pin.sym} -60 1560 0 0 {name=l102 lab=DPP}
C {lab_pin.sym} -60 1580 0 0 {name=l103 lab=INV1}
C {lab_pin.sym} -60 1600 0 0 {name=l104 lab=INV2}
C {lab_pin.sym} -60 1620 0 0 {name=l105 lab=Z}
C {lab_pin.sym} -60 1640 0 0 {name=l106 lab=VCN}
C {lab_pin.sym} -60 1660 0 0 {name=l107 lab=VCP}
C {lab_pin.sym} 60 1540 0 1 {name=l108 lab=NAN}
C {noconn.sym} 120 1540 0 1 {name=n5}
C {lab_pin.sym} 60 1560 0 1 {name=l109 lab=NBN}
C {noconn.sym} 120 1560 0 1 {name=n6}
C {lab_pin.sym} 60 1580 0 1 {name=l110 lab=NAP}
C {noconn.sym} 120 1580 0 1 {name=n7}
C {lab_pin.sym} 60 1600 0 1 {name=l111 lab=NBP}
C {noconn.sym} 120 1600 0 1 {name=n8}
C {lab_pin.sym} 60 1620 0 1 {name=l112 lab=NMP}
C {noconn.sym} 120 1620 0 1 {name=n9}
C {lab_pin.sym} 60 1640 0 1 {name=l113 lab=NAI}
C {noconn.sym} 120 1640 0 1 {name=n10}
C {lab_pin.sym} 60 1660 0 1 {name=l114 lab=NBI}
C {noconn.sym} 120 1660 0 1 {name=n11}
C {lab_pin.sym} 0 1710 3 0 {name=l115 lab=VSS}
C {otra_core_p.sym} 320 1600 0 0 {name=xcorep}
C {lab_pin.sym} 260 1540 0 0 {name=l116 lab=DNN}
C {lab_pin.sym} 260 1560 0 0 {name=l117 lab=DNP}
C {lab_pin.sym} 260 1580 0 0 {name=l118 lab=INV1}
C {lab_pin.sym} 260 1600 0 0 {name=l119 lab=INV2}
C {lab_pin.sym} 260 1620 0 0 {name=l120 lab=Z}
C {lab_pin.sym} 260 1640 0 0 {name=l121 lab=VCP}
C {lab_pin.sym} 260 1660 0 0 {name=l122 lab=VCN}
C {lab_pin.sym} 380 1540 0 1 {name=l123 lab=PAN}
C {noconn.sym} 440 1540 0 1 {name=n12}
C {lab_pin.sym} 380 1560 0 1 {name=l124 lab=PBN}
C {noconn.sym} 440 1560 0 1 {name=n13}
C {lab_pin.sym} 380 1580 0 1 {name=l125 lab=PAP}
C {noconn.sym} 440 1580 0 1 {name=n14}
C {lab_pin.sym} 380 1600 0 1 {name=l126 lab=PBP}
C {noconn.sym} 440 1600 0 1 {name=n15}
C {lab_pin.sym} 380 1620 0 1 {name=l127 lab=PMP}
C {noconn.sym} 440 1620 0 1 {name=n16}
C {lab_pin.sym} 380 1640 0 1 {name=l128 lab=PAI}
C {noconn.sym} 440 1640 0 1 {name=n17}
C {lab_pin.sym} 380 1660 0 1 {name=l129 lab=PBI}
C {noconn.sym} 440 1660 0 1 {name=n18}
C {lab_pin.sym} 320 1490 1 0 {name=l130 lab=VDD}
C {mos_cap.sym} 0 2000 0 0 {name=xcz1}
C {mos_cap.sym} 140 2000 0 0 {name=xcz2}
C {mos_cap.sym} 280 2000 0 0 {name=xcz3}
C {mos_cap.sym} 420 2000 0 0 {name=xcz4}
C {mos_cap.sym} 560 2000 0 0 {name=xcz5}
C {mos_cap.sym} 700 2000 0 0 {name=xcz6}
C {mos_cap.sym} 840 2000 0 0 {name=xcz7}
C {mos_cap.sym} 980 2000 0 0 {name=xcz8}
C {mos_cap.sym} 1120 2000 0 0 {name=xcz9}
C {mos_cap.sym} 1260 2000 0 0 {name=xcz10}
C {mos_cap.sym} 1400 2000 0 0 {name=xcz11}
C {mos_cap.sym} 1540 2000 0 0 {name=xcz12}
C {mos_cap.sym} 1680 2000 0 0 {name=xcz13}
C {lab_pin.sym} -60 1920 0 0 {name=l131 lab=Z}
C {lab_pin.sym} 0 2100 0 0 {name=l132 lab=VSS}
