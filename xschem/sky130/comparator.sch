v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clocked comparator, SKY130} 0 -620 0 0 0.5 0.5 {}
T {A cascoded NMOS preamplifier with poly loads, then the StrongARM latch with the output stage that switches both
outputs together, behind a local clock buffer. snalt/sizing/comparator.py sets every size. IBIAS sinks 10 uA into the diode
of xbias, one mirror unit of 2 um / 0.5 um, and the tail MT is ${tail_units} such units. The cascodes MCA and MCB have
their gates on VDD. PP follows INP. The latch evaluates while CLK is high, and OUTP is high when INP is above INN.} 0 -570 0 0 0.25 0.25 {}
C {devices/ipin.sym} 0 -480 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 0 -450 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} 0 -420 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} 0 -390 0 0 {name=p4 lab=IBIAS}
C {devices/opin.sym} 0 -360 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} 0 -330 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} 0 -300 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 0 -270 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/${load_model}.sym} 300 -180 0 0 {name=RA
L=${load_l}
model=${load_model}
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -210 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 300 -150 0 1 {name=l2 lab=PN}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/${load_model}.sym} 500 -180 0 0 {name=RB
L=${load_l}
model=${load_model}
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -210 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 500 -150 0 1 {name=l5 lab=PP}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 -40 0 0 {name=MCA
L=${cas_l}
W=${cas_finger_w}
nf=1
mult=${cas_fingers}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l7 lab=PN}
C {devices/lab_pin.sym} 260 -40 0 0 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 300 -10 0 1 {name=l9 lab=CA}
C {devices/lab_pin.sym} 300 -40 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -40 0 0 {name=MCB
L=${cas_l}
W=${cas_finger_w}
nf=1
mult=${cas_fingers}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l11 lab=PP}
C {devices/lab_pin.sym} 460 -40 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 500 -10 0 1 {name=l13 lab=CB}
C {devices/lab_pin.sym} 500 -40 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 100 0 0 {name=MA
L=${pair_l}
W=${pair_finger_w}
nf=1
mult=${pair_fingers}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 70 0 1 {name=l15 lab=CA}
C {devices/lab_pin.sym} 260 100 0 0 {name=l16 lab=INP}
C {devices/lab_pin.sym} 300 130 0 1 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 300 100 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 100 0 0 {name=MB
L=${pair_l}
W=${pair_finger_w}
nf=1
mult=${pair_fingers}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 70 0 1 {name=l19 lab=CB}
C {devices/lab_pin.sym} 460 100 0 0 {name=l20 lab=INN}
C {devices/lab_pin.sym} 500 130 0 1 {name=l21 lab=TAIL}
C {devices/lab_pin.sym} 500 100 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 380 240 0 0 {name=MT
L=0.5
W=2
nf=1
mult=${tail_units}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 210 0 1 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 360 240 0 0 {name=l24 lab=IBIAS}
C {devices/lab_pin.sym} 400 270 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 400 240 0 1 {name=l26 lab=VSS}
C {bias_reference.sym} 180 240 0 0 {name=xbias}
C {devices/lab_pin.sym} 180 180 0 0 {name=l50 lab=IBIAS}
C {devices/lab_pin.sym} 180 300 0 0 {name=l51 lab=VSS}
C {clock_buffer.sym} 700 300 0 0 {name=x1 ${clock_buffer}}
C {devices/lab_pin.sym} 600 285 0 0 {name=l61 lab=CLK}
C {devices/lab_pin.sym} 600 315 0 0 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 800 285 0 1 {name=l63 lab=CLKI}
C {devices/lab_pin.sym} 800 315 0 1 {name=l64 lab=VSS}
C {strongarm.sym} 800 0 0 0 {name=x2 ${strongarm}}
C {devices/lab_pin.sym} 700 -45 0 0 {name=l65 lab=PP}
C {devices/lab_pin.sym} 700 -15 0 0 {name=l66 lab=PN}
C {devices/lab_pin.sym} 700 15 0 0 {name=l67 lab=CLKI}
C {devices/lab_pin.sym} 700 45 0 0 {name=l68 lab=IBIAS}
C {devices/lab_pin.sym} 900 -45 0 1 {name=l69 lab=LP}
C {devices/lab_pin.sym} 900 -15 0 1 {name=l70 lab=LN}
C {devices/lab_pin.sym} 900 15 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 900 45 0 1 {name=l72 lab=VSS}
C {saff_output.sym} 1100 0 0 0 {name=x3 ${saff_output}}
C {devices/lab_pin.sym} 1000 -15 0 0 {name=l73 lab=LP}
C {devices/lab_pin.sym} 1000 15 0 0 {name=l74 lab=LN}
C {devices/lab_pin.sym} 1000 45 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1200 -15 0 1 {name=l76 lab=OUTP}
C {devices/lab_pin.sym} 1200 15 0 1 {name=l77 lab=OUTN}
C {devices/lab_pin.sym} 1200 45 0 1 {name=l78 lab=VSS}
