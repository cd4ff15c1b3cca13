v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {${title}} -400 -560 0 0 0.5 0.5 {}
T {The comparator is clocked at a period of ${period}, CLK rising at the middle of each period with ${edge} edges.
The latch alone, without the preamplifier: PP and PN sit at cm_pre, the preamplifier's output common mode at the corner,
which the run's header sets, plus and minus half of X. IBIAS feeds the same reference diode as in the comparator.
A successive-approximation search of X, one transient of 1.5 periods from a fresh operating point for each step, so that
no decision leaves a memory, finds the X at which the decision turns from OUTN to OUTP: the latch's own offset, printed
as latch_offset_mv. latch_clipped is 1 when the search ended within one step of its range, where the figure is only a bound.} -400 -510 0 0 0.25 0.25 {}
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
C {devices/vsource.sym} -300 100 0 0 {name=VCLK value="PULSE(0 \{vdd\} ${half} ${edge} ${edge} ${high} ${period})" savecurrent=false}
C {devices/lab_pin.sym} -300 70 0 0 {name=l19 lab=CLK}
C {devices/gnd.sym} -300 130 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} -150 100 0 0 {name=VX value=0 savecurrent=false}
C {devices/lab_pin.sym} -150 70 0 0 {name=l21 lab=X}
C {devices/gnd.sym} -150 130 0 0 {name=l22 lab=GND}
C {devices/bsource.sym} -400 300 0 0 {name=BPP VAR=V FUNC="cm_pre + V(X) / 2"}
C {devices/lab_pin.sym} -400 270 0 0 {name=lb1 lab=PP}
C {devices/gnd.sym} -400 330 0 0 {name=lb2 lab=GND}
C {devices/bsource.sym} -250 300 0 0 {name=BPN VAR=V FUNC="cm_pre - V(X) / 2"}
C {devices/lab_pin.sym} -250 270 0 0 {name=lb3 lab=PN}
C {devices/gnd.sym} -250 330 0 0 {name=lb4 lab=GND}
C {devices/code_shown.sym} 200 450 0 0 {name=RUN only_toplevel=true
value=".option method=gear reltol=1e-4
.control
let low = -${offset_range}
let high = ${offset_range}
let step = 0
while step < ${offset_steps}
  let middle = (low + high) / 2
  alter vx dc = middle
  tran 1p ${offset_stop} 0 ${max_step}
  meas tran held_p find v(outp) at=${offset_read}
  meas tran held_n find v(outn) at=${offset_read}
  if held_p > held_n
    setplot const
    let high = middle
  else
    setplot const
    let low = middle
  end
  destroy all
  let step = step + 1
end
let latch_offset_mv = (low + high) / 2 * 1e3
let latch_clipped = abs(latch_offset_mv) gt (${offset_range} * 1e3 - (high - low) * 1e3)
echo latch_offset_mv = $&latch_offset_mv
echo latch_clipped = $&latch_clipped
.endc"}
