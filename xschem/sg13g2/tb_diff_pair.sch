v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Systematic offset of diff_pair_s, diff_pair_m and diff_pair_l} -500 -480 0 0 0.5 0.5 {}
T {Each pair is biased by an ideal 40 uA tail sink and 20 kOhm loads, so DP and DN sit 0.4 V below VDD
at balance (0.80 V at tt, 0.68 V at ss). The ideal sink holds TAIL wherever the pair puts it.
The inputs sit at a 0.6 V common mode. For each size, INP - INN is swept from -20 mV to 20 mV
in 1 mV steps. Where v(DP) - v(DN) does not cross zero there, the span is widened to 100 mV, 500 mV
and 1.2 V on each side in turn, in 40 steps each, and the last span takes one gate to 0 V and the
other to 1.2 V. The two points about the crossing are then swept in 10 uV steps, after a sweep in
100 steps where they lie more than 2 mV apart.
offset_uv is the INP - INN at which v(DP) = v(DN). A size with no crossing within 1.2 V prints no
figure, and ngspice then ends with exit status 1.} -500 -440 0 0 0.3 0.3 {}
N -190 -120 -220 -120 {lab=VD}
N -190 80 -220 80 {lab=VD}
N 220 -20 190 -20 {lab=INP}
N 220 20 190 20 {lab=INN}
N 380 -20 420 -20 {lab=DP_S}
N 380 20 420 20 {lab=DN_S}
N 280 80 280 120 {lab=TAIL_S}
N 320 80 320 120 {lab=GND}
C {diff_pair.sym} 300 0 0 0 {name=xs cell=diff_pair_s}
C {devices/lab_pin.sym} 190 -20 0 0 {name=ls1 lab=INP}
C {devices/lab_pin.sym} 190 20 0 0 {name=ls2 lab=INN}
C {devices/lab_pin.sym} 420 -20 0 1 {name=ls3 lab=DP_S}
C {devices/lab_pin.sym} 420 20 0 1 {name=ls4 lab=DN_S}
C {devices/lab_pin.sym} 280 120 3 0 {name=ls5 lab=TAIL_S}
C {devices/gnd.sym} 320 120 0 0 {name=ls6 lab=GND}
C {devices/res.sym} 480 -150 0 0 {name=RDP_S value=20k m=1}
C {devices/lab_pin.sym} 480 -180 3 0 {name=ls7 lab=VDD}
C {devices/lab_pin.sym} 480 -120 1 0 {name=ls8 lab=DP_S}
C {devices/res.sym} 560 -150 0 0 {name=RDN_S value=20k m=1}
C {devices/lab_pin.sym} 560 -180 3 0 {name=ls9 lab=VDD}
C {devices/lab_pin.sym} 560 -120 1 0 {name=ls10 lab=DN_S}
C {devices/isource.sym} 200 170 0 0 {name=ITAIL_S value=40u}
C {devices/lab_pin.sym} 200 140 3 0 {name=ls11 lab=TAIL_S}
C {devices/gnd.sym} 200 200 0 0 {name=ls12 lab=GND}
N 920 -20 890 -20 {lab=INP}
N 920 20 890 20 {lab=INN}
N 1080 -20 1120 -20 {lab=DP_M}
N 1080 20 1120 20 {lab=DN_M}
N 980 80 980 120 {lab=TAIL_M}
N 1020 80 1020 120 {lab=GND}
C {diff_pair.sym} 1000 0 0 0 {name=xm cell=diff_pair_m}
C {devices/lab_pin.sym} 890 -20 0 0 {name=lm1 lab=INP}
C {devices/lab_pin.sym} 890 20 0 0 {name=lm2 lab=INN}
C {devices/lab_pin.sym} 1120 -20 0 1 {name=lm3 lab=DP_M}
C {devices/lab_pin.sym} 1120 20 0 1 {name=lm4 lab=DN_M}
C {devices/lab_pin.sym} 980 120 3 0 {name=lm5 lab=TAIL_M}
C {devices/gnd.sym} 1020 120 0 0 {name=lm6 lab=GND}
C {devices/res.sym} 1180 -150 0 0 {name=RDP_M value=20k m=1}
C {devices/lab_pin.sym} 1180 -180 3 0 {name=lm7 lab=VDD}
C {devices/lab_pin.sym} 1180 -120 1 0 {name=lm8 lab=DP_M}
C {devices/res.sym} 1260 -150 0 0 {name=RDN_M value=20k m=1}
C {devices/lab_pin.sym} 1260 -180 3 0 {name=lm9 lab=VDD}
C {devices/lab_pin.sym} 1260 -120 1 0 {name=lm10 lab=DN_M}
C {devices/isource.sym} 900 170 0 0 {name=ITAIL_M value=40u}
C {devices/lab_pin.sym} 900 140 3 0 {name=lm11 lab=TAIL_M}
C {devices/gnd.sym} 900 200 0 0 {name=lm12 lab=GND}
N 1620 -20 1590 -20 {lab=INP}
N 1620 20 1590 20 {lab=INN}
N 1780 -20 1820 -20 {lab=DP_L}
N 1780 20 1820 20 {lab=DN_L}
N 1680 80 1680 120 {lab=TAIL_L}
N 1720 80 1720 120 {lab=GND}
C {diff_pair.sym} 1700 0 0 0 {name=xl cell=diff_pair_l}
C {devices/lab_pin.sym} 1590 -20 0 0 {name=ll1 lab=INP}
C {devices/lab_pin.sym} 1590 20 0 0 {name=ll2 lab=INN}
C {devices/lab_pin.sym} 1820 -20 0 1 {name=ll3 lab=DP_L}
C {devices/lab_pin.sym} 1820 20 0 1 {name=ll4 lab=DN_L}
C {devices/lab_pin.sym} 1680 120 3 0 {name=ll5 lab=TAIL_L}
C {devices/gnd.sym} 1720 120 0 0 {name=ll6 lab=GND}
C {devices/res.sym} 1880 -150 0 0 {name=RDP_L value=20k m=1}
C {devices/lab_pin.sym} 1880 -180 3 0 {name=ll7 lab=VDD}
C {devices/lab_pin.sym} 1880 -120 1 0 {name=ll8 lab=DP_L}
C {devices/res.sym} 1960 -150 0 0 {name=RDN_L value=20k m=1}
C {devices/lab_pin.sym} 1960 -180 3 0 {name=ll9 lab=VDD}
C {devices/lab_pin.sym} 1960 -120 1 0 {name=ll10 lab=DN_L}
C {devices/isource.sym} 1600 170 0 0 {name=ITAIL_L value=40u}
C {devices/lab_pin.sym} 1600 140 3 0 {name=ll11 lab=TAIL_L}
C {devices/gnd.sym} 1600 200 0 0 {name=ll12 lab=GND}
C {devices/vsource.sym} -450 -150 0 0 {name=VDD value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -450 -180 3 0 {name=l1 lab=VDD}
C {devices/gnd.sym} -450 -120 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} -450 150 0 0 {name=VCM value=0.6 savecurrent=false}
C {devices/lab_pin.sym} -450 120 3 0 {name=l3 lab=CM}
C {devices/gnd.sym} -450 180 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -350 150 0 0 {name=VDIFF value=0 savecurrent=false}
C {devices/lab_pin.sym} -350 120 3 0 {name=l5 lab=VD}
C {devices/gnd.sym} -350 180 0 0 {name=l6 lab=GND}
C {devices/vcvs.sym} -150 -100 0 0 {name=EINP value=0.5}
C {devices/lab_pin.sym} -150 -130 3 0 {name=l7 lab=INP}
C {devices/lab_pin.sym} -150 -70 1 0 {name=l8 lab=CM}
C {devices/lab_pin.sym} -220 -120 0 0 {name=l9 lab=VD}
C {devices/gnd.sym} -190 -80 0 0 {name=l10 lab=GND}
C {devices/vcvs.sym} -150 100 0 0 {name=EINN value=-0.5}
C {devices/lab_pin.sym} -150 70 3 0 {name=l11 lab=INN}
C {devices/lab_pin.sym} -150 130 1 0 {name=l12 lab=CM}
C {devices/lab_pin.sym} -220 80 0 0 {name=l13 lab=VD}
C {devices/gnd.sym} -190 120 0 0 {name=l14 lab=GND}
C {devices/code_shown.sym} -500 300 0 0 {name=SWEEP only_toplevel=true
value=".control
foreach size s m l
  echo cell diff_pair_$size
  unset found

  * widen the span until out crosses zero
  foreach half 20m 100m 500m 1.2
    let step = $half / 20
    dc VDIFF -$half $half $&step
    let out = v(dp_$size) - v(dn_$size)
    let before = mean(out * out[0] gt 0) * length(out)
    if before > 0 and before < length(out)
      set found
      break
    end
  end

  if $?found
    * bracket the crossing
    let low = v(vd)[before - 1]
    let high = v(vd)[before]

    * narrow a wide bracket in 100 steps
    * Each window reaches one step past its bracket, because $& rounds its ends to six digits.
    if high - low > 2m
      let step = (high - low) / 100
      let low = low - step
      let high = high + step
      dc VDIFF $&low $&high $&step
      let out = v(dp_$size) - v(dn_$size)
      let before = mean(out * out[0] gt 0) * length(out)
      let low = v(vd)[before - 1]
      let high = v(vd)[before]
    end

    * sweep the bracket in 10 uV steps, from 25 uV outside it, so that no point of the coarse grid is a point
    * of this one and the crossing never falls in the first step, where meas misses it
    let low = low - 25u
    let high = high + 25u
    dc VDIFF $&low $&high 10u
    let out = v(dp_$size) - v(dn_$size)
    meas dc balance_$size when out=0
    let offset_uv = balance_$size * 1e6
    print offset_uv
  else
    * let ngspice report the missing crossing
    meas dc balance_$size when out=0
    set missed
  end
end

* fail the run if a size has no crossing
* A failed measure alone does not void a signoff run, so the exit status must.
if $?missed
  quit 1
end
.endc
"}
