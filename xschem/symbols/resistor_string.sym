v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=x1 cell=resistor_string_m"
}
V {}
S {}
E {}
L 4 -60 -200 60 -200 {}
L 4 60 -200 60 200 {}
L 4 60 200 -60 200 {}
L 4 -60 200 -60 -200 {}
L 4 60 160 80 160 {}
B 5 77.5 157.5 82.5 162.5 {name=T0 dir=inout}
L 4 60 120 80 120 {}
B 5 77.5 117.5 82.5 122.5 {name=T1 dir=inout}
L 4 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=T2 dir=inout}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=T3 dir=inout}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=T4 dir=inout}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=T5 dir=inout}
L 4 60 -80 80 -80 {}
B 5 77.5 -82.5 82.5 -77.5 {name=T6 dir=inout}
L 4 60 -120 80 -120 {}
B 5 77.5 -122.5 82.5 -117.5 {name=T7 dir=inout}
L 4 60 -160 80 -160 {}
B 5 77.5 -162.5 82.5 -157.5 {name=T8 dir=inout}
L 4 0 200 0 220 {}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
T {@name} -60 -225 0 0 0.2 0.2 {}
T {@cell} -55 -10 0 0 0.2 0.2 {}
T {T0} 55 155 0 1 0.15 0.15 {}
T {T1} 55 115 0 1 0.15 0.15 {}
T {T2} 55 75 0 1 0.15 0.15 {}
T {T3} 55 35 0 1 0.15 0.15 {}
T {T4} 55 -5 0 1 0.15 0.15 {}
T {T5} 55 -45 0 1 0.15 0.15 {}
T {T6} 55 -85 0 1 0.15 0.15 {}
T {T7} 55 -125 0 1 0.15 0.15 {}
T {T8} 55 -165 0 1 0.15 0.15 {}
T {VSS} 0 195 3 1 0.15 0.15 {}
