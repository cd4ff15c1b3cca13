v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=x1 cell=diff_pair_m"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=DP dir=out}
B 5 77.5 17.5 82.5 22.5 {name=DN dir=out}
B 5 -22.5 77.5 -17.5 82.5 {name=TAIL dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout}
T {@name} -60 -85 0 0 0.2 0.2 {}
T {@cell} -55 -10 0 0 0.25 0.25 {}
T {INP} -55 -25 0 0 0.15 0.15 {}
T {INN} -55 15 0 0 0.15 0.15 {}
T {DP} 55 -25 0 1 0.15 0.15 {}
T {DN} 55 15 0 1 0.15 0.15 {}
T {TAIL} -20 55 3 1 0.15 0.15 {}
T {VSS} 20 55 3 1 0.15 0.15 {}
