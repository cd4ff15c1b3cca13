v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Decision time against overdrive} -400 -560 0 0 0.5 0.5 {}
T {Each run starts from reset with the input D held, and the latch evaluates once. A trip search of ${steps} such runs
over +-${range} comes first, and each overdrive is then applied below and above the trip point that it found, from 10 mV
down in steps of a factor of sqrt(10). snalt/benches/clocked.py fits the time until LP and LN are VDD/2 apart against
ln(overdrive) and prints its slope as tau. Each output carries ${cload}.} -400 -510 0 0 0.25 0.25 {}
C {comparator.sym} 300 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 200 -45 0 0 {name=l1 lab=INP}
C {devices/lab_pin.sym} 200 -15 0 0 {name=l2 lab=INN}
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
C {devices/vsource.sym} -300 100 0 0 {name=VCLK value="PULSE(0 \{vdd\} ${delay} ${edge} ${edge} ${high} ${period})" savecurrent=false}
C {devices/lab_pin.sym} -300 70 0 0 {name=l19 lab=CLK}
C {devices/gnd.sym} -300 130 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} -150 100 0 0 {name=VD value=0 savecurrent=false}
C {devices/lab_pin.sym} -150 70 0 0 {name=l21 lab=D}
C {devices/gnd.sym} -150 130 0 0 {name=l22 lab=GND}
C {devices/bsource.sym} -400 300 0 0 {name=BINP VAR=V FUNC="vcm + V(D) / 2"}
C {devices/lab_pin.sym} -400 270 0 0 {name=lb1 lab=INP}
C {devices/gnd.sym} -400 330 0 0 {name=lb2 lab=GND}
C {devices/bsource.sym} -250 300 0 0 {name=BINN VAR=V FUNC="vcm - V(D) / 2"}
C {devices/lab_pin.sym} -250 270 0 0 {name=lb3 lab=INN}
C {devices/gnd.sym} -250 330 0 0 {name=lb4 lab=GND}
C {devices/code_shown.sym} 200 300 0 0 {name=STIMULUS only_toplevel=true
value=".param vcm=${vcm}"}
C {devices/code_shown.sym} 200 600 0 0 {name=RUN only_toplevel=true
value=".option method=gear reltol=1e-4
.control
save v(clk) v(outp) v(outn) v(xdut.lp) v(xdut.ln) v(d)
* search the trip point, lowering the input after each decision above it
let level = 0
let step = ${first_step}
repeat ${steps}
alter vd dc = level
tran 1p ${stop} 0 ${max_step}
let last = length(time) - 1
if v(xdut.lp)[last] > v(xdut.ln)[last]
let level = level - step
else
let level = level + step
end
let step = step / 2
destroy all
end
* apply each overdrive about the trip point
let trip = level
${runs}
.endc"}
