v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Matched NMOS and PMOS pairs of one size, for the A_VT sweep} 0 -420 0 0 0.5 0.5 {}
T {Each pair has fingers fingers of finger_w um at length um. Every drain is held at MID through a 0 V source,
whose current the bench reads. Both NMOS gates are on GN and both PMOS gates on GP.
NMOS sources and bulk are on VSS, PMOS sources and bulk on VDD.
TN and TP carry, in volts, the drain current in amperes at which the bench compares the pair:
DENSN (NMOS) or DENSP (PMOS) uA per square of W/L.} 0 -370 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -240 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 0 -210 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} 0 -180 0 0 {name=p3 lab=MID sim_pinnumber=3}
C {devices/iopin.sym} 0 -150 0 0 {name=p4 lab=GN sim_pinnumber=4}
C {devices/iopin.sym} 0 -120 0 0 {name=p5 lab=GP sim_pinnumber=5}
C {devices/iopin.sym} 0 -90 0 0 {name=p6 lab=DENSN sim_pinnumber=6}
C {devices/iopin.sym} 0 -60 0 0 {name=p7 lab=DENSP sim_pinnumber=7}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNA
l='length*1e-6'
w='finger_w*fingers*1e-6'
ng='fingers'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=lMNA1 lab=DNA}
C {devices/lab_pin.sym} 280 0 0 0 {name=lMNA2 lab=GN}
C {devices/lab_pin.sym} 320 30 0 1 {name=lMNA3 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=lMNA4 lab=VSS}
C {devices/vsource.sym} 420 -100 0 0 {name=VNA value=0}
C {devices/lab_pin.sym} 420 -130 0 0 {name=lVNAp lab=DNA}
C {devices/lab_pin.sym} 420 -70 0 0 {name=lVNAm lab=MID}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNB
l='length*1e-6'
w='finger_w*fingers*1e-6'
ng='fingers'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=lMNB1 lab=DNB}
C {devices/lab_pin.sym} 580 0 0 0 {name=lMNB2 lab=GN}
C {devices/lab_pin.sym} 620 30 0 1 {name=lMNB3 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=lMNB4 lab=VSS}
C {devices/vsource.sym} 720 -100 0 0 {name=VNB value=0}
C {devices/lab_pin.sym} 720 -130 0 0 {name=lVNBp lab=DNB}
C {devices/lab_pin.sym} 720 -70 0 0 {name=lVNBm lab=MID}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPA
l='length*1e-6'
w='finger_w*fingers*1e-6'
ng='fingers'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=lMPA1 lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=lMPA2 lab=GP}
C {devices/lab_pin.sym} 920 30 0 1 {name=lMPA3 lab=DPA}
C {devices/lab_pin.sym} 920 0 0 1 {name=lMPA4 lab=VDD}
C {devices/vsource.sym} 1020 -100 0 0 {name=VPA value=0}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=lVPAp lab=DPA}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=lVPAm lab=MID}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPB
l='length*1e-6'
w='finger_w*fingers*1e-6'
ng='fingers'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=lMPB1 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lMPB2 lab=GP}
C {devices/lab_pin.sym} 1220 30 0 1 {name=lMPB3 lab=DPB}
C {devices/lab_pin.sym} 1220 0 0 1 {name=lMPB4 lab=VDD}
C {devices/vsource.sym} 1320 -100 0 0 {name=VPB value=0}
C {devices/lab_pin.sym} 1320 -130 0 0 {name=lVPBp lab=DPB}
C {devices/lab_pin.sym} 1320 -70 0 0 {name=lVPBm lab=MID}
C {devices/bsource.sym} 300 200 0 0 {name=BTN VAR=V FUNC="'v(DENSN)*1e-6*finger_w*fingers/length'" m=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=lBTNp lab=TN}
C {devices/lab_pin.sym} 300 230 0 0 {name=lBTNm lab=VSS}
C {devices/bsource.sym} 600 200 0 0 {name=BTP VAR=V FUNC="'v(DENSP)*1e-6*finger_w*fingers/length'" m=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=lBTPp lab=TP}
C {devices/lab_pin.sym} 600 230 0 0 {name=lBTPm lab=VSS}
