v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 240 {}
L 4 60 240 -60 240 {}
L 4 -60 240 -60 -20 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=vdd dir=inout}
T {vdd} 55 -6 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
T {vss} 55 14 0 1 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=pd dir=in}
T {pd} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vbn dir=in}
T {vbn} -55 14 0 0 0.2 0.2 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=gp dir=inout}
T {gp} 55 34 0 1 0.2 0.2 {}
L 4 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=rtop dir=inout}
T {rtop} 55 54 0 1 0.2 0.2 {}
L 4 80 80 60 80 {}
B 5 77.5 77.5 82.5 82.5 {name=src0 dir=inout}
T {src0} 55 74 0 1 0.2 0.2 {}
L 4 80 100 60 100 {}
B 5 77.5 97.5 82.5 102.5 {name=src1 dir=inout}
T {src1} 55 94 0 1 0.2 0.2 {}
L 4 80 120 60 120 {}
B 5 77.5 117.5 82.5 122.5 {name=src2 dir=inout}
T {src2} 55 114 0 1 0.2 0.2 {}
L 4 80 140 60 140 {}
B 5 77.5 137.5 82.5 142.5 {name=src3 dir=inout}
T {src3} 55 134 0 1 0.2 0.2 {}
L 4 80 160 60 160 {}
B 5 77.5 157.5 82.5 162.5 {name=snk0 dir=inout}
T {snk0} 55 154 0 1 0.2 0.2 {}
L 4 80 180 60 180 {}
B 5 77.5 177.5 82.5 182.5 {name=snk1 dir=inout}
T {snk1} 55 174 0 1 0.2 0.2 {}
L 4 80 200 60 200 {}
B 5 77.5 197.5 82.5 202.5 {name=snk2 dir=inout}
T {snk2} 55 194 0 1 0.2 0.2 {}
L 4 80 220 60 220 {}
B 5 77.5 217.5 82.5 222.5 {name=snk3 dir=inout}
T {snk3} 55 214 0 1 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=en_src0 dir=in}
T {en_src0} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=en_src1 dir=in}
T {en_src1} -55 74 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=en_src2 dir=in}
T {en_src2} -55 94 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=en_src3 dir=in}
T {en_src3} -55 114 0 0 0.2 0.2 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=en_snk0 dir=in}
T {en_snk0} -55 134 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=en_snk1 dir=in}
T {en_snk1} -55 154 0 0 0.2 0.2 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=en_snk2 dir=in}
T {en_snk2} -55 174 0 0 0.2 0.2 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=en_snk3 dir=in}
T {en_snk3} -55 194 0 0 0.2 0.2 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} -60 245 0 0 0.2 0.2 {}
