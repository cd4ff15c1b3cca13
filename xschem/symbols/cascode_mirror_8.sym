v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=x1 cell=cascode_mirror_l"
}
V {}
S {}
E {}
L 4 -60 -200 60 -200 {}
L 4 60 -200 60 200 {}
L 4 60 200 -60 200 {}
L 4 -60 200 -60 -200 {}
L 4 -80 0 -60 0 {}
L 4 0 200 0 220 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
L 4 60 -140 80 -140 {}
B 5 77.5 -142.5 82.5 -137.5 {name=OUT1 dir=out}
L 4 60 -100 80 -100 {}
B 5 77.5 -102.5 82.5 -97.5 {name=OUT2 dir=out}
L 4 60 -60 80 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=OUT3 dir=out}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT4 dir=out}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=OUT5 dir=out}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=OUT6 dir=out}
L 4 60 100 80 100 {}
B 5 77.5 97.5 82.5 102.5 {name=OUT7 dir=out}
L 4 60 140 80 140 {}
B 5 77.5 137.5 82.5 142.5 {name=OUT8 dir=out}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
T {@name} -60 -225 0 0 0.2 0.2 {}
T {@cell} -55 -190 0 0 0.2 0.2 {}
T {IN} -55 -5 0 0 0.15 0.15 {}
T {OUT1} 55 -145 0 1 0.15 0.15 {}
T {OUT2} 55 -105 0 1 0.15 0.15 {}
T {OUT3} 55 -65 0 1 0.15 0.15 {}
T {OUT4} 55 -25 0 1 0.15 0.15 {}
T {OUT5} 55 15 0 1 0.15 0.15 {}
T {OUT6} 55 55 0 1 0.15 0.15 {}
T {OUT7} 55 95 0 1 0.15 0.15 {}
T {OUT8} 55 135 0 1 0.15 0.15 {}
T {VSS} 0 195 3 1 0.15 0.15 {}
