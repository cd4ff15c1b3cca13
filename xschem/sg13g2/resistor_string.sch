v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {${cell}} 140 -320 0 0 0.5 0.5 {}
T {Eight equal segments of rppd, W = ${w} um, L = ${l} um, in series from T0 to T8, and a dummy segment
at each end of the row with both ends on VSS. VSS is the substrate} 140 -270 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -170 0 0 {name=p1 lab=T0 sim_pinnumber=1}
C {devices/iopin.sym} 40 -140 0 0 {name=p2 lab=T1 sim_pinnumber=2}
C {devices/iopin.sym} 40 -110 0 0 {name=p3 lab=T2 sim_pinnumber=3}
C {devices/iopin.sym} 40 -80 0 0 {name=p4 lab=T3 sim_pinnumber=4}
C {devices/iopin.sym} 40 -50 0 0 {name=p5 lab=T4 sim_pinnumber=5}
C {devices/iopin.sym} 40 -20 0 0 {name=p6 lab=T5 sim_pinnumber=6}
C {devices/iopin.sym} 40 10 0 0 {name=p7 lab=T6 sim_pinnumber=7}
C {devices/iopin.sym} 40 40 0 0 {name=p8 lab=T7 sim_pinnumber=8}
C {devices/iopin.sym} 40 70 0 0 {name=p9 lab=T8 sim_pinnumber=9}
C {devices/iopin.sym} 40 100 0 0 {name=p10 lab=VSS sim_pinnumber=10}
C {sg13g2_pr/rppd.sym} 450 0 0 0 {name=R1
w=${w}u
l=${l}u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 450 -30 0 1 {name=l1 lab=T1}
C {devices/lab_pin.sym} 450 30 0 1 {name=l2 lab=T0}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R2
w=${w}u
l=${l}u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l4 lab=T2}
C {devices/lab_pin.sym} 600 30 0 1 {name=l5 lab=T1}
C {sg13g2_pr/rppd.sym} 750 0 0 0 {name=R3
w=${w}u
l=${l}u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 750 -30 0 1 {name=l7 lab=T3}
C {devices/lab_pin.sym} 750 30 0 1 {name=l8 lab=T2}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R4
w=${w}u
l=${l}u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l10 lab=T4}
C {devices/lab_pin.sym} 900 30 0 1 {name=l11 lab=T3}
C {sg13g2_pr/rppd.sym} 1050 0 0 0 {name=R5
w=${w}u
l=${l}u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1050 -30 0 1 {name=l13 lab=T5}
C {devices/lab_pin.sym} 1050 30 0 1 {name=l14 lab=T4}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R6
w=${w}u
l=${l}u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l16 lab=T6}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l17 lab=T5}
C {sg13g2_pr/rppd.sym} 1350 0 0 0 {name=R7
w=${w}u
l=${l}u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1350 -30 0 1 {name=l19 lab=T7}
C {devices/lab_pin.sym} 1350 30 0 1 {name=l20 lab=T6}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R8
w=${w}u
l=${l}u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l22 lab=T8}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l23 lab=T7}
C {sg13g2_pr/rppd.sym} 150 0 0 0 {name=RD1
w=${w}u
l=${l}u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 150 -30 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 150 30 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RD2
w=${w}u
l=${l}u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l29 lab=VSS}
