v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Attempt: StrongARM latch, both outputs together, SKY130} 0 -420 0 0 0.4 0.4 {}
T {The form chosen by the study for both kits, sized on SKY130 to keep a quarter of the delay and tau limits in hand at ss
before extraction: the StrongARM latch with the output stage that switches both outputs together. Widths in um.} 0 -380 0 0 0.25 0.25 {}
C {devices/ipin.sym} 0 -280 0 0 {name=p1 lab=PP}
C {devices/ipin.sym} 0 -250 0 0 {name=p2 lab=PN}
C {devices/ipin.sym} 0 -220 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} 0 -190 0 0 {name=p4 lab=IBIAS}
C {devices/opin.sym} 0 -160 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} 0 -130 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} 0 -100 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 0 -70 0 0 {name=p8 lab=VSS}
C {clock_buffer.sym} 200 100 0 0 {name=x1 wn1=4 wp1=8 wn2=8 wp2=16}
C {devices/lab_pin.sym} 100 85 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 100 115 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 300 85 0 1 {name=l3 lab=CLKI}
C {devices/lab_pin.sym} 300 115 0 1 {name=l4 lab=VSS}
C {strongarm.sym} 500 100 0 0 {name=x2 wt=16 wi=6 li=0.15 wl=4 wx=2 ll=0.15 wr=1 wrx=1}
C {devices/lab_pin.sym} 400 55 0 0 {name=l5 lab=PP}
C {devices/lab_pin.sym} 400 85 0 0 {name=l6 lab=PN}
C {devices/lab_pin.sym} 400 115 0 0 {name=l7 lab=CLKI}
C {devices/lab_pin.sym} 400 145 0 0 {name=l8 lab=IBIAS}
C {devices/lab_pin.sym} 600 55 0 1 {name=l9 lab=LP}
C {devices/lab_pin.sym} 600 85 0 1 {name=l10 lab=LN}
C {devices/lab_pin.sym} 600 115 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 600 145 0 1 {name=l12 lab=VSS}
C {saff_output.sym} 800 100 0 0 {name=x3 win=0.5 wip=1.2 wsn=0.7 wsp=1.4 wdn=0.8 wdp=2 wkn=0.42 wkp=0.42}
C {devices/lab_pin.sym} 700 85 0 0 {name=l13 lab=LP}
C {devices/lab_pin.sym} 700 115 0 0 {name=l14 lab=LN}
C {devices/lab_pin.sym} 700 145 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 900 85 0 1 {name=l16 lab=OUTP}
C {devices/lab_pin.sym} 900 115 0 1 {name=l17 lab=OUTN}
C {devices/lab_pin.sym} 900 145 0 1 {name=l18 lab=VSS}
