v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output stage that switches both outputs together} 0 -520 0 0 0.4 0.4 {}
T {LP and LN fall on a decision: LN when OUTP is to go high, LP when OUTN is to go high. Matched inverters isolate the latch
nodes, so that each sees the same load whatever the held state: SBP = not LN and SBN = not LP, both low while the latch
resets. OUTP is pulled up through SP = not SBP and pulled down by SBN, OUTN the same way from the other side, so both
outputs switch in the same gate delay after the inverters. A weak pair of cross-coupled inverters holds the outputs
while SBP and SBN are both low. Widths in um, every device at the kit's least length.} 0 -480 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 220 -70 0 1 {name=l3 lab=SBP}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MIN1
l=0.13u
w='win*1e-6'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=l5 lab=SBP}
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
C {devices/lab_pin.sym} 420 -70 0 1 {name=l11 lab=SBN}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MIN2
l=0.13u
w='win*1e-6'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 1 {name=l13 lab=SBN}
C {devices/lab_pin.sym} 380 60 0 0 {name=l14 lab=LP}
C {devices/lab_pin.sym} 420 90 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 60 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MSP1
l=0.13u
w='wsp*1e-6'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l18 lab=SBP}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l19 lab=SP}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MSN1
l=0.13u
w='wsn*1e-6'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 1 {name=l21 lab=SP}
C {devices/lab_pin.sym} 580 60 0 0 {name=l22 lab=SBP}
C {devices/lab_pin.sym} 620 90 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 60 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MSP2
l=0.13u
w='wsp*1e-6'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l26 lab=SBN}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l27 lab=SN}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MSN2
l=0.13u
w='wsn*1e-6'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 30 0 1 {name=l29 lab=SN}
C {devices/lab_pin.sym} 780 60 0 0 {name=l30 lab=SBN}
C {devices/lab_pin.sym} 820 90 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 820 60 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MDP1
l=0.13u
w='wdp*1e-6'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l34 lab=SP}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l35 lab=OUTP}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=MDN1
l=0.13u
w='wdn*1e-6'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l37 lab=OUTP}
C {devices/lab_pin.sym} 980 60 0 0 {name=l38 lab=SBN}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MDP2
l=0.13u
w='wdp*1e-6'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l42 lab=SN}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l43 lab=OUTN}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=MDN2
l=0.13u
w='wdn*1e-6'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l45 lab=OUTN}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l46 lab=SBP}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MKP1
l=0.13u
w='wkp*1e-6'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l50 lab=OUTN}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l51 lab=OUTP}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 60 0 0 {name=MKN1
l=0.13u
w='wkn*1e-6'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l53 lab=OUTP}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l54 lab=OUTN}
C {devices/lab_pin.sym} 1420 90 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1420 60 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MKP2
l=0.13u
w='wkp*1e-6'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l58 lab=OUTP}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l59 lab=OUTN}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 60 0 0 {name=MKN2
l=0.13u
w='wkn*1e-6'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l61 lab=OUTN}
C {devices/lab_pin.sym} 1580 60 0 0 {name=l62 lab=OUTP}
C {devices/lab_pin.sym} 1620 90 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1620 60 0 1 {name=l64 lab=VSS}
