v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tap error of resistor_string_s, resistor_string_m and resistor_string_l} -500 -600 0 0 0.5 0.5 {}
T {Each string's low end T0 is held at VDD/2 - 0.4 V and its high end T8 at VDD/2 + 0.4 V by ideal sources,
the 0.8 V span of the flash quantizer's eight 100 mV steps. The taps T1 to T7 are left open. VSS is on ground.
tap_error_pct is the tap furthest from its ideal fraction k/8 of the span between the end ports, signed, in
percent of the span. current_ua is the string current. A size whose ends are not 0.8 V apart within 1 mV,
as when a source is missing, prints no figure, and the run ends with exit status 1.} -500 -550 0 0 0.3 0.3 {}
C {resistor_string.sym} 300 0 0 0 {name=xs cell=resistor_string_s}
C {devices/lab_pin.sym} 380 160 0 1 {name=lp1 lab=T_S0}
C {devices/lab_pin.sym} 380 120 0 1 {name=lp2 lab=T_S1}
C {devices/lab_pin.sym} 380 80 0 1 {name=lp3 lab=T_S2}
C {devices/lab_pin.sym} 380 40 0 1 {name=lp4 lab=T_S3}
C {devices/lab_pin.sym} 380 0 0 1 {name=lp5 lab=T_S4}
C {devices/lab_pin.sym} 380 -40 0 1 {name=lp6 lab=T_S5}
C {devices/lab_pin.sym} 380 -80 0 1 {name=lp7 lab=T_S6}
C {devices/lab_pin.sym} 380 -120 0 1 {name=lp8 lab=T_S7}
C {devices/lab_pin.sym} 380 -160 0 1 {name=lp9 lab=T_S8}
C {devices/gnd.sym} 300 220 0 0 {name=lgs1 lab=GND}
C {devices/vsource.sym} 600 -350 0 0 {name=VHIGH_S value="\{vdd / 2 + 0.4\}" savecurrent=false}
C {devices/lab_pin.sym} 600 -380 3 0 {name=lp10 lab=T_S8}
C {devices/gnd.sym} 600 -320 0 0 {name=lgs2 lab=GND}
C {devices/vsource.sym} 700 -350 0 0 {name=VLOW_S value="\{vdd / 2 - 0.4\}" savecurrent=false}
C {devices/lab_pin.sym} 700 -380 3 0 {name=lp11 lab=T_S0}
C {devices/gnd.sym} 700 -320 0 0 {name=lgs3 lab=GND}
C {resistor_string.sym} 1200 0 0 0 {name=xm cell=resistor_string_m}
C {devices/lab_pin.sym} 1280 160 0 1 {name=lp12 lab=T_M0}
C {devices/lab_pin.sym} 1280 120 0 1 {name=lp13 lab=T_M1}
C {devices/lab_pin.sym} 1280 80 0 1 {name=lp14 lab=T_M2}
C {devices/lab_pin.sym} 1280 40 0 1 {name=lp15 lab=T_M3}
C {devices/lab_pin.sym} 1280 0 0 1 {name=lp16 lab=T_M4}
C {devices/lab_pin.sym} 1280 -40 0 1 {name=lp17 lab=T_M5}
C {devices/lab_pin.sym} 1280 -80 0 1 {name=lp18 lab=T_M6}
C {devices/lab_pin.sym} 1280 -120 0 1 {name=lp19 lab=T_M7}
C {devices/lab_pin.sym} 1280 -160 0 1 {name=lp20 lab=T_M8}
C {devices/gnd.sym} 1200 220 0 0 {name=lgm1 lab=GND}
C {devices/vsource.sym} 1500 -350 0 0 {name=VHIGH_M value="\{vdd / 2 + 0.4\}" savecurrent=false}
C {devices/lab_pin.sym} 1500 -380 3 0 {name=lp21 lab=T_M8}
C {devices/gnd.sym} 1500 -320 0 0 {name=lgm2 lab=GND}
C {devices/vsource.sym} 1600 -350 0 0 {name=VLOW_M value="\{vdd / 2 - 0.4\}" savecurrent=false}
C {devices/lab_pin.sym} 1600 -380 3 0 {name=lp22 lab=T_M0}
C {devices/gnd.sym} 1600 -320 0 0 {name=lgm3 lab=GND}
C {resistor_string.sym} 2100 0 0 0 {name=xl cell=resistor_string_l}
C {devices/lab_pin.sym} 2180 160 0 1 {name=lp23 lab=T_L0}
C {devices/lab_pin.sym} 2180 120 0 1 {name=lp24 lab=T_L1}
C {devices/lab_pin.sym} 2180 80 0 1 {name=lp25 lab=T_L2}
C {devices/lab_pin.sym} 2180 40 0 1 {name=lp26 lab=T_L3}
C {devices/lab_pin.sym} 2180 0 0 1 {name=lp27 lab=T_L4}
C {devices/lab_pin.sym} 2180 -40 0 1 {name=lp28 lab=T_L5}
C {devices/lab_pin.sym} 2180 -80 0 1 {name=lp29 lab=T_L6}
C {devices/lab_pin.sym} 2180 -120 0 1 {name=lp30 lab=T_L7}
C {devices/lab_pin.sym} 2180 -160 0 1 {name=lp31 lab=T_L8}
C {devices/gnd.sym} 2100 220 0 0 {name=lgl1 lab=GND}
C {devices/vsource.sym} 2400 -350 0 0 {name=VHIGH_L value="\{vdd / 2 + 0.4\}" savecurrent=false}
C {devices/lab_pin.sym} 2400 -380 3 0 {name=lp32 lab=T_L8}
C {devices/gnd.sym} 2400 -320 0 0 {name=lgl2 lab=GND}
C {devices/vsource.sym} 2500 -350 0 0 {name=VLOW_L value="\{vdd / 2 - 0.4\}" savecurrent=false}
C {devices/lab_pin.sym} 2500 -380 3 0 {name=lp33 lab=T_L0}
C {devices/gnd.sym} 2500 -320 0 0 {name=lgl3 lab=GND}
C {devices/vsource.sym} -450 -150 0 0 {name=VDD value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -450 -180 3 0 {name=lp34 lab=VDD}
C {devices/gnd.sym} -450 -120 0 0 {name=lgv1 lab=GND}
C {devices/code_shown.sym} -500 400 0 0 {name=MEASURE only_toplevel=true
value=".control
op

* tap furthest from its fraction of the span, for each size
foreach size s m l
  echo cell resistor_string_$size

  * a span that can't be read leaves 0, never the span of another size; the ends must be 0.8 V apart
  set low = 0
  set high = 8
  let span = 0
  let span = v(t_$size$high) - v(t_$size$low)
  if abs(span - 0.8) < 1m
    let tap_error_pct = 0
    let step = 0
    foreach tap 1 2 3 4 5 6 7
      let step = step + 1
      let error = 100 * ((v(t_$size$tap) - v(t_$size$low)) / span - step / 8)
      if abs(error) > abs(tap_error_pct)
        let tap_error_pct = error
      end
    end
    let current_ua = 0
    let current_ua = -i(vhigh_$size) * 1e6
    print tap_error_pct
    print current_ua
  else
    echo Error: resistor_string_$size has no span between its ends
    set broken
  end
end

* fail the run if a size lost its span
if $?broken
  quit 1
end
.endc
"}
