v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {${cell}} 140 -260 0 0 0.5 0.5 {}
T {Four NMOS units in a p-tap ring on VSS, each W = ${w} um, L = ${l} um, m = ${m}
Common gate G, sources on VSS, one drain each} 140 -210 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -160 0 0 {name=p1 lab=G sim_pinnumber=1}
C {devices/opin.sym} 40 -130 0 0 {name=p2 lab=D1 sim_pinnumber=2}
C {devices/opin.sym} 40 -100 0 0 {name=p3 lab=D2 sim_pinnumber=3}
C {devices/opin.sym} 40 -70 0 0 {name=p4 lab=D3 sim_pinnumber=4}
C {devices/opin.sym} 40 -40 0 0 {name=p5 lab=D4 sim_pinnumber=5}
C {devices/iopin.sym} 40 -10 0 0 {name=p6 lab=VSS sim_pinnumber=6}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1
l=${l}u
w=${w_total}u
ng=${m}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 0 0 0 {name=l11 lab=G}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l12 lab=D1}
C {devices/lab_pin.sym} 320 30 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2
l=${l}u
w=${w_total}u
ng=${m}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 0 0 0 {name=l21 lab=G}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l22 lab=D2}
C {devices/lab_pin.sym} 520 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 520 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M3
l=${l}u
w=${w_total}u
ng=${m}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 0 0 0 {name=l31 lab=G}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l32 lab=D3}
C {devices/lab_pin.sym} 720 30 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4
l=${l}u
w=${w_total}u
ng=${m}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 0 0 0 {name=l41 lab=G}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l42 lab=D4}
C {devices/lab_pin.sym} 920 30 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l44 lab=VSS}
