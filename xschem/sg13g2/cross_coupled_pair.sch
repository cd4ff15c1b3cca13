v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {${cell}} 140 -220 0 0 0.5 0.5 {}
T {W = ${w} um, L = ${l} um, m = ${m} for each device
A drains DP with its gate on DN, B drains DN with its gate on DP, VSS is the substrate} 140 -170 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -160 0 0 {name=p1 lab=DP sim_pinnumber=1}
C {devices/iopin.sym} 40 -130 0 0 {name=p2 lab=DN sim_pinnumber=2}
C {devices/iopin.sym} 40 -100 0 0 {name=p3 lab=S sim_pinnumber=3}
C {devices/iopin.sym} 40 -70 0 0 {name=p4 lab=VSS sim_pinnumber=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MA
l=${l}u
w=${w_total}u
ng=${m}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 1 {name=MB
l=${l}u
w=${w_total}u
ng=${m}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=DP}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=DN}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=S}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 lab=DN}
C {devices/lab_pin.sym} 420 0 0 1 {name=l6 lab=DP}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 lab=S}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=VSS}
