v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {${cell}} 140 -220 0 0 0.5 0.5 {}
T {W = ${w} um, L = ${l} um, m = ${m} for each device
A drains DP, B drains DN, VSS is the substrate} 140 -170 0 0 0.3 0.3 {}
N 180 0 150 0 {lab=INP}
N 420 0 450 0 {lab=INN}
N 220 -30 220 -60 {lab=DP}
N 380 -30 380 -60 {lab=DN}
N 220 0 250 0 {lab=VSS}
N 380 0 350 0 {lab=VSS}
N 220 30 220 60 {lab=TAIL}
N 380 30 380 60 {lab=TAIL}
N 220 60 300 60 {lab=TAIL}
N 300 60 380 60 {lab=TAIL}
N 300 60 300 90 {lab=TAIL}
C {devices/ipin.sym} 0 -160 0 0 {name=p1 lab=INP sim_pinnumber=1}
C {devices/ipin.sym} 0 -130 0 0 {name=p2 lab=INN sim_pinnumber=2}
C {devices/opin.sym} 40 -100 0 0 {name=p3 lab=DP sim_pinnumber=3}
C {devices/opin.sym} 40 -70 0 0 {name=p4 lab=DN sim_pinnumber=4}
C {devices/iopin.sym} 40 -40 0 0 {name=p5 lab=TAIL sim_pinnumber=5}
C {devices/iopin.sym} 40 -10 0 0 {name=p6 lab=VSS sim_pinnumber=6}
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
C {devices/lab_pin.sym} 150 0 0 0 {name=l1 lab=INP}
C {devices/lab_pin.sym} 450 0 0 1 {name=l2 lab=INN}
C {devices/lab_pin.sym} 220 -60 3 1 {name=l3 lab=DP}
C {devices/lab_pin.sym} 380 -60 3 1 {name=l4 lab=DN}
C {devices/lab_pin.sym} 250 0 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 350 0 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 300 90 1 0 {name=l7 lab=TAIL}
