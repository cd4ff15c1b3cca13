v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {${title}} -400 -560 0 0 0.5 0.5 {}
T {The comparator is clocked at a period of ${period}, CLK rising at the middle of each period with ${edge} edges.
The latch alone, held in evaluation with CLK high and both inputs at cm_pre, the preamplifier's output common mode at the
corner, which the run's header sets. With mismatch off the operating point is the latch's balanced point, where LP and LN
sit together. The run prints the operating point of every device on LN that the regeneration time constant depends on:
${devices}.} -400 -510 0 0 0.25 0.25 {}
C {latch.sym} 300 0 0 0 {name=x1}
C {devices/lab_pin.sym} 200 -45 0 0 {name=l1 lab=PP}
C {devices/lab_pin.sym} 200 -15 0 0 {name=l2 lab=PN}
C {bias_reference.sym} 100 200 0 0 {name=xbias}
C {devices/lab_pin.sym} 100 140 0 0 {name=l27 lab=IBIAS}
C {devices/gnd.sym} 100 260 0 0 {name=l28 lab=GND}
C {devices/lab_pin.sym} 200 15 0 0 {name=l3 lab=CLK}
C {devices/lab_pin.sym} 200 45 0 0 {name=l4 lab=IBIAS}
C {devices/lab_pin.sym} 400 -45 0 1 {name=l5 lab=OUTP}
C {devices/lab_pin.sym} 400 -15 0 1 {name=l6 lab=OUTN}
C {devices/lab_pin.sym} 400 15 0 1 {name=l7 lab=VDD}
C {devices/gnd.sym} 400 45 0 0 {name=l8 lab=GND}
C {devices/capa.sym} 600 -20 0 0 {name=CP value=${cload}}
C {devices/lab_pin.sym} 600 -50 0 1 {name=l9 lab=OUTP}
C {devices/gnd.sym} 600 10 0 0 {name=l10 lab=GND}
C {devices/capa.sym} 700 -20 0 0 {name=CN value=${cload}}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l11 lab=OUTN}
C {devices/gnd.sym} 700 10 0 0 {name=l12 lab=GND}
C {devices/vsource.sym} -300 -200 0 0 {name=VDD value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -300 -230 0 0 {name=l13 lab=VDD}
C {devices/gnd.sym} -300 -170 0 0 {name=l14 lab=GND}
C {devices/vsource.sym} -150 -200 0 0 {name=VIBIAS value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -150 -230 0 0 {name=l15 lab=VIB}
C {devices/gnd.sym} -150 -170 0 0 {name=l16 lab=GND}
C {devices/isource.sym} 0 -200 0 0 {name=IBIAS value=10u}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l17 lab=VIB}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l18 lab=IBIAS}
C {devices/vsource.sym} -300 100 0 0 {name=VCLK value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -300 70 0 0 {name=l19 lab=CLK}
C {devices/gnd.sym} -300 130 0 0 {name=l20 lab=GND}
C {devices/bsource.sym} -400 300 0 0 {name=BPP VAR=V FUNC="cm_pre"}
C {devices/lab_pin.sym} -400 270 0 0 {name=lb1 lab=PP}
C {devices/gnd.sym} -400 330 0 0 {name=lb2 lab=GND}
C {devices/bsource.sym} -250 300 0 0 {name=BPN VAR=V FUNC="cm_pre"}
C {devices/lab_pin.sym} -250 270 0 0 {name=lb3 lab=PN}
C {devices/gnd.sym} -250 330 0 0 {name=lb4 lab=GND}
C {devices/code_shown.sym} 200 450 0 0 {name=RUN only_toplevel=true
value=".control
save all ${saves}
op
${prints}
let balance_lp_v = v(x1.lp)
let balance_ln_v = v(x1.ln)
echo balance_lp_v = $&balance_lp_v
echo balance_ln_v = $&balance_ln_v
.endc"}
