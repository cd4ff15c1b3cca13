v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Systematic imbalance of cross_coupled_pair_s, cross_coupled_pair_m and cross_coupled_pair_l} -500 -520 0 0 0.5 0.5 {}
T {Each pair sits at its balance point: both drains are held at VDD/2 through their own 0 V sources from MID,
which read the drain currents, so each gate sits at VDD/2 too. The common source is held at 0 V by VS, and VSS is on ground.
Each device's transconductance is read from a 1 mV step, -0.5 mV to +0.5 mV, on the other device's drain, which is
its gate: the source of DN steps the gate of A, and the source of DP the gate of B. gm_us is the mean of the two.
offset_uv = (I_A - I_B) / gm: positive when A, which drains DP, carries more current, as if its gate sat that far
above the gate of B. A size whose transconductance is not positive prints no figure, and the run ends with exit status 1.} -500 -470 0 0 0.3 0.3 {}
C {cross_coupled_pair.sym} 300 0 0 0 {name=xs cell=cross_coupled_pair_s}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l1 lab=DP_S}
C {devices/lab_pin.sym} 380 -20 0 1 {name=l2 lab=DN_S}
C {devices/lab_pin.sym} 280 80 3 0 {name=l3 lab=S_S}
C {devices/gnd.sym} 320 80 0 0 {name=lgs1 lab=GND}
C {devices/vsource.sym} 100 -250 0 0 {name=VA_S value=0 savecurrent=false}
C {devices/lab_pin.sym} 100 -280 3 0 {name=l4 lab=MID}
C {devices/lab_pin.sym} 100 -220 1 0 {name=l5 lab=DP_S}
C {devices/vsource.sym} 500 -250 0 0 {name=VB_S value=0 savecurrent=false}
C {devices/lab_pin.sym} 500 -280 3 0 {name=l6 lab=MID}
C {devices/lab_pin.sym} 500 -220 1 0 {name=l7 lab=DN_S}
C {devices/vsource.sym} 300 250 0 0 {name=VS_S value=0 savecurrent=false}
C {devices/lab_pin.sym} 300 220 3 0 {name=l8 lab=S_S}
C {devices/gnd.sym} 300 280 0 0 {name=lgs2 lab=GND}
C {cross_coupled_pair.sym} 1200 0 0 0 {name=xm cell=cross_coupled_pair_m}
C {devices/lab_pin.sym} 1120 -20 0 0 {name=l9 lab=DP_M}
C {devices/lab_pin.sym} 1280 -20 0 1 {name=l10 lab=DN_M}
C {devices/lab_pin.sym} 1180 80 3 0 {name=l11 lab=S_M}
C {devices/gnd.sym} 1220 80 0 0 {name=lgm1 lab=GND}
C {devices/vsource.sym} 1000 -250 0 0 {name=VA_M value=0 savecurrent=false}
C {devices/lab_pin.sym} 1000 -280 3 0 {name=l12 lab=MID}
C {devices/lab_pin.sym} 1000 -220 1 0 {name=l13 lab=DP_M}
C {devices/vsource.sym} 1400 -250 0 0 {name=VB_M value=0 savecurrent=false}
C {devices/lab_pin.sym} 1400 -280 3 0 {name=l14 lab=MID}
C {devices/lab_pin.sym} 1400 -220 1 0 {name=l15 lab=DN_M}
C {devices/vsource.sym} 1200 250 0 0 {name=VS_M value=0 savecurrent=false}
C {devices/lab_pin.sym} 1200 220 3 0 {name=l16 lab=S_M}
C {devices/gnd.sym} 1200 280 0 0 {name=lgm2 lab=GND}
C {cross_coupled_pair.sym} 2100 0 0 0 {name=xl cell=cross_coupled_pair_l}
C {devices/lab_pin.sym} 2020 -20 0 0 {name=l17 lab=DP_L}
C {devices/lab_pin.sym} 2180 -20 0 1 {name=l18 lab=DN_L}
C {devices/lab_pin.sym} 2080 80 3 0 {name=l19 lab=S_L}
C {devices/gnd.sym} 2120 80 0 0 {name=lgl1 lab=GND}
C {devices/vsource.sym} 1900 -250 0 0 {name=VA_L value=0 savecurrent=false}
C {devices/lab_pin.sym} 1900 -280 3 0 {name=l20 lab=MID}
C {devices/lab_pin.sym} 1900 -220 1 0 {name=l21 lab=DP_L}
C {devices/vsource.sym} 2300 -250 0 0 {name=VB_L value=0 savecurrent=false}
C {devices/lab_pin.sym} 2300 -280 3 0 {name=l22 lab=MID}
C {devices/lab_pin.sym} 2300 -220 1 0 {name=l23 lab=DN_L}
C {devices/vsource.sym} 2100 250 0 0 {name=VS_L value=0 savecurrent=false}
C {devices/lab_pin.sym} 2100 220 3 0 {name=l24 lab=S_L}
C {devices/gnd.sym} 2100 280 0 0 {name=lgl2 lab=GND}
C {devices/vsource.sym} -450 -150 0 0 {name=VDD value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -450 -180 3 0 {name=l25 lab=VDD}
C {devices/gnd.sym} -450 -120 0 0 {name=lgv1 lab=GND}
C {devices/vsource.sym} -350 -150 0 0 {name=VMID value="\{vdd / 2\}" savecurrent=false}
C {devices/lab_pin.sym} -350 -180 3 0 {name=l26 lab=MID}
C {devices/gnd.sym} -350 -120 0 0 {name=lgv2 lab=GND}
C {devices/code_shown.sym} -500 400 0 0 {name=MEASURE only_toplevel=true
value=".control
* both drain sources stepped by -0.5, 0 and +0.5 mV in one sweep of nine points, the source of DN fastest;
* the middle point is the balance point
foreach size s m l
  echo cell cross_coupled_pair_$size
  dc vb_$size -0.5m 0.5m 0.5m va_$size -0.5m 0.5m 0.5m

  * a current that can't be read leaves gm at 0, so the size prints no figure
  let gm_a = 0
  let gm_b = 0
  let ia = i(va_$size)[4]
  let ib = i(vb_$size)[4]

  * a higher source voltage lowers the drain it feeds, so the slopes change sign
  let gm_a = (i(va_$size)[3] - i(va_$size)[5]) / 1m
  let gm_b = (i(vb_$size)[1] - i(vb_$size)[7]) / 1m
  let gm = (gm_a + gm_b) / 2

  if gm_a > 0 and gm_b > 0
    let offset_uv = (ia - ib) / gm * 1e6
    let gm_us = gm * 1e6
    let current_ua = (ia + ib) / 2 * 1e6
    print offset_uv
    print gm_us
    print current_ua
  else
    echo Error: cross_coupled_pair_$size has a device whose gate does not move its current
    set broken
  end
end

* fail the run if a size lost a gate
if $?broken
  quit 1
end
.endc
"}
