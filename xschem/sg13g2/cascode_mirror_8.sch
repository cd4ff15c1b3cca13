v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {${cell}} 140 -320 0 0 0.5 0.5 {}
T {Cascode mirror, one reference and 8 outputs, each W = ${w} um, m = ${m}
Mirror devices L = ${l} um on gate G, cascodes L = ${l_cascode} um on gate IN
The reference is diode-connected twice: IN is its cascode's drain and G its mirror device's drain.
Each output is two stacks of two fingers, A and B, placed on either side of the reference; their
middle nodes XA and XB are not joined, and their drains meet at the output. VSS is the substrate} 140 -270 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -160 0 0 {name=p1 lab=IN sim_pinnumber=1}
C {devices/opin.sym} 40 -130 0 0 {name=p2 lab=OUT1 sim_pinnumber=2}
C {devices/opin.sym} 40 -100 0 0 {name=p3 lab=OUT2 sim_pinnumber=3}
C {devices/opin.sym} 40 -70 0 0 {name=p4 lab=OUT3 sim_pinnumber=4}
C {devices/opin.sym} 40 -40 0 0 {name=p5 lab=OUT4 sim_pinnumber=5}
C {devices/opin.sym} 40 -10 0 0 {name=p6 lab=OUT5 sim_pinnumber=6}
C {devices/opin.sym} 40 20 0 0 {name=p7 lab=OUT6 sim_pinnumber=7}
C {devices/opin.sym} 40 50 0 0 {name=p8 lab=OUT7 sim_pinnumber=8}
C {devices/opin.sym} 40 80 0 0 {name=p9 lab=OUT8 sim_pinnumber=9}
C {devices/iopin.sym} 40 110 0 0 {name=p10 lab=VSS sim_pinnumber=10}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 0 0 0 {name=MC2A
l=${l_cascode}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1170 -30 0 1 {name=l25 lab=OUT2}
C {devices/lab_pin.sym} 1130 0 0 0 {name=l26 lab=IN}
C {devices/lab_pin.sym} 1170 0 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1170 30 0 1 {name=l28 lab=X2A}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 150 0 0 {name=M2A
l=${l}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1170 120 0 1 {name=l29 lab=X2A}
C {devices/lab_pin.sym} 1130 150 0 0 {name=l30 lab=G}
C {devices/lab_pin.sym} 1170 150 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1170 180 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MC2B
l=${l_cascode}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l33 lab=OUT2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l34 lab=IN}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l36 lab=X2B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=M2B
l=${l}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l37 lab=X2B}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l38 lab=G}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 0 0 0 {name=MC3A
l=${l_cascode}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 -30 0 1 {name=l41 lab=OUT3}
C {devices/lab_pin.sym} 1630 0 0 0 {name=l42 lab=IN}
C {devices/lab_pin.sym} 1670 0 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1670 30 0 1 {name=l44 lab=X3A}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 150 0 0 {name=M3A
l=${l}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 120 0 1 {name=l45 lab=X3A}
C {devices/lab_pin.sym} 1630 150 0 0 {name=l46 lab=G}
C {devices/lab_pin.sym} 1670 150 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1670 180 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=MC3B
l=${l_cascode}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l49 lab=OUT3}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l50 lab=IN}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l52 lab=X3B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 150 0 0 {name=M3B
l=${l}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 120 0 1 {name=l53 lab=X3B}
C {devices/lab_pin.sym} 1880 150 0 0 {name=l54 lab=G}
C {devices/lab_pin.sym} 1920 150 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1920 180 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 0 0 0 {name=MC4A
l=${l_cascode}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2170 -30 0 1 {name=l57 lab=OUT4}
C {devices/lab_pin.sym} 2130 0 0 0 {name=l58 lab=IN}
C {devices/lab_pin.sym} 2170 0 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2170 30 0 1 {name=l60 lab=X4A}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 150 0 0 {name=M4A
l=${l}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2170 120 0 1 {name=l61 lab=X4A}
C {devices/lab_pin.sym} 2130 150 0 0 {name=l62 lab=G}
C {devices/lab_pin.sym} 2170 150 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2170 180 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MC4B
l=${l_cascode}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l65 lab=OUT4}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l66 lab=IN}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l68 lab=X4B}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 150 0 0 {name=M4B
l=${l}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 120 0 1 {name=l69 lab=X4B}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l70 lab=G}
C {devices/lab_pin.sym} 2420 150 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2420 180 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 0 0 0 {name=MC5A
l=${l_cascode}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2670 -30 0 1 {name=l73 lab=OUT5}
C {devices/lab_pin.sym} 2630 0 0 0 {name=l74 lab=IN}
C {devices/lab_pin.sym} 2670 0 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 2670 30 0 1 {name=l76 lab=X5A}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 150 0 0 {name=M5A
l=${l}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2670 120 0 1 {name=l77 lab=X5A}
C {devices/lab_pin.sym} 2630 150 0 0 {name=l78 lab=G}
C {devices/lab_pin.sym} 2670 150 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2670 180 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=MC5B
l=${l_cascode}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l81 lab=OUT5}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l82 lab=IN}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l84 lab=X5B}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 150 0 0 {name=M5B
l=${l}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 120 0 1 {name=l85 lab=X5B}
C {devices/lab_pin.sym} 2880 150 0 0 {name=l86 lab=G}
C {devices/lab_pin.sym} 2920 150 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2920 180 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 0 0 0 {name=MC6A
l=${l_cascode}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3170 -30 0 1 {name=l89 lab=OUT6}
C {devices/lab_pin.sym} 3130 0 0 0 {name=l90 lab=IN}
C {devices/lab_pin.sym} 3170 0 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 3170 30 0 1 {name=l92 lab=X6A}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 150 0 0 {name=M6A
l=${l}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3170 120 0 1 {name=l93 lab=X6A}
C {devices/lab_pin.sym} 3130 150 0 0 {name=l94 lab=G}
C {devices/lab_pin.sym} 3170 150 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 3170 180 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 0 0 0 {name=MC6B
l=${l_cascode}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 -30 0 1 {name=l97 lab=OUT6}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l98 lab=IN}
C {devices/lab_pin.sym} 3420 0 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 3420 30 0 1 {name=l100 lab=X6B}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 150 0 0 {name=M6B
l=${l}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 120 0 1 {name=l101 lab=X6B}
C {devices/lab_pin.sym} 3380 150 0 0 {name=l102 lab=G}
C {devices/lab_pin.sym} 3420 150 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 3420 180 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 0 0 0 {name=MC7A
l=${l_cascode}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3670 -30 0 1 {name=l105 lab=OUT7}
C {devices/lab_pin.sym} 3630 0 0 0 {name=l106 lab=IN}
C {devices/lab_pin.sym} 3670 0 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 3670 30 0 1 {name=l108 lab=X7A}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 150 0 0 {name=M7A
l=${l}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3670 120 0 1 {name=l109 lab=X7A}
C {devices/lab_pin.sym} 3630 150 0 0 {name=l110 lab=G}
C {devices/lab_pin.sym} 3670 150 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 3670 180 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 0 0 0 {name=MC7B
l=${l_cascode}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 -30 0 1 {name=l113 lab=OUT7}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l114 lab=IN}
C {devices/lab_pin.sym} 3920 0 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 3920 30 0 1 {name=l116 lab=X7B}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 150 0 0 {name=M7B
l=${l}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 120 0 1 {name=l117 lab=X7B}
C {devices/lab_pin.sym} 3880 150 0 0 {name=l118 lab=G}
C {devices/lab_pin.sym} 3920 150 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 3920 180 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4150 0 0 0 {name=MC8A
l=${l_cascode}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4170 -30 0 1 {name=l121 lab=OUT8}
C {devices/lab_pin.sym} 4130 0 0 0 {name=l122 lab=IN}
C {devices/lab_pin.sym} 4170 0 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 4170 30 0 1 {name=l124 lab=X8A}
C {sg13g2_pr/sg13_lv_nmos.sym} 4150 150 0 0 {name=M8A
l=${l}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4170 120 0 1 {name=l125 lab=X8A}
C {devices/lab_pin.sym} 4130 150 0 0 {name=l126 lab=G}
C {devices/lab_pin.sym} 4170 150 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 4170 180 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 0 0 0 {name=MC8B
l=${l_cascode}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4420 -30 0 1 {name=l129 lab=OUT8}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l130 lab=IN}
C {devices/lab_pin.sym} 4420 0 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 4420 30 0 1 {name=l132 lab=X8B}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 150 0 0 {name=M8B
l=${l}u
w=${w_half}u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4420 120 0 1 {name=l133 lab=X8B}
C {devices/lab_pin.sym} 4380 150 0 0 {name=l134 lab=G}
C {devices/lab_pin.sym} 4420 150 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 4420 180 0 1 {name=l136 lab=VSS}
