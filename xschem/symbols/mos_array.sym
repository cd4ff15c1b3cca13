v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=x1 cell=mos_array_m"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 0 -60 0 {}
L 4 60 -60 80 -60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 60 60 80 60 {}
L 4 -20 80 -20 100 {}
L 4 20 80 20 100 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=G dir=in}
B 5 -22.5 97.5 -17.5 102.5 {name=S dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=D1 dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=D2 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=D3 dir=out}
B 5 77.5 57.5 82.5 62.5 {name=D4 dir=out}
B 5 17.5 97.5 22.5 102.5 {name=VSS dir=inout}
T {@name} -60 -105 0 0 0.2 0.2 {}
T {@cell} -55 -40 0 0 0.25 0.25 {}
T {G} -55 -5 0 0 0.15 0.15 {}
T {D1} 55 -65 0 1 0.15 0.15 {}
T {D2} 55 -25 0 1 0.15 0.15 {}
T {D3} 55 15 0 1 0.15 0.15 {}
T {D4} 55 55 0 1 0.15 0.15 {}
T {S} -20 75 3 1 0.15 0.15 {}
T {VSS} 20 75 3 1 0.15 0.15 {}
