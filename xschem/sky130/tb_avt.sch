v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pair sweep for the A_VT fit, SKY130} -600 -700 0 0 0.5 0.5 {}
T {Twelve instances, each an NMOS pair and a PMOS pair of one size: finger W 0.5, 1 and 2 um, 1 to 8 fingers,
at L = 0.5 um (xlong1 to xlong6) and L = 0.15 um (xshort1 to xshort6), 0.5 to 16 um of W, a factor of 32 in gate area.
Every drain sits at VDD/2. One dc sweep takes V_GS of every NMOS and V_SG of every PMOS from 0.1 VDD to 0.8 VDD in 2 mV steps.
For each pair the bench prints, from that sweep on one mismatch draw:
  vgs_a and dvgs_mv, V_GS of A and V_GS of A minus B at equal drain currents, 1 uA per square (NMOS)
  or 0.2 uA per square (PMOS), in moderate inversion;
  vgs_a_step, V_GS of A at 1.01 times that current, for gm/Id;
  id_a and di_pct, I_D of A and (I_A - I_B) over their mean at V_GS = 0.75 VDD, in strong inversion;
  id_a_step, I_D of A 1 mV higher, for gm/Id.
V_SG stands for V_GS and (B - A) gates for PMOS, so that the signs of both types agree.} -600 -650 0 0 0.3 0.3 {}
C {avt_pairs.sym} 0 0 0 0 {name=xlong1 finger_w=0.5 length=0.5 fingers=1}
C {devices/lab_pin.sym} -80 -105 0 0 {name=lxlong1_0 lab=VDD}
C {devices/lab_pin.sym} -80 -75 0 0 {name=lxlong1_1 lab=GND}
C {devices/lab_pin.sym} -80 -45 0 0 {name=lxlong1_2 lab=MID}
C {devices/lab_pin.sym} -80 -15 0 0 {name=lxlong1_3 lab=GN}
C {devices/lab_pin.sym} -80 15 0 0 {name=lxlong1_4 lab=GP}
C {devices/lab_pin.sym} -80 45 0 0 {name=lxlong1_5 lab=DENSN}
C {devices/lab_pin.sym} -80 75 0 0 {name=lxlong1_6 lab=DENSP}
C {avt_pairs.sym} 200 0 0 0 {name=xlong2 finger_w=0.5 length=0.5 fingers=4}
C {devices/lab_pin.sym} 120 -105 0 0 {name=lxlong2_0 lab=VDD}
C {devices/lab_pin.sym} 120 -75 0 0 {name=lxlong2_1 lab=GND}
C {devices/lab_pin.sym} 120 -45 0 0 {name=lxlong2_2 lab=MID}
C {devices/lab_pin.sym} 120 -15 0 0 {name=lxlong2_3 lab=GN}
C {devices/lab_pin.sym} 120 15 0 0 {name=lxlong2_4 lab=GP}
C {devices/lab_pin.sym} 120 45 0 0 {name=lxlong2_5 lab=DENSN}
C {devices/lab_pin.sym} 120 75 0 0 {name=lxlong2_6 lab=DENSP}
C {avt_pairs.sym} 400 0 0 0 {name=xlong3 finger_w=1 length=0.5 fingers=2}
C {devices/lab_pin.sym} 320 -105 0 0 {name=lxlong3_0 lab=VDD}
C {devices/lab_pin.sym} 320 -75 0 0 {name=lxlong3_1 lab=GND}
C {devices/lab_pin.sym} 320 -45 0 0 {name=lxlong3_2 lab=MID}
C {devices/lab_pin.sym} 320 -15 0 0 {name=lxlong3_3 lab=GN}
C {devices/lab_pin.sym} 320 15 0 0 {name=lxlong3_4 lab=GP}
C {devices/lab_pin.sym} 320 45 0 0 {name=lxlong3_5 lab=DENSN}
C {devices/lab_pin.sym} 320 75 0 0 {name=lxlong3_6 lab=DENSP}
C {avt_pairs.sym} 600 0 0 0 {name=xlong4 finger_w=1 length=0.5 fingers=8}
C {devices/lab_pin.sym} 520 -105 0 0 {name=lxlong4_0 lab=VDD}
C {devices/lab_pin.sym} 520 -75 0 0 {name=lxlong4_1 lab=GND}
C {devices/lab_pin.sym} 520 -45 0 0 {name=lxlong4_2 lab=MID}
C {devices/lab_pin.sym} 520 -15 0 0 {name=lxlong4_3 lab=GN}
C {devices/lab_pin.sym} 520 15 0 0 {name=lxlong4_4 lab=GP}
C {devices/lab_pin.sym} 520 45 0 0 {name=lxlong4_5 lab=DENSN}
C {devices/lab_pin.sym} 520 75 0 0 {name=lxlong4_6 lab=DENSP}
C {avt_pairs.sym} 800 0 0 0 {name=xlong5 finger_w=2 length=0.5 fingers=1}
C {devices/lab_pin.sym} 720 -105 0 0 {name=lxlong5_0 lab=VDD}
C {devices/lab_pin.sym} 720 -75 0 0 {name=lxlong5_1 lab=GND}
C {devices/lab_pin.sym} 720 -45 0 0 {name=lxlong5_2 lab=MID}
C {devices/lab_pin.sym} 720 -15 0 0 {name=lxlong5_3 lab=GN}
C {devices/lab_pin.sym} 720 15 0 0 {name=lxlong5_4 lab=GP}
C {devices/lab_pin.sym} 720 45 0 0 {name=lxlong5_5 lab=DENSN}
C {devices/lab_pin.sym} 720 75 0 0 {name=lxlong5_6 lab=DENSP}
C {avt_pairs.sym} 1000 0 0 0 {name=xlong6 finger_w=2 length=0.5 fingers=8}
C {devices/lab_pin.sym} 920 -105 0 0 {name=lxlong6_0 lab=VDD}
C {devices/lab_pin.sym} 920 -75 0 0 {name=lxlong6_1 lab=GND}
C {devices/lab_pin.sym} 920 -45 0 0 {name=lxlong6_2 lab=MID}
C {devices/lab_pin.sym} 920 -15 0 0 {name=lxlong6_3 lab=GN}
C {devices/lab_pin.sym} 920 15 0 0 {name=lxlong6_4 lab=GP}
C {devices/lab_pin.sym} 920 45 0 0 {name=lxlong6_5 lab=DENSN}
C {devices/lab_pin.sym} 920 75 0 0 {name=lxlong6_6 lab=DENSP}
C {avt_pairs.sym} 0 400 0 0 {name=xshort1 finger_w=0.5 length=0.15 fingers=1}
C {devices/lab_pin.sym} -80 295 0 0 {name=lxshort1_0 lab=VDD}
C {devices/lab_pin.sym} -80 325 0 0 {name=lxshort1_1 lab=GND}
C {devices/lab_pin.sym} -80 355 0 0 {name=lxshort1_2 lab=MID}
C {devices/lab_pin.sym} -80 385 0 0 {name=lxshort1_3 lab=GN}
C {devices/lab_pin.sym} -80 415 0 0 {name=lxshort1_4 lab=GP}
C {devices/lab_pin.sym} -80 445 0 0 {name=lxshort1_5 lab=DENSN}
C {devices/lab_pin.sym} -80 475 0 0 {name=lxshort1_6 lab=DENSP}
C {avt_pairs.sym} 200 400 0 0 {name=xshort2 finger_w=0.5 length=0.15 fingers=4}
C {devices/lab_pin.sym} 120 295 0 0 {name=lxshort2_0 lab=VDD}
C {devices/lab_pin.sym} 120 325 0 0 {name=lxshort2_1 lab=GND}
C {devices/lab_pin.sym} 120 355 0 0 {name=lxshort2_2 lab=MID}
C {devices/lab_pin.sym} 120 385 0 0 {name=lxshort2_3 lab=GN}
C {devices/lab_pin.sym} 120 415 0 0 {name=lxshort2_4 lab=GP}
C {devices/lab_pin.sym} 120 445 0 0 {name=lxshort2_5 lab=DENSN}
C {devices/lab_pin.sym} 120 475 0 0 {name=lxshort2_6 lab=DENSP}
C {avt_pairs.sym} 400 400 0 0 {name=xshort3 finger_w=1 length=0.15 fingers=2}
C {devices/lab_pin.sym} 320 295 0 0 {name=lxshort3_0 lab=VDD}
C {devices/lab_pin.sym} 320 325 0 0 {name=lxshort3_1 lab=GND}
C {devices/lab_pin.sym} 320 355 0 0 {name=lxshort3_2 lab=MID}
C {devices/lab_pin.sym} 320 385 0 0 {name=lxshort3_3 lab=GN}
C {devices/lab_pin.sym} 320 415 0 0 {name=lxshort3_4 lab=GP}
C {devices/lab_pin.sym} 320 445 0 0 {name=lxshort3_5 lab=DENSN}
C {devices/lab_pin.sym} 320 475 0 0 {name=lxshort3_6 lab=DENSP}
C {avt_pairs.sym} 600 400 0 0 {name=xshort4 finger_w=1 length=0.15 fingers=8}
C {devices/lab_pin.sym} 520 295 0 0 {name=lxshort4_0 lab=VDD}
C {devices/lab_pin.sym} 520 325 0 0 {name=lxshort4_1 lab=GND}
C {devices/lab_pin.sym} 520 355 0 0 {name=lxshort4_2 lab=MID}
C {devices/lab_pin.sym} 520 385 0 0 {name=lxshort4_3 lab=GN}
C {devices/lab_pin.sym} 520 415 0 0 {name=lxshort4_4 lab=GP}
C {devices/lab_pin.sym} 520 445 0 0 {name=lxshort4_5 lab=DENSN}
C {devices/lab_pin.sym} 520 475 0 0 {name=lxshort4_6 lab=DENSP}
C {avt_pairs.sym} 800 400 0 0 {name=xshort5 finger_w=2 length=0.15 fingers=1}
C {devices/lab_pin.sym} 720 295 0 0 {name=lxshort5_0 lab=VDD}
C {devices/lab_pin.sym} 720 325 0 0 {name=lxshort5_1 lab=GND}
C {devices/lab_pin.sym} 720 355 0 0 {name=lxshort5_2 lab=MID}
C {devices/lab_pin.sym} 720 385 0 0 {name=lxshort5_3 lab=GN}
C {devices/lab_pin.sym} 720 415 0 0 {name=lxshort5_4 lab=GP}
C {devices/lab_pin.sym} 720 445 0 0 {name=lxshort5_5 lab=DENSN}
C {devices/lab_pin.sym} 720 475 0 0 {name=lxshort5_6 lab=DENSP}
C {avt_pairs.sym} 1000 400 0 0 {name=xshort6 finger_w=2 length=0.15 fingers=8}
C {devices/lab_pin.sym} 920 295 0 0 {name=lxshort6_0 lab=VDD}
C {devices/lab_pin.sym} 920 325 0 0 {name=lxshort6_1 lab=GND}
C {devices/lab_pin.sym} 920 355 0 0 {name=lxshort6_2 lab=MID}
C {devices/lab_pin.sym} 920 385 0 0 {name=lxshort6_3 lab=GN}
C {devices/lab_pin.sym} 920 415 0 0 {name=lxshort6_4 lab=GP}
C {devices/lab_pin.sym} 920 445 0 0 {name=lxshort6_5 lab=DENSN}
C {devices/lab_pin.sym} 920 475 0 0 {name=lxshort6_6 lab=DENSP}
C {devices/vsource.sym} -500 -300 0 0 {name=VDD value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -500 -330 0 0 {name=lVDDp lab=VDD}
C {devices/gnd.sym} -500 -270 0 0 {name=lVDDm lab=GND}
C {devices/vsource.sym} -400 -300 0 0 {name=VMID value="\{vdd/2\}" savecurrent=false}
C {devices/lab_pin.sym} -400 -330 0 0 {name=lVMIDp lab=MID}
C {devices/gnd.sym} -400 -270 0 0 {name=lVMIDm lab=GND}
C {devices/vsource.sym} -300 -300 0 0 {name=VGN value=0 savecurrent=false}
C {devices/lab_pin.sym} -300 -330 0 0 {name=lVGNp lab=GN}
C {devices/gnd.sym} -300 -270 0 0 {name=lVGNm lab=GND}
C {devices/vsource.sym} 0 -300 0 0 {name=VDENSN value=1 savecurrent=false}
C {devices/lab_pin.sym} 0 -330 0 0 {name=lVDENSNp lab=DENSN}
C {devices/gnd.sym} 0 -270 0 0 {name=lVDENSNm lab=GND}
C {devices/vsource.sym} 100 -300 0 0 {name=VDENSP value=0.2 savecurrent=false}
C {devices/lab_pin.sym} 100 -330 0 0 {name=lVDENSPp lab=DENSP}
C {devices/gnd.sym} 100 -270 0 0 {name=lVDENSPm lab=GND}
C {devices/vcvs.sym} -200 -300 0 0 {name=EGP value=-1}
C {devices/lab_pin.sym} -200 -330 0 0 {name=lEGPp lab=GP}
C {devices/lab_pin.sym} -200 -270 0 0 {name=lEGPm lab=VDD}
C {devices/lab_pin.sym} -240 -320 0 0 {name=lEGPcp lab=GN}
C {devices/gnd.sym} -240 -280 0 0 {name=lEGPcm lab=GND}
C {devices/code_shown.sym} -600 700 0 0 {name=SWEEP only_toplevel=true
value=".control
op
let low = 0.1 * v(vdd)
let high = 0.8 * v(vdd)
dc vgn $&low $&high 0.002
let strong = 0.75 * v(vdd)[0]
let strong_step = strong + 0.001
echo op sweep
foreach pair xlong1 xlong2 xlong3 xlong4 xlong5 xlong6 xshort1 xshort2 xshort3 xshort4 xshort5 xshort6
  echo pair $pair
  let target = v(\{$pair\}.tn)[0]
  let step = target * 1.01
  let ia = -i(v.\{$pair\}.vna)
  let ib = -i(v.\{$pair\}.vnb)
  meas dc vga when ia=$&target
  meas dc vgb when ib=$&target
  meas dc vga_step when ia=$&step
  meas dc ida find ia at=$&strong
  meas dc idb find ib at=$&strong
  meas dc ida_step find ia at=$&strong_step
  let dvgs_mv = (vga - vgb) * 1000
  let di_pct = (ida - idb) / (ida + idb) * 200
  echo nfet_vgs_a = $&vga
  echo nfet_dvgs_mv = $&dvgs_mv
  echo nfet_vgs_a_step = $&vga_step
  echo nfet_id_a = $&ida
  echo nfet_di_pct = $&di_pct
  echo nfet_id_a_step = $&ida_step
  let target = v(\{$pair\}.tp)[0]
  let step = target * 1.01
  let ia = i(v.\{$pair\}.vpa)
  let ib = i(v.\{$pair\}.vpb)
  meas dc vga when ia=$&target
  meas dc vgb when ib=$&target
  meas dc vga_step when ia=$&step
  meas dc ida find ia at=$&strong
  meas dc idb find ib at=$&strong
  meas dc ida_step find ia at=$&strong_step
  let dvgs_mv = (vga - vgb) * 1000
  let di_pct = (ida - idb) / (ida + idb) * 200
  echo pfet_vgs_a = $&vga
  echo pfet_dvgs_mv = $&dvgs_mv
  echo pfet_vgs_a_step = $&vga_step
  echo pfet_id_a = $&ida
  echo pfet_di_pct = $&di_pct
  echo pfet_id_a_step = $&ida_step
end
.endc"}
