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
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MD
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
