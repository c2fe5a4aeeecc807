v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -80 -60 -100 -60 {}
L 4 -80 -20 -100 -20 {}
L 4 -80 20 -100 20 {}
L 4 -80 60 -100 60 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vddlo dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vss dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=lo_dp dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=lo_dn dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=rf_p dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=rf_n dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=if_qp dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=if_qn dir=inout}
T {vddlo} -75 -65 0 0 0.15 0.15 {}
T {vss} -75 -25 0 0 0.15 0.15 {}
T {lo_dp} -75 15 0 0 0.15 0.15 {}
T {lo_dn} -75 55 0 0 0.15 0.15 {}
T {rf_p} 75 -65 0 1 0.15 0.15 {}
T {rf_n} 75 -25 0 1 0.15 0.15 {}
T {if_qp} 75 15 0 1 0.15 0.15 {}
T {if_qn} 75 55 0 1 0.15 0.15 {}
T {@symname} 0 -95 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
