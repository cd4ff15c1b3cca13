v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ratio error of cascode_mirror_s, cascode_mirror_m and cascode_mirror_l} -500 -600 0 0 0.5 0.5 {}
T {An ideal current IREF, 2.5 uA for each um of device width (5, 10 and 10 uA at the current sizes), flows from VDD
into IN through a 0 V source that reads it. Every output is held at the voltage of its size's IN, through its own 0 V
source from VOUT, which a unity voltage source makes follow IN; the cascodes' drains then sit where the reference's
does, and the figure is the layout's. VSS is on ground.
ratio_error_pct is the output furthest from its ideal ratio of 1 to the reference, signed, in percent of the
measured input current. input_v is the voltage at IN. The bench draws one output for s and m and eight for l.
A size with an output whose current can't be read prints no figure, and the run ends with exit status 1.} -500 -550 0 0 0.3 0.3 {}
C {cascode_mirror_1.sym} 300 0 0 0 {name=xs cell=cascode_mirror_s}
C {devices/lab_pin.sym} 220 0 0 0 {name=lp1 lab=IN_S}
C {devices/gnd.sym} 300 100 0 0 {name=lgs1 lab=GND}
C {devices/lab_pin.sym} 380 0 0 1 {name=lp2 lab=OUT1_S}
C {devices/vsource.sym} 500 -350 0 0 {name=VO_S1 value=0 savecurrent=false}
C {devices/lab_pin.sym} 500 -380 3 0 {name=lp3 lab=VOUT_S}
C {devices/lab_pin.sym} 500 -320 1 0 {name=lp4 lab=OUT1_S}
C {devices/isource.sym} 100 -350 0 0 {name=IREF_S value="\{2.5u * ${cascode_mirror_s_w} * ${cascode_mirror_s_fingers}\}"}
C {devices/lab_pin.sym} 100 -380 3 0 {name=lp5 lab=VDD}
C {devices/lab_pin.sym} 100 -320 1 0 {name=lp6 lab=REF_S}
C {devices/vsource.sym} 100 -200 0 0 {name=VIN_S value=0 savecurrent=false}
C {devices/lab_pin.sym} 100 -230 3 0 {name=lp7 lab=REF_S}
C {devices/lab_pin.sym} 100 -170 1 0 {name=lp8 lab=IN_S}
C {cascode_mirror_1.sym} 1500 0 0 0 {name=xm cell=cascode_mirror_m}
C {devices/lab_pin.sym} 1420 0 0 0 {name=lp9 lab=IN_M}
C {devices/gnd.sym} 1500 100 0 0 {name=lgm1 lab=GND}
C {devices/lab_pin.sym} 1580 0 0 1 {name=lp10 lab=OUT1_M}
C {devices/vsource.sym} 1700 -350 0 0 {name=VO_M1 value=0 savecurrent=false}
C {devices/lab_pin.sym} 1700 -380 3 0 {name=lp11 lab=VOUT_M}
C {devices/lab_pin.sym} 1700 -320 1 0 {name=lp12 lab=OUT1_M}
C {devices/isource.sym} 1300 -350 0 0 {name=IREF_M value="\{2.5u * ${cascode_mirror_m_w} * ${cascode_mirror_m_fingers}\}"}
C {devices/lab_pin.sym} 1300 -380 3 0 {name=lp13 lab=VDD}
C {devices/lab_pin.sym} 1300 -320 1 0 {name=lp14 lab=REF_M}
C {devices/vsource.sym} 1300 -200 0 0 {name=VIN_M value=0 savecurrent=false}
C {devices/lab_pin.sym} 1300 -230 3 0 {name=lp15 lab=REF_M}
C {devices/lab_pin.sym} 1300 -170 1 0 {name=lp16 lab=IN_M}
C {cascode_mirror_8.sym} 2700 0 0 0 {name=xl cell=cascode_mirror_l}
C {devices/lab_pin.sym} 2620 0 0 0 {name=lp17 lab=IN_L}
C {devices/gnd.sym} 2700 220 0 0 {name=lgl1 lab=GND}
C {devices/lab_pin.sym} 2780 -140 0 1 {name=lp18 lab=OUT1_L}
C {devices/vsource.sym} 2900 -350 0 0 {name=VO_L1 value=0 savecurrent=false}
C {devices/lab_pin.sym} 2900 -380 3 0 {name=lp19 lab=VOUT_L}
C {devices/lab_pin.sym} 2900 -320 1 0 {name=lp20 lab=OUT1_L}
C {devices/lab_pin.sym} 2780 -100 0 1 {name=lp21 lab=OUT2_L}
C {devices/vsource.sym} 2990 -350 0 0 {name=VO_L2 value=0 savecurrent=false}
C {devices/lab_pin.sym} 2990 -380 3 0 {name=lp22 lab=VOUT_L}
C {devices/lab_pin.sym} 2990 -320 1 0 {name=lp23 lab=OUT2_L}
C {devices/lab_pin.sym} 2780 -60 0 1 {name=lp24 lab=OUT3_L}
C {devices/vsource.sym} 3080 -350 0 0 {name=VO_L3 value=0 savecurrent=false}
C {devices/lab_pin.sym} 3080 -380 3 0 {name=lp25 lab=VOUT_L}
C {devices/lab_pin.sym} 3080 -320 1 0 {name=lp26 lab=OUT3_L}
C {devices/lab_pin.sym} 2780 -20 0 1 {name=lp27 lab=OUT4_L}
C {devices/vsource.sym} 3170 -350 0 0 {name=VO_L4 value=0 savecurrent=false}
C {devices/lab_pin.sym} 3170 -380 3 0 {name=lp28 lab=VOUT_L}
C {devices/lab_pin.sym} 3170 -320 1 0 {name=lp29 lab=OUT4_L}
C {devices/lab_pin.sym} 2780 20 0 1 {name=lp30 lab=OUT5_L}
C {devices/vsource.sym} 3260 -350 0 0 {name=VO_L5 value=0 savecurrent=false}
C {devices/lab_pin.sym} 3260 -380 3 0 {name=lp31 lab=VOUT_L}
C {devices/lab_pin.sym} 3260 -320 1 0 {name=lp32 lab=OUT5_L}
C {devices/lab_pin.sym} 2780 60 0 1 {name=lp33 lab=OUT6_L}
C {devices/vsource.sym} 3350 -350 0 0 {name=VO_L6 value=0 savecurrent=false}
C {devices/lab_pin.sym} 3350 -380 3 0 {name=lp34 lab=VOUT_L}
C {devices/lab_pin.sym} 3350 -320 1 0 {name=lp35 lab=OUT6_L}
C {devices/lab_pin.sym} 2780 100 0 1 {name=lp36 lab=OUT7_L}
C {devices/vsource.sym} 3440 -350 0 0 {name=VO_L7 value=0 savecurrent=false}
C {devices/lab_pin.sym} 3440 -380 3 0 {name=lp37 lab=VOUT_L}
C {devices/lab_pin.sym} 3440 -320 1 0 {name=lp38 lab=OUT7_L}
C {devices/lab_pin.sym} 2780 140 0 1 {name=lp39 lab=OUT8_L}
C {devices/vsource.sym} 3530 -350 0 0 {name=VO_L8 value=0 savecurrent=false}
C {devices/lab_pin.sym} 3530 -380 3 0 {name=lp40 lab=VOUT_L}
C {devices/lab_pin.sym} 3530 -320 1 0 {name=lp41 lab=OUT8_L}
C {devices/isource.sym} 2500 -350 0 0 {name=IREF_L value="\{2.5u * ${cascode_mirror_l_w} * ${cascode_mirror_l_fingers}\}"}
C {devices/lab_pin.sym} 2500 -380 3 0 {name=lp42 lab=VDD}
C {devices/lab_pin.sym} 2500 -320 1 0 {name=lp43 lab=REF_L}
C {devices/vsource.sym} 2500 -200 0 0 {name=VIN_L value=0 savecurrent=false}
C {devices/lab_pin.sym} 2500 -230 3 0 {name=lp44 lab=REF_L}
C {devices/lab_pin.sym} 2500 -170 1 0 {name=lp45 lab=IN_L}
C {devices/vsource.sym} -450 -150 0 0 {name=VDD value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -450 -180 3 0 {name=lp46 lab=VDD}
C {devices/gnd.sym} -450 -120 0 0 {name=lgv1 lab=GND}
C {devices/vcvs.sym} 100 -500 0 0 {name=EOUT_S value=1}
C {devices/lab_pin.sym} 100 -530 3 0 {name=leS1 lab=VOUT_S}
C {devices/gnd.sym} 100 -470 0 0 {name=leS2 lab=GND}
C {devices/lab_pin.sym} 60 -520 0 0 {name=leS3 lab=IN_S}
C {devices/gnd.sym} 60 -480 0 0 {name=leS4 lab=GND}
C {devices/vcvs.sym} 1300 -500 0 0 {name=EOUT_M value=1}
C {devices/lab_pin.sym} 1300 -530 3 0 {name=leM1 lab=VOUT_M}
C {devices/gnd.sym} 1300 -470 0 0 {name=leM2 lab=GND}
C {devices/lab_pin.sym} 1260 -520 0 0 {name=leM3 lab=IN_M}
C {devices/gnd.sym} 1260 -480 0 0 {name=leM4 lab=GND}
C {devices/vcvs.sym} 2500 -500 0 0 {name=EOUT_L value=1}
C {devices/lab_pin.sym} 2500 -530 3 0 {name=leL1 lab=VOUT_L}
C {devices/gnd.sym} 2500 -470 0 0 {name=leL2 lab=GND}
C {devices/lab_pin.sym} 2460 -520 0 0 {name=leL3 lab=IN_L}
C {devices/gnd.sym} 2460 -480 0 0 {name=leL4 lab=GND}
C {devices/code_shown.sym} -500 400 0 0 {name=MEASURE only_toplevel=true
value=".control
op

* outputs drawn for s, m and l, in that order
compose outputs values 1 1 8
let index = 0

* output furthest from the reference current, for each size
foreach size s m l
  echo cell cascode_mirror_$size
  let count = outputs[index]
  let index = index + 1
  * an unreadable current leaves 0, never the value of another output or size
  let iref = 0
  let iref = i(vin_$size)
  let read = 0
  let ratio_error_pct = 0
  foreach unit 1 2 3 4 5 6 7 8
    if $unit <= count
      let current = 0
      let current = i(vo_$size$unit)
      if current > 0 and iref > 0
        let read = read + 1
        let error = 100 * (current - iref) / iref
        if abs(error) > abs(ratio_error_pct)
          let ratio_error_pct = error
        end
      end
    end
  end

  if read < count
    echo Error: cascode_mirror_$size has an output without current
    set broken
  else
    let input_v = v(in_$size)
    let iref_ua = iref * 1e6
    print ratio_error_pct
    print input_v
    print iref_ua
  end
end

* fail the run if a size lost an output
if $?broken
  quit 1
end
.endc
"}
