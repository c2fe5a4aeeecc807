v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -100 {}
L 4 -80 -80 -100 -80 {}
L 4 -80 -40 -100 -40 {}
L 4 -80 0 -100 0 {}
L 4 -80 40 -100 40 {}
L 4 -80 80 -100 80 {}
L 4 -80 120 -100 120 {}
L 4 -80 160 -100 160 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vddlo dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vss dir=inout}
B 5 -102.5 117.5 -97.5 122.5 {name=enable dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=disable dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=nbias dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=lo_bp dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=lo_bn dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=lo_dp dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=lo_dn dir=out}
T {vddlo} -75 -85 0 0 0.15 0.15 {}
T {vss} -75 -45 0 0 0.15 0.15 {}
T {nbias} -75 -5 0 0 0.15 0.15 {}
T {lo_bp} -75 35 0 0 0.15 0.15 {}
T {lo_bn} -75 75 0 0 0.15 0.15 {}
T {enable} -75 115 0 0 0.15 0.15 {}
T {disable} -75 155 0 0 0.15 0.15 {}
T {lo_dp} 75 -85 0 1 0.15 0.15 {}
T {lo_dn} 75 -45 0 1 0.15 0.15 {}
T {@symname} 0 -115 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 185 0 0 0.2 0.2 {hcenter=true}
