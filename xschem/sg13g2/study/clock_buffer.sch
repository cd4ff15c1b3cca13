v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Local clock buffer, two inverters at the kit's least length} 0 -300 0 0 0.4 0.4 {}
T {CLKB is CLK inverted, and CLKI follows CLK one inverter later. Widths are in um.} 0 -260 0 0 0.25 0.25 {}
C {devices/ipin.sym} 0 -180 0 0 {name=p1 lab=CLK}
C {devices/opin.sym} 0 -150 0 0 {name=p2 lab=CLKI}
C {devices/iopin.sym} 0 -120 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 0 -90 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MP1
l=0.13u
w='wp1*1e-6'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 lab=CLKB}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MN1
l=0.13u
w='wn1*1e-6'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=l5 lab=CLKB}
C {devices/lab_pin.sym} 180 60 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 220 90 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 60 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MP2
l=0.13u
w='wp2*1e-6'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l10 lab=CLKB}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l11 lab=CLKI}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MN2
l=0.13u
w='wn2*1e-6'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 1 {name=l13 lab=CLKI}
C {devices/lab_pin.sym} 380 60 0 0 {name=l14 lab=CLKB}
C {devices/lab_pin.sym} 420 90 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 60 0 1 {name=l16 lab=VSS}
