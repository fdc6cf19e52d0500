v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
L 4 100 -60 120 -60 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=inp dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inn dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=strobe dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=trim4 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=trim3 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=trim2 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=trim1 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=trim0 dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=decision dir=out}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {inp} -95 -105 0 0 0.2 0.2 {}
T {inn} -95 -65 0 0 0.2 0.2 {}
T {strobe} -95 -25 0 0 0.2 0.2 {}
T {trim4} -95 15 0 0 0.2 0.2 {}
T {trim3} -95 35 0 0 0.2 0.2 {}
T {trim2} -95 55 0 0 0.2 0.2 {}
T {trim1} -95 75 0 0 0.2 0.2 {}
T {trim0} -95 95 0 0 0.2 0.2 {}
T {decision} 95 -65 0 1 0.2 0.2 {}
T {vdd} 5 -135 0 0 0.2 0.2 {}
T {vss} 5 120 0 0 0.2 0.2 {}
T {@name} 105 -160 0 0 0.2 0.2 {}
T {@symname} -80 -165 0 0 0.2 0.2 {}
