v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input-referred noise from the fraction of ones} -400 -560 0 0 0.5 0.5 {}
T {The input ramps from ramp_low to ramp_high over ${decisions} periods, one decision a period. The preamplifier's
input-referred noise is a random current through RNOISE, added to the input, and the latch devices' noise is a random current
into each latch node and each node between the input pair and the latch, gated by CLK so that it acts only while the latch
evaluates. snalt/benches/noise.py sets every density from the preamplifier's .noise and the latch's balanced point, writes
the held decision of each period, and fits the fraction of ones to a Gaussian.} -400 -510 0 0 0.25 0.25 {}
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
C {devices/vsource.sym} -300 100 0 0 {name=VCLK value="PULSE(0 \{vdd\} ${half} ${edge} ${edge} ${high} ${period})" savecurrent=false}
C {devices/lab_pin.sym} -300 70 0 0 {name=l19 lab=CLK}
C {devices/gnd.sym} -300 130 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} -550 300 0 0 {name=VCM value="\{vcm\}" savecurrent=false}
C {devices/lab_pin.sym} -550 270 0 0 {name=lb5 lab=CM}
C {devices/gnd.sym} -550 330 0 0 {name=lb6 lab=GND}
C {devices/vcvs.sym} -400 300 0 0 {name=EINP value=0.5}
C {devices/lab_pin.sym} -400 270 0 0 {name=lb1 lab=INP}
C {devices/lab_pin.sym} -400 330 0 0 {name=lb2 lab=CM}
C {devices/lab_pin.sym} -440 280 0 0 {name=lb7 lab=SUM}
C {devices/gnd.sym} -440 320 0 0 {name=lb8 lab=GND}
C {devices/vcvs.sym} -250 300 0 0 {name=EINN value=-0.5}
C {devices/lab_pin.sym} -250 270 0 0 {name=lb3 lab=INN}
C {devices/lab_pin.sym} -250 330 0 0 {name=lb4 lab=CM}
C {devices/lab_pin.sym} -290 280 0 0 {name=lb9 lab=SUM}
C {devices/gnd.sym} -290 320 0 0 {name=lb10 lab=GND}
C {devices/res.sym} -700 300 0 0 {name=RNOISE value=1}
C {devices/lab_pin.sym} -700 270 0 0 {name=lb11 lab=SUM}
C {devices/lab_pin.sym} -700 330 0 0 {name=lb12 lab=RAMP}
C {devices/code_shown.sym} 200 300 0 0 {name=STIMULUS only_toplevel=true
value=".param vcm=${vcm}
* input ramp, and the preamplifier's input-referred noise added to it as a current through 1 Ohm; linear sources
* drive the inputs, because behavioural ones stop the run on the noise's steps
BRAMP ramp 0 V = ramp_low + (ramp_high - ramp_low) * time / ${ramp_time}
INOISE 0 sum TRRANDOM(2 ${noise_input_step} 0 \{noise_input\} 0)
* latch device noise while CLK is high
BGATE gate 0 V = max(0, min(1, V(clk) / vdd))
INLP 0 nlp TRRANDOM(2 ${noise_step} 0 \{noise_latch\} 0)
RNLP nlp 0 1
BLP 0 xdut.lp I = V(nlp) * V(gate)
INLN 0 nln TRRANDOM(2 ${noise_step} 0 \{noise_latch\} 0)
RNLN nln 0 1
BLN 0 xdut.ln I = V(nln) * V(gate)
INX1 0 nx1 TRRANDOM(2 ${noise_step} 0 \{noise_input_pair\} 0)
RNX1 nx1 0 1
BX1 0 xdut.x2.x1 I = V(nx1) * V(gate)
INX2 0 nx2 TRRANDOM(2 ${noise_step} 0 \{noise_input_pair\} 0)
RNX2 nx2 0 1
BX2 0 xdut.x2.x2 I = V(nx2) * V(gate)"}
C {devices/code_shown.sym} 200 600 0 0 {name=RUN only_toplevel=true
value=".option method=gear reltol=1e-3
.control
save v(outp) v(outn)
tran ${period} ${stop} 0 ${noise_max_step}
linearize v(outp) v(outn)
wrdata ${out} v(outp) v(outn)
.endc"}
