v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS cross-coupled latch on PMOS current-source loads} 0 -520 0 0 0.4 0.4 {}
T {MN1 and MN2 regenerate while CLKI is high, their sources switched to VSS by MT. While CLKI is low ME shorts LP to LN
and the loads pull both towards VDD. The input pair steers its tail current, mirrored from IBIAS, into LN and LP all the time,
so LN falls first when PP is above PN. The loads carry pb_units times 10 uA scaled by wpl / wpb, mirrored from IBIAS
through MB1 and the diode MB2, so their current holds over corners. Widths in um; the mirror units are 2 um / 0.5 um,
the size of the IBIAS reference device of the preamplifier.} 0 -480 0 0 0.25 0.25 {}
C {devices/ipin.sym} 0 -380 0 0 {name=p1 lab=PP}
C {devices/ipin.sym} 0 -350 0 0 {name=p2 lab=PN}
C {devices/ipin.sym} 0 -320 0 0 {name=p3 lab=CLKI}
C {devices/ipin.sym} 0 -290 0 0 {name=p4 lab=IBIAS}
C {devices/opin.sym} 0 -260 0 0 {name=p5 lab=LP}
C {devices/opin.sym} 0 -230 0 0 {name=p6 lab=LN}
C {devices/iopin.sym} 0 -200 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 0 -170 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP1
l='lpl*1e-6'
w='wpl*1e-6'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l2 lab=PB}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l3 lab=LP}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP2
l='lpl*1e-6'
w='wpl*1e-6'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l6 lab=PB}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l7 lab=LN}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=ME
l=0.13u
w='weq*1e-6'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l9 lab=LN}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l10 lab=CLKI}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l11 lab=LP}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MN1
l=0.13u
w='wl*1e-6'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=l13 lab=LN}
C {devices/lab_pin.sym} 180 60 0 0 {name=l14 lab=LP}
C {devices/lab_pin.sym} 220 90 0 1 {name=l15 lab=QT}
C {devices/lab_pin.sym} 220 60 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MN2
l=0.13u
w='wl*1e-6'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 1 {name=l17 lab=LP}
C {devices/lab_pin.sym} 380 60 0 0 {name=l18 lab=LN}
C {devices/lab_pin.sym} 420 90 0 1 {name=l19 lab=QT}
C {devices/lab_pin.sym} 420 60 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=MT
l=0.13u
w='wqt*1e-6'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 190 0 1 {name=l21 lab=QT}
C {devices/lab_pin.sym} 280 220 0 0 {name=l22 lab=CLKI}
C {devices/lab_pin.sym} 320 250 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 320 220 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MI1
l=0.13u
w='wi*1e-6'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 1 {name=l25 lab=LN}
C {devices/lab_pin.sym} 580 60 0 0 {name=l26 lab=PP}
C {devices/lab_pin.sym} 620 90 0 1 {name=l27 lab=SI}
C {devices/lab_pin.sym} 620 60 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MI2
l=0.13u
w='wi*1e-6'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 30 0 1 {name=l29 lab=LP}
C {devices/lab_pin.sym} 780 60 0 0 {name=l30 lab=PN}
C {devices/lab_pin.sym} 820 90 0 1 {name=l31 lab=SI}
C {devices/lab_pin.sym} 820 60 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 0 {name=MIT
l=0.5u
w='2e-6*in_units'
ng='in_units'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 190 0 1 {name=l33 lab=SI}
C {devices/lab_pin.sym} 680 220 0 0 {name=l34 lab=IBIAS}
C {devices/lab_pin.sym} 720 250 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 720 220 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MB2
l='lpl*1e-6'
w='wpb*1e-6'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l38 lab=PB}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l39 lab=PB}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=MB1
l=0.5u
w='2e-6*pb_units'
ng='pb_units'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l41 lab=PB}
C {devices/lab_pin.sym} 980 60 0 0 {name=l42 lab=IBIAS}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l44 lab=VSS}
