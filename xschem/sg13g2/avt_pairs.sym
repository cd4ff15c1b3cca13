v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname finger_w=@finger_w length=@length fingers=@fingers"
template="name=x1 finger_w=1 length=0.5 fingers=1"
}
V {}
S {}
E {}
L 4 -60 -130 60 -130 {}
L 4 60 -130 60 130 {}
L 4 60 130 -60 130 {}
L 4 -60 130 -60 -130 {}
L 4 -80 -105 -60 -105 {}
B 5 -82.5 -107.5 -77.5 -102.5 {name=VDD dir=inout}
T {VDD} -55 -110 0 0 0.15 0.15 {}
L 4 -80 -75 -60 -75 {}
B 5 -82.5 -77.5 -77.5 -72.5 {name=VSS dir=inout}
T {VSS} -55 -80 0 0 0.15 0.15 {}
L 4 -80 -45 -60 -45 {}
B 5 -82.5 -47.5 -77.5 -42.5 {name=MID dir=inout}
T {MID} -55 -50 0 0 0.15 0.15 {}
L 4 -80 -15 -60 -15 {}
B 5 -82.5 -17.5 -77.5 -12.5 {name=GN dir=inout}
T {GN} -55 -20 0 0 0.15 0.15 {}
L 4 -80 15 -60 15 {}
B 5 -82.5 12.5 -77.5 17.5 {name=GP dir=inout}
T {GP} -55 10 0 0 0.15 0.15 {}
L 4 -80 45 -60 45 {}
B 5 -82.5 42.5 -77.5 47.5 {name=DENSN dir=inout}
T {DENSN} -55 40 0 0 0.15 0.15 {}
L 4 -80 75 -60 75 {}
B 5 -82.5 72.5 -77.5 77.5 {name=DENSP dir=inout}
T {DENSP} -55 70 0 0 0.15 0.15 {}
T {@name} -60 -155 0 0 0.2 0.2 {}
T {@finger_w x @fingers / @length} 5 -10 0 0 0.15 0.15 {}
