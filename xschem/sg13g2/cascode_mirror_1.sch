v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {${cell}} 140 -320 0 0 0.5 0.5 {}
T {Cascode mirror, one reference and 1 output, each W = ${w} um, m = ${m}
Mirror devices L = ${l} um on gate G, cascodes L = ${l_cascode} um on gate IN
The reference is diode-connected twice: IN is its cascode's drain and G its mirror device's drain.
Each output is two stacks of two fingers, A and B, placed on either side of the reference; their
middle nodes XA and XB are not joined, and their drains meet at the output. VSS is the substrate} 140 -270 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -160 0 0 {name=p1 lab=IN sim_pinnumber=1}
C {devices/opin.sym} 40 -130 0 0 {name=p2 lab=OUT1 sim_pinnumber=2}
C {devices/iopin.sym} 40 -100 0 0 {name=p3 lab=VSS sim_pinnumber=3}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MC0
l=${l_cascode}u
w=${w_total}u
ng=${m}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l1 lab=IN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 420 0 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 420 30 0 1 {name=l4 lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=M0
l=${l}u
w=${w_total}u
ng=${m}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 120 0 1 {name=l5 lab=G}
C {devices/lab_pin.sym} 380 150 0 0 {name=l6 lab=G}
C {devices/lab_pin.sym} 420 150 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 180 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 0 0 0 {name=MC1A
l=${l_cascode}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 670 -30 0 1 {name=l9 lab=OUT1}
C {devices/lab_pin.sym} 630 0 0 0 {name=l10 lab=IN}
C {devices/lab_pin.sym} 670 0 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 670 30 0 1 {name=l12 lab=X1A}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 150 0 0 {name=M1A
l=${l}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 670 120 0 1 {name=l13 lab=X1A}
C {devices/lab_pin.sym} 630 150 0 0 {name=l14 lab=G}
C {devices/lab_pin.sym} 670 150 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 670 180 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MC1B
l=${l_cascode}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l17 lab=OUT1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l18 lab=IN}
C {devices/lab_pin.sym} 920 0 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 920 30 0 1 {name=l20 lab=X1B}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=M1B
l=${l}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 120 0 1 {name=l21 lab=X1B}
C {devices/lab_pin.sym} 880 150 0 0 {name=l22 lab=G}
C {devices/lab_pin.sym} 920 150 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 920 180 0 1 {name=l24 lab=VSS}
