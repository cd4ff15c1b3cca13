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
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP1
L=0.15
W='wp1'
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 lab=CLKB}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN1
L=0.15
W='wn1'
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
C {devices/lab_pin.sym} 220 30 0 1 {name=l5 lab=CLKB}
C {devices/lab_pin.sym} 180 60 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 220 90 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 60 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MP2
L=0.15
W='wp2'
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l10 lab=CLKB}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l11 lab=CLKI}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MN2
L=0.15
W='wn2'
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
C {devices/lab_pin.sym} 420 30 0 1 {name=l13 lab=CLKI}
C {devices/lab_pin.sym} 380 60 0 0 {name=l14 lab=CLKB}
C {devices/lab_pin.sym} 420 90 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 60 0 1 {name=l16 lab=VSS}
