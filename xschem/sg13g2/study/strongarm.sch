v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch} 0 -520 0 0 0.4 0.4 {}
T {While CLKI is low MR1 to MR4 precharge LP, LN, X1 and X2 to VDD. When CLKI rises MT turns on, the input pair discharges
X1 and X2, and the cross-coupled pairs regenerate, so LN falls when PP is above PN. IBIAS is not used. Widths in um;
the input pair is li um long, the cross-coupled pairs ll um, the switches at the kit's least length.} 0 -480 0 0 0.25 0.25 {}
C {devices/ipin.sym} 0 -380 0 0 {name=p1 lab=PP}
C {devices/ipin.sym} 0 -350 0 0 {name=p2 lab=PN}
C {devices/ipin.sym} 0 -320 0 0 {name=p3 lab=CLKI}
C {devices/ipin.sym} 0 -290 0 0 {name=p4 lab=IBIAS}
C {devices/opin.sym} 0 -260 0 0 {name=p5 lab=LP}
C {devices/opin.sym} 0 -230 0 0 {name=p6 lab=LN}
C {devices/iopin.sym} 0 -200 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 0 -170 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MR1
l=0.13u
w='wr*1e-6'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l2 lab=CLKI}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l3 lab=LN}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MX1
l='ll*1e-6'
w='wx*1e-6'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l6 lab=LP}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l7 lab=LN}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MX2
l='ll*1e-6'
w='wx*1e-6'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l10 lab=LN}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l11 lab=LP}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MR2
l=0.13u
w='wr*1e-6'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l14 lab=CLKI}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l15 lab=LP}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MN1
l='ll*1e-6'
w='wl*1e-6'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 1 {name=l17 lab=LN}
C {devices/lab_pin.sym} 380 60 0 0 {name=l18 lab=LP}
C {devices/lab_pin.sym} 420 90 0 1 {name=l19 lab=X1}
C {devices/lab_pin.sym} 420 60 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN2
l='ll*1e-6'
w='wl*1e-6'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 1 {name=l21 lab=LP}
C {devices/lab_pin.sym} 580 60 0 0 {name=l22 lab=LN}
C {devices/lab_pin.sym} 620 90 0 1 {name=l23 lab=X2}
C {devices/lab_pin.sym} 620 60 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=MR3
l=0.13u
w='wrx*1e-6'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 180 60 0 0 {name=l26 lab=CLKI}
C {devices/lab_pin.sym} 220 90 0 1 {name=l27 lab=X1}
C {devices/lab_pin.sym} 220 60 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 60 0 0 {name=MR4
l=0.13u
w='wrx*1e-6'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 30 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 780 60 0 0 {name=l30 lab=CLKI}
C {devices/lab_pin.sym} 820 90 0 1 {name=l31 lab=X2}
C {devices/lab_pin.sym} 820 60 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=MI1
l='li*1e-6'
w='wi*1e-6'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 190 0 1 {name=l33 lab=X1}
C {devices/lab_pin.sym} 380 220 0 0 {name=l34 lab=PP}
C {devices/lab_pin.sym} 420 250 0 1 {name=l35 lab=S}
C {devices/lab_pin.sym} 420 220 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MI2
l='li*1e-6'
w='wi*1e-6'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 190 0 1 {name=l37 lab=X2}
C {devices/lab_pin.sym} 580 220 0 0 {name=l38 lab=PN}
C {devices/lab_pin.sym} 620 250 0 1 {name=l39 lab=S}
C {devices/lab_pin.sym} 620 220 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 380 0 0 {name=MT
l=0.13u
w='wt*1e-6'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 350 0 1 {name=l41 lab=S}
C {devices/lab_pin.sym} 480 380 0 0 {name=l42 lab=CLKI}
C {devices/lab_pin.sym} 520 410 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 520 380 0 1 {name=l44 lab=VSS}
