v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Threshold mismatch of diff_pair_s, diff_pair_m and diff_pair_l, for the A_VT cross-check} -500 -600 0 0 0.5 0.5 {}
T {The pair's source (TAIL) and substrate are on ground, both gates on GN, and each drain is held at VDD/2
through a 0 V source. One dc sweep takes V_GS from 0.1 VDD to 0.8 VDD in 2 mV steps, and the bench prints dvgs_mv,
V_GS of A minus V_GS of B at equal drain currents of 1 uA per square of W/L, the density of the NMOS pairs
of the A_VT sweep, once for each size.} -500 -550 0 0 0.3 0.3 {}
C {diff_pair.sym} 0 0 0 0 {name=xs cell=diff_pair_s}
C {devices/lab_pin.sym} -80 -20 0 0 {name=lsINP lab=GN}
C {devices/lab_pin.sym} -80 20 0 0 {name=lsINN lab=GN}
C {devices/lab_pin.sym} 80 -20 0 1 {name=lsDP lab=DA_S}
C {devices/lab_pin.sym} 80 20 0 1 {name=lsDN lab=DB_S}
C {devices/lab_pin.sym} -20 80 0 0 {name=lsTAIL lab=GND}
C {devices/lab_pin.sym} 20 80 0 1 {name=lsVSS lab=GND}
C {devices/vsource.sym} 200 -150 0 0 {name=VDA_S value=0}
C {devices/lab_pin.sym} 200 -180 0 0 {name=lVDA_Sp lab=DA_S}
C {devices/lab_pin.sym} 200 -120 0 0 {name=lVDA_Sm lab=MID}
C {devices/vsource.sym} 280 -150 0 0 {name=VDB_S value=0}
C {devices/lab_pin.sym} 280 -180 0 0 {name=lVDB_Sp lab=DB_S}
C {devices/lab_pin.sym} 280 -120 0 0 {name=lVDB_Sm lab=MID}
C {diff_pair.sym} 600 0 0 0 {name=xm cell=diff_pair_m}
C {devices/lab_pin.sym} 520 -20 0 0 {name=lmINP lab=GN}
C {devices/lab_pin.sym} 520 20 0 0 {name=lmINN lab=GN}
C {devices/lab_pin.sym} 680 -20 0 1 {name=lmDP lab=DA_M}
C {devices/lab_pin.sym} 680 20 0 1 {name=lmDN lab=DB_M}
C {devices/lab_pin.sym} 580 80 0 0 {name=lmTAIL lab=GND}
C {devices/lab_pin.sym} 620 80 0 1 {name=lmVSS lab=GND}
C {devices/vsource.sym} 800 -150 0 0 {name=VDA_M value=0}
C {devices/lab_pin.sym} 800 -180 0 0 {name=lVDA_Mp lab=DA_M}
C {devices/lab_pin.sym} 800 -120 0 0 {name=lVDA_Mm lab=MID}
C {devices/vsource.sym} 880 -150 0 0 {name=VDB_M value=0}
C {devices/lab_pin.sym} 880 -180 0 0 {name=lVDB_Mp lab=DB_M}
C {devices/lab_pin.sym} 880 -120 0 0 {name=lVDB_Mm lab=MID}
C {diff_pair.sym} 1200 0 0 0 {name=xl cell=diff_pair_l}
C {devices/lab_pin.sym} 1120 -20 0 0 {name=llINP lab=GN}
C {devices/lab_pin.sym} 1120 20 0 0 {name=llINN lab=GN}
C {devices/lab_pin.sym} 1280 -20 0 1 {name=llDP lab=DA_L}
C {devices/lab_pin.sym} 1280 20 0 1 {name=llDN lab=DB_L}
C {devices/lab_pin.sym} 1180 80 0 0 {name=llTAIL lab=GND}
C {devices/lab_pin.sym} 1220 80 0 1 {name=llVSS lab=GND}
C {devices/vsource.sym} 1400 -150 0 0 {name=VDA_L value=0}
C {devices/lab_pin.sym} 1400 -180 0 0 {name=lVDA_Lp lab=DA_L}
C {devices/lab_pin.sym} 1400 -120 0 0 {name=lVDA_Lm lab=MID}
C {devices/vsource.sym} 1480 -150 0 0 {name=VDB_L value=0}
C {devices/lab_pin.sym} 1480 -180 0 0 {name=lVDB_Lp lab=DB_L}
C {devices/lab_pin.sym} 1480 -120 0 0 {name=lVDB_Lm lab=MID}
C {devices/vsource.sym} -500 -400 0 0 {name=VDD value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -500 -430 0 0 {name=lVDDp lab=VDD}
C {devices/gnd.sym} -500 -370 0 0 {name=lVDDm lab=GND}
C {devices/vsource.sym} -400 -400 0 0 {name=VMID value="\{vdd/2\}" savecurrent=false}
C {devices/lab_pin.sym} -400 -430 0 0 {name=lVMIDp lab=MID}
C {devices/gnd.sym} -400 -370 0 0 {name=lVMIDm lab=GND}
C {devices/vsource.sym} -300 -400 0 0 {name=VGN value=0 savecurrent=false}
C {devices/lab_pin.sym} -300 -430 0 0 {name=lVGNp lab=GN}
C {devices/gnd.sym} -300 -370 0 0 {name=lVGNm lab=GND}
C {devices/code_shown.sym} -500 300 0 0 {name=SWEEP only_toplevel=true
value=".control
op
let low = 0.1 * v(vdd)
let high = 0.8 * v(vdd)
dc vgn $&low $&high 0.002
let squares = vector(3)
compose squares values ${diff_pair_s_w_total}/${diff_pair_s_l} ${diff_pair_m_w_total}/${diff_pair_m_l} ${diff_pair_l_w_total}/${diff_pair_l_l}
let index = 0
foreach size s m l
  echo cell diff_pair_$size
  let target = 1e-6 * squares[index]
  let ia = -i(vda_$size)
  let ib = -i(vdb_$size)
  meas dc vga when ia=$&target
  meas dc vgb when ib=$&target
  let dvgs_mv = (vga - vgb) * 1000
  echo dvgs_mv = $&dvgs_mv
  let index = index + 1
end
.endc"}
