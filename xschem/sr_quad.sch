v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=vddlo}
C {iopin.sym} -600 -770 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -740 0 0 {name=p3 lab=lo_dp}
C {ipin.sym} -600 -710 0 0 {name=p4 lab=lo_dn}
C {iopin.sym} -600 -680 0 0 {name=p5 lab=rf_p}
C {iopin.sym} -600 -650 0 0 {name=p6 lab=rf_n}
C {iopin.sym} -600 -620 0 0 {name=p7 lab=if_qp}
C {iopin.sym} -600 -590 0 0 {name=p8 lab=if_qn}
T {LAST LO STAGE} -300 -900 0 0 0.3 0.3 {}
T {NEUTRALISATION: lo_dn couples into lo_p and lo_dp into lo_n through metal finger capacitors drawn
beside each half (about 60 f each, the last stage's gate-drain capacitance), so the two input edges'
kicks cancel. They are wiring in the extraction and have no element here.} -300 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -750 0 0 {name=MLPAP L=0.15 W=107.5 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -720 0 1 {name=l1 lab=lo_p}
C {lab_pin.sym} -280 -780 0 1 {name=l2 lab=vddlo}
C {lab_pin.sym} -320 -750 0 0 {name=l3 lab=lo_dp}
C {lab_pin.sym} -280 -750 0 1 {name=l4 lab=vddlo}
T {half of P 215 a phase, 5.375 u fingers: rise under 60 ps at ss} -240 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -610 0 0 {name=MLPAN L=0.15 W=42.5 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -640 0 1 {name=l5 lab=lo_p}
C {lab_pin.sym} -280 -580 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -320 -610 0 0 {name=l7 lab=lo_dp}
C {lab_pin.sym} -280 -610 0 1 {name=l8 lab=vss}
T {half of N 85 a phase, 4.25 u fingers: fall near the rise, so the gates switch in balance} -240 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -750 0 0 {name=MLPBP L=0.15 W=107.5 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -720 0 1 {name=l9 lab=lo_p}
C {lab_pin.sym} 20 -780 0 1 {name=l10 lab=vddlo}
C {lab_pin.sym} -20 -750 0 0 {name=l11 lab=lo_dp}
C {lab_pin.sym} 20 -750 0 1 {name=l12 lab=vddlo}
C {sky130_fd_pr/nfet_01v8.sym} 0 -610 0 0 {name=MLPBN L=0.15 W=42.5 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -640 0 1 {name=l13 lab=lo_p}
C {lab_pin.sym} 20 -580 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -20 -610 0 0 {name=l15 lab=lo_dp}
C {lab_pin.sym} 20 -610 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -750 0 0 {name=MLNAP L=0.15 W=107.5 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -720 0 1 {name=l17 lab=lo_n}
C {lab_pin.sym} 320 -780 0 1 {name=l18 lab=vddlo}
C {lab_pin.sym} 280 -750 0 0 {name=l19 lab=lo_dn}
C {lab_pin.sym} 320 -750 0 1 {name=l20 lab=vddlo}
C {sky130_fd_pr/nfet_01v8.sym} 300 -610 0 0 {name=MLNAN L=0.15 W=42.5 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -640 0 1 {name=l21 lab=lo_n}
C {lab_pin.sym} 320 -580 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 280 -610 0 0 {name=l23 lab=lo_dn}
C {lab_pin.sym} 320 -610 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -750 0 0 {name=MLNBP L=0.15 W=107.5 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -720 0 1 {name=l25 lab=lo_n}
C {lab_pin.sym} 620 -780 0 1 {name=l26 lab=vddlo}
C {lab_pin.sym} 580 -750 0 0 {name=l27 lab=lo_dn}
C {lab_pin.sym} 620 -750 0 1 {name=l28 lab=vddlo}
C {sky130_fd_pr/nfet_01v8.sym} 600 -610 0 0 {name=MLNBN L=0.15 W=42.5 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -640 0 1 {name=l29 lab=lo_n}
C {lab_pin.sym} 620 -580 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 580 -610 0 0 {name=l31 lab=lo_dn}
C {lab_pin.sym} 620 -610 0 1 {name=l32 lab=vss}
T {RING SWITCHES} -300 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -250 0 0 {name=MS1 L=0.15 W=80 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -280 0 1 {name=l33 lab=rf_p}
C {lab_pin.sym} -280 -220 0 1 {name=l34 lab=if_qp}
C {lab_pin.sym} -320 -250 0 0 {name=l35 lab=lo_p}
C {lab_pin.sym} -280 -250 0 1 {name=l36 lab=vss}
T {W 80 u: R_on 6 ohm at tt, 2.5 u fingers for gate RC} -240 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MS2 L=0.15 W=80 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l37 lab=rf_n}
C {lab_pin.sym} 20 -220 0 1 {name=l38 lab=if_qn}
C {lab_pin.sym} -20 -250 0 0 {name=l39 lab=lo_p}
C {lab_pin.sym} 20 -250 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=MS3 L=0.15 W=80 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=l41 lab=rf_p}
C {lab_pin.sym} 320 -220 0 1 {name=l42 lab=if_qn}
C {lab_pin.sym} 280 -250 0 0 {name=l43 lab=lo_n}
C {lab_pin.sym} 320 -250 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=MS4 L=0.15 W=80 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l45 lab=rf_n}
C {lab_pin.sym} 620 -220 0 1 {name=l46 lab=if_qp}
C {lab_pin.sym} 580 -250 0 0 {name=l47 lab=lo_n}
C {lab_pin.sym} 620 -250 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MD1 L=0.15 W=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l49 lab=vss}
C {lab_pin.sym} -280 30 0 1 {name=l50 lab=vss}
C {lab_pin.sym} -320 0 0 0 {name=l51 lab=vss}
C {lab_pin.sym} -280 0 0 1 {name=l52 lab=vss}
T {row end dummies, two switch fingers} -240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MD2 L=0.15 W=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l54 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l56 lab=vss}
