v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 110 {}
L 4 80 110 -80 110 {}
L 4 -80 110 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 -100 90 -80 90 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vdda dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vss dir=inout}
B 5 -102.5 67.5 -97.5 72.5 {name=enable dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=disable dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=nbias dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=vcm_if dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=if_qp dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=if_qn dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=if_p dir=out}
B 5 97.5 7.5 102.5 12.5 {name=if_n dir=out}
T {@symname} 0 -85 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 115 0 0 0.2 0.2 {hcenter=true}
T {vdda} -75 -55 0 0 0.15 0.15 {}
T {vss} -75 -35 0 0 0.15 0.15 {}
T {nbias} -75 -15 0 0 0.15 0.15 {}
T {vcm_if} -75 5 0 0 0.15 0.15 {}
T {if_qp} -75 25 0 0 0.15 0.15 {}
T {if_qn} -75 45 0 0 0.15 0.15 {}
T {enable} -75 65 0 0 0.15 0.15 {}
T {disable} -75 85 0 0 0.15 0.15 {}
T {if_p} 75 -15 0 1 0.15 0.15 {}
T {if_n} 75 5 0 1 0.15 0.15 {}
