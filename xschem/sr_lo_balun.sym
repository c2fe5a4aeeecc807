v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -80 70 -80 {}
L 4 70 -80 70 80 {}
L 4 70 80 -70 80 {}
L 4 -70 80 -70 -80 {}
L 4 -90 -60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 -90 20 -70 20 {}
L 4 -90 40 -70 40 {}
L 4 70 -20 90 -20 {}
L 4 70 20 90 20 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=vdda dir=inout}
B 5 -92.5 -42.5 -87.5 -37.5 {name=vss dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=nbias dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=vcg dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=vcs dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=lo_in dir=in}
B 5 87.5 -22.5 92.5 -17.5 {name=lo_bp dir=out}
B 5 87.5 17.5 92.5 22.5 {name=lo_bn dir=out}
T {@symname} 0 -95 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
T {vdda} -65 -65 0 0 0.15 0.15 {}
T {vss} -65 -45 0 0 0.15 0.15 {}
T {nbias} -65 -25 0 0 0.15 0.15 {}
T {vcg} -65 -5 0 0 0.15 0.15 {}
T {vcs} -65 15 0 0 0.15 0.15 {}
T {lo_in} -65 35 0 0 0.15 0.15 {}
T {lo_bp} 65 -25 0 1 0.15 0.15 {}
T {lo_bn} 65 15 0 1 0.15 0.15 {}
