v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=x1 cell=cascode_mirror_m"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 0 -60 0 {}
L 4 0 80 0 100 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT1 dir=out}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@name} -60 -105 0 0 0.2 0.2 {}
T {@cell} -55 -70 0 0 0.2 0.2 {}
T {IN} -55 -5 0 0 0.15 0.15 {}
T {OUT1} 55 -5 0 1 0.15 0.15 {}
T {VSS} 0 75 3 1 0.15 0.15 {}
