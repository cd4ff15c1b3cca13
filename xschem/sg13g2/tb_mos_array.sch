v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unit current error of mos_array_s, mos_array_m and mos_array_l} -500 -560 0 0 0.5 0.5 {}
T {The common gate of each size is set by one diode-connected replica of its unit, drawn from the kit's
models, fed with 10 uA for each um of unit width (10, 20 and 40 uA at the current sizes).
Each unit's drain is held at VDD/2 through its own 0 V source, which reads its current.
The common source and VSS are on ground.
unit_error_pct is the unit current furthest from the mean of the four, signed, in percent of the mean.
unit_current_ua is the mean unit current.
A size with a unit whose current can't be read prints no figure, and the run ends with exit status 1.} -500 -510 0 0 0.3 0.3 {}
C {mos_array.sym} 300 0 0 0 {name=xs cell=mos_array_s}
C {devices/lab_pin.sym} 220 0 0 0 {name=lp1 lab=G_S}
C {devices/gnd.sym} 280 100 0 0 {name=lg01 lab=GND}
C {devices/gnd.sym} 320 100 0 0 {name=lg02 lab=GND}
C {devices/lab_pin.sym} 380 -60 0 1 {name=lp2 lab=D1_S}
C {devices/vsource.sym} 510 -250 0 0 {name=VD_S1 value=0 savecurrent=false}
C {devices/lab_pin.sym} 510 -280 3 0 {name=lp3 lab=VDR}
C {devices/lab_pin.sym} 510 -220 1 0 {name=lp4 lab=D1_S}
C {devices/lab_pin.sym} 380 -20 0 1 {name=lp5 lab=D2_S}
C {devices/vsource.sym} 600 -250 0 0 {name=VD_S2 value=0 savecurrent=false}
C {devices/lab_pin.sym} 600 -280 3 0 {name=lp6 lab=VDR}
C {devices/lab_pin.sym} 600 -220 1 0 {name=lp7 lab=D2_S}
C {devices/lab_pin.sym} 380 20 0 1 {name=lp8 lab=D3_S}
C {devices/vsource.sym} 690 -250 0 0 {name=VD_S3 value=0 savecurrent=false}
C {devices/lab_pin.sym} 690 -280 3 0 {name=lp9 lab=VDR}
C {devices/lab_pin.sym} 690 -220 1 0 {name=lp10 lab=D3_S}
C {devices/lab_pin.sym} 380 60 0 1 {name=lp11 lab=D4_S}
C {devices/vsource.sym} 780 -250 0 0 {name=VD_S4 value=0 savecurrent=false}
C {devices/lab_pin.sym} 780 -280 3 0 {name=lp12 lab=VDR}
C {devices/lab_pin.sym} 780 -220 1 0 {name=lp13 lab=D4_S}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 250 0 0 {name=MREF_S
l=${mos_array_s_l}u
w=${mos_array_s_w_total}u
ng=${mos_array_s_fingers}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 220 0 1 {name=lp14 lab=G_S}
C {devices/lab_pin.sym} 80 250 0 0 {name=lp15 lab=G_S}
C {devices/gnd.sym} 120 280 0 0 {name=lg03 lab=GND}
C {devices/gnd.sym} 120 250 0 0 {name=lg04 lab=GND}
C {devices/isource.sym} 20 130 0 0 {name=IREF_S value="\{10u * ${mos_array_s_w} * ${mos_array_s_fingers}\}"}
C {devices/lab_pin.sym} 20 100 3 0 {name=lp16 lab=VDD}
C {devices/lab_pin.sym} 20 160 1 0 {name=lp17 lab=G_S}
C {mos_array.sym} 1200 0 0 0 {name=xm cell=mos_array_m}
C {devices/lab_pin.sym} 1120 0 0 0 {name=lp18 lab=G_M}
C {devices/gnd.sym} 1180 100 0 0 {name=lg11 lab=GND}
C {devices/gnd.sym} 1220 100 0 0 {name=lg12 lab=GND}
C {devices/lab_pin.sym} 1280 -60 0 1 {name=lp19 lab=D1_M}
C {devices/vsource.sym} 1410 -250 0 0 {name=VD_M1 value=0 savecurrent=false}
C {devices/lab_pin.sym} 1410 -280 3 0 {name=lp20 lab=VDR}
C {devices/lab_pin.sym} 1410 -220 1 0 {name=lp21 lab=D1_M}
C {devices/lab_pin.sym} 1280 -20 0 1 {name=lp22 lab=D2_M}
C {devices/vsource.sym} 1500 -250 0 0 {name=VD_M2 value=0 savecurrent=false}
C {devices/lab_pin.sym} 1500 -280 3 0 {name=lp23 lab=VDR}
C {devices/lab_pin.sym} 1500 -220 1 0 {name=lp24 lab=D2_M}
C {devices/lab_pin.sym} 1280 20 0 1 {name=lp25 lab=D3_M}
C {devices/vsource.sym} 1590 -250 0 0 {name=VD_M3 value=0 savecurrent=false}
C {devices/lab_pin.sym} 1590 -280 3 0 {name=lp26 lab=VDR}
C {devices/lab_pin.sym} 1590 -220 1 0 {name=lp27 lab=D3_M}
C {devices/lab_pin.sym} 1280 60 0 1 {name=lp28 lab=D4_M}
C {devices/vsource.sym} 1680 -250 0 0 {name=VD_M4 value=0 savecurrent=false}
C {devices/lab_pin.sym} 1680 -280 3 0 {name=lp29 lab=VDR}
C {devices/lab_pin.sym} 1680 -220 1 0 {name=lp30 lab=D4_M}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=MREF_M
l=${mos_array_m_l}u
w=${mos_array_m_w_total}u
ng=${mos_array_m_fingers}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 220 0 1 {name=lp31 lab=G_M}
C {devices/lab_pin.sym} 980 250 0 0 {name=lp32 lab=G_M}
C {devices/gnd.sym} 1020 280 0 0 {name=lg13 lab=GND}
C {devices/gnd.sym} 1020 250 0 0 {name=lg14 lab=GND}
C {devices/isource.sym} 920 130 0 0 {name=IREF_M value="\{10u * ${mos_array_m_w} * ${mos_array_m_fingers}\}"}
C {devices/lab_pin.sym} 920 100 3 0 {name=lp33 lab=VDD}
C {devices/lab_pin.sym} 920 160 1 0 {name=lp34 lab=G_M}
C {mos_array.sym} 2100 0 0 0 {name=xl cell=mos_array_l}
C {devices/lab_pin.sym} 2020 0 0 0 {name=lp35 lab=G_L}
C {devices/gnd.sym} 2080 100 0 0 {name=lg21 lab=GND}
C {devices/gnd.sym} 2120 100 0 0 {name=lg22 lab=GND}
C {devices/lab_pin.sym} 2180 -60 0 1 {name=lp36 lab=D1_L}
C {devices/vsource.sym} 2310 -250 0 0 {name=VD_L1 value=0 savecurrent=false}
C {devices/lab_pin.sym} 2310 -280 3 0 {name=lp37 lab=VDR}
C {devices/lab_pin.sym} 2310 -220 1 0 {name=lp38 lab=D1_L}
C {devices/lab_pin.sym} 2180 -20 0 1 {name=lp39 lab=D2_L}
C {devices/vsource.sym} 2400 -250 0 0 {name=VD_L2 value=0 savecurrent=false}
C {devices/lab_pin.sym} 2400 -280 3 0 {name=lp40 lab=VDR}
C {devices/lab_pin.sym} 2400 -220 1 0 {name=lp41 lab=D2_L}
C {devices/lab_pin.sym} 2180 20 0 1 {name=lp42 lab=D3_L}
C {devices/vsource.sym} 2490 -250 0 0 {name=VD_L3 value=0 savecurrent=false}
C {devices/lab_pin.sym} 2490 -280 3 0 {name=lp43 lab=VDR}
C {devices/lab_pin.sym} 2490 -220 1 0 {name=lp44 lab=D3_L}
C {devices/lab_pin.sym} 2180 60 0 1 {name=lp45 lab=D4_L}
C {devices/vsource.sym} 2580 -250 0 0 {name=VD_L4 value=0 savecurrent=false}
C {devices/lab_pin.sym} 2580 -280 3 0 {name=lp46 lab=VDR}
C {devices/lab_pin.sym} 2580 -220 1 0 {name=lp47 lab=D4_L}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 250 0 0 {name=MREF_L
l=${mos_array_l_l}u
w=${mos_array_l_w_total}u
ng=${mos_array_l_fingers}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 220 0 1 {name=lp48 lab=G_L}
C {devices/lab_pin.sym} 1880 250 0 0 {name=lp49 lab=G_L}
C {devices/gnd.sym} 1920 280 0 0 {name=lg23 lab=GND}
C {devices/gnd.sym} 1920 250 0 0 {name=lg24 lab=GND}
C {devices/isource.sym} 1820 130 0 0 {name=IREF_L value="\{10u * ${mos_array_l_w} * ${mos_array_l_fingers}\}"}
C {devices/lab_pin.sym} 1820 100 3 0 {name=lp50 lab=VDD}
C {devices/lab_pin.sym} 1820 160 1 0 {name=lp51 lab=G_L}
C {devices/vsource.sym} -450 -150 0 0 {name=VDD value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -450 -180 3 0 {name=lp52 lab=VDD}
C {devices/gnd.sym} -450 -120 0 0 {name=lgv1 lab=GND}
C {devices/vsource.sym} -350 -150 0 0 {name=VDRAIN value="\{vdd / 2\}" savecurrent=false}
C {devices/lab_pin.sym} -350 -180 3 0 {name=lp53 lab=VDR}
C {devices/gnd.sym} -350 -120 0 0 {name=lgv2 lab=GND}
C {devices/code_shown.sym} -500 400 0 0 {name=MEASURE only_toplevel=true
value=".control
op

* unit furthest from the mean of each size
foreach size s m l
  echo cell mos_array_$size

  * sum the unit currents, counting only units whose current was read
  let mean = 0
  let units = 0
  foreach unit 1 2 3 4
    let current = 0
    let current = i(vd_$size$unit)
    if current > 0
      let mean = mean + current / 4
      let units = units + 1
    end
  end

  if units < 4
    echo Error: mos_array_$size has a unit without current
    set broken
  else
    let unit_error_pct = 0
    foreach unit 1 2 3 4
      let error = 100 * (i(vd_$size$unit) - mean) / mean
      if abs(error) > abs(unit_error_pct)
        let unit_error_pct = error
      end
    end
    let unit_current_ua = mean * 1e6
    print unit_error_pct
    print unit_current_ua
  end
end

* fail the run if a size lost a unit
if $?broken
  quit 1
end
.endc
"}
