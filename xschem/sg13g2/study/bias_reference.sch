v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IBIAS reference} 0 -260 0 0 0.4 0.4 {}
T {The diode that IBIAS feeds, one mirror unit of 2 um / 0.5 um. Every mirror of the comparator copies its gate.} 0 -220 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -150 0 0 {name=p1 lab=IBIAS}
C {devices/iopin.sym} 0 -120 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MD
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
