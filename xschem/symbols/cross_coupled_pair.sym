v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=x1 cell=cross_coupled_pair_m"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=DP dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=DN dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=S dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout}
T {@name} -60 -85 0 0 0.2 0.2 {}
T {@cell} -55 -10 0 0 0.25 0.25 {}
T {DP} -55 -25 0 0 0.15 0.15 {}
T {DN} 55 -25 0 1 0.15 0.15 {}
T {S} -20 55 3 1 0.15 0.15 {}
T {VSS} 20 55 3 1 0.15 0.15 {}
