v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -100 -45 -80 -45 {}
B 5 -102.5 -47.5 -97.5 -42.5 {name=INP dir=in}
T {INP} -75 -50 0 0 0.15 0.15 {}
L 4 -100 -15 -80 -15 {}
B 5 -102.5 -17.5 -97.5 -12.5 {name=INN dir=in}
T {INN} -75 -20 0 0 0.15 0.15 {}
L 4 -100 15 -80 15 {}
B 5 -102.5 12.5 -97.5 17.5 {name=CLK dir=in}
T {CLK} -75 10 0 0 0.15 0.15 {}
L 4 -100 45 -80 45 {}
B 5 -102.5 42.5 -97.5 47.5 {name=IBIAS dir=in}
T {IBIAS} -75 40 0 0 0.15 0.15 {}
L 4 80 -45 100 -45 {}
B 5 97.5 -47.5 102.5 -42.5 {name=OUTP dir=out}
T {OUTP} 75 -50 0 1 0.15 0.15 {}
L 4 80 -15 100 -15 {}
B 5 97.5 -17.5 102.5 -12.5 {name=OUTN dir=out}
T {OUTN} 75 -20 0 1 0.15 0.15 {}
L 4 80 15 100 15 {}
B 5 97.5 12.5 102.5 17.5 {name=VDD dir=inout}
T {VDD} 75 10 0 1 0.15 0.15 {}
L 4 80 45 100 45 {}
B 5 97.5 42.5 102.5 47.5 {name=VSS dir=inout}
T {VSS} 75 40 0 1 0.15 0.15 {}
T {@name} -80 -95 0 0 0.2 0.2 {}
T {clocked comparator} -75 75 0 0 0.15 0.15 {}
