v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn1=@wn1 wp1=@wp1 wn2=@wn2 wp2=@wp2"
template="name=x1 wn1=1 wp1=2 wn2=2 wp2=4"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 -100 -15 -80 -15 {}
B 5 -102.5 -17.5 -97.5 -12.5 {name=CLK dir=in}
T {CLK} -75 -20 0 0 0.15 0.15 {}
L 4 80 -15 100 -15 {}
B 5 97.5 -17.5 102.5 -12.5 {name=CLKI dir=out}
T {CLKI} 75 -20 0 1 0.15 0.15 {}
L 4 -100 15 -80 15 {}
B 5 -102.5 12.5 -97.5 17.5 {name=VDD dir=inout}
T {VDD} -75 10 0 0 0.15 0.15 {}
L 4 80 15 100 15 {}
B 5 97.5 12.5 102.5 17.5 {name=VSS dir=inout}
T {VSS} 75 10 0 1 0.15 0.15 {}
T {@name} -80 -65 0 0 0.2 0.2 {}
T {@symname} -60 45 0 0 0.2 0.2 {}
