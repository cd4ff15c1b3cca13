v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Matched inverters and an SR latch of NOR gates} 0 -520 0 0 0.4 0.4 {}
T {LP and LN fall on a decision: LN when OUTP is to go high, LP when OUTN is to go high. SP = not LN and SN = not LP are
both low while the latch resets, so the NOR latch holds. A rising SP pulls OUTN low, and OUTP rises one NOR delay later.
Widths in um, every device at the kit's least length.} 0 -480 0 0 0.25 0.25 {}
C {devices/ipin.sym} 0 -380 0 0 {name=p1 lab=LP}
C {devices/ipin.sym} 0 -350 0 0 {name=p2 lab=LN}
C {devices/opin.sym} 0 -320 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} 0 -290 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} 0 -260 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 -230 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MIP1
l=0.13u
w='wip*1e-6'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l2 lab=LN}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l3 lab=SP}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MIN1
l=0.13u
w='win*1e-6'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=l5 lab=SP}
C {devices/lab_pin.sym} 180 60 0 0 {name=l6 lab=LN}
C {devices/lab_pin.sym} 220 90 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 60 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MIP2
l=0.13u
w='wip*1e-6'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l10 lab=LP}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l11 lab=SN}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MIN2
l=0.13u
w='win*1e-6'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 1 {name=l13 lab=SN}
C {devices/lab_pin.sym} 380 60 0 0 {name=l14 lab=LP}
C {devices/lab_pin.sym} 420 90 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 60 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -260 0 0 {name=MAP1
l=0.13u
w='wnp*1e-6'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -290 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 580 -260 0 0 {name=l18 lab=SP}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l19 lab=M1}
C {devices/lab_pin.sym} 620 -260 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MAP2
l=0.13u
w='wnp*1e-6'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l21 lab=M1}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l22 lab=OUTP}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l23 lab=OUTN}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MAN1
l=0.13u
w='wnn*1e-6'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 1 {name=l25 lab=OUTN}
C {devices/lab_pin.sym} 580 60 0 0 {name=l26 lab=SP}
C {devices/lab_pin.sym} 620 90 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 620 60 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MAN2
l=0.13u
w='wnn*1e-6'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 30 0 1 {name=l29 lab=OUTN}
C {devices/lab_pin.sym} 780 60 0 0 {name=l30 lab=OUTP}
C {devices/lab_pin.sym} 820 90 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 820 60 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -260 0 0 {name=MBP1
l=0.13u
w='wnp*1e-6'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -290 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 980 -260 0 0 {name=l34 lab=SN}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l35 lab=M2}
C {devices/lab_pin.sym} 1020 -260 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MBP2
l=0.13u
w='wnp*1e-6'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l37 lab=M2}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l38 lab=OUTN}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l39 lab=OUTP}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=MBN1
l=0.13u
w='wnn*1e-6'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l41 lab=OUTP}
C {devices/lab_pin.sym} 980 60 0 0 {name=l42 lab=SN}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=MBN2
l=0.13u
w='wnn*1e-6'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l45 lab=OUTP}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l46 lab=OUTN}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l48 lab=VSS}
