v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wt=@wt wi=@wi li=@li wl=@wl wx=@wx ll=@ll wr=@wr wrx=@wrx"
template="name=x1 wt=4 wi=2 li=0.13 wl=2 wx=2 ll=0.13 wr=1 wrx=1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -100 -45 -80 -45 {}
B 5 -102.5 -47.5 -97.5 -42.5 {name=PP dir=in}
T {PP} -75 -50 0 0 0.15 0.15 {}
L 4 -100 -15 -80 -15 {}
B 5 -102.5 -17.5 -97.5 -12.5 {name=PN dir=in}
T {PN} -75 -20 0 0 0.15 0.15 {}
L 4 -100 15 -80 15 {}
B 5 -102.5 12.5 -97.5 17.5 {name=CLKI dir=in}
T {CLKI} -75 10 0 0 0.15 0.15 {}
L 4 -100 45 -80 45 {}
B 5 -102.5 42.5 -97.5 47.5 {name=IBIAS dir=in}
T {IBIAS} -75 40 0 0 0.15 0.15 {}
L 4 80 -45 100 -45 {}
B 5 97.5 -47.5 102.5 -42.5 {name=LP dir=out}
T {LP} 75 -50 0 1 0.15 0.15 {}
L 4 80 -15 100 -15 {}
B 5 97.5 -17.5 102.5 -12.5 {name=LN dir=out}
T {LN} 75 -20 0 1 0.15 0.15 {}
L 4 80 15 100 15 {}
B 5 97.5 12.5 102.5 17.5 {name=VDD dir=inout}
T {VDD} 75 10 0 1 0.15 0.15 {}
L 4 80 45 100 45 {}
B 5 97.5 42.5 102.5 47.5 {name=VSS dir=inout}
T {VSS} 75 40 0 1 0.15 0.15 {}
T {@name} -80 -95 0 0 0.2 0.2 {}
T {@symname} -60 75 0 0 0.2 0.2 {}
