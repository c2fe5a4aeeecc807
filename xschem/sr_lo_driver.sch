v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=vddlo}
C {iopin.sym} -600 -770 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -740 0 0 {name=p3 lab=nbias}
C {ipin.sym} -600 -710 0 0 {name=p4 lab=lo_bp}
C {ipin.sym} -600 -680 0 0 {name=p5 lab=lo_bn}
C {opin.sym} -600 -650 0 0 {name=p6 lab=lo_dp}
C {opin.sym} -600 -620 0 0 {name=p7 lab=lo_dn}
C {ipin.sym} -600 -590 0 0 {name=p8 lab=enable}
C {ipin.sym} -600 -560 0 0 {name=p9 lab=disable}
T {BIAS} -600 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -500 0 0 {name=MB1 L=1 W=5 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -530 0 1 {name=l1 lab=bias_p}
C {lab_pin.sym} -480 -470 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -520 -500 0 0 {name=l3 lab=nbias}
C {lab_pin.sym} -480 -500 0 1 {name=l4 lab=vss}
T {W 5 L 1 x2: two nbias units, 50 u} -440 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -300 0 0 {name=MB2 L=1 W=5 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -270 0 1 {name=l5 lab=bias_p}
C {lab_pin.sym} -480 -330 0 1 {name=l6 lab=vddlo}
C {lab_pin.sym} -520 -300 0 0 {name=l7 lab=bias_p}
C {lab_pin.sym} -480 -300 0 1 {name=l8 lab=vddlo}
T {PMOS turn keeps LO ripple off nbias} -440 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -100 0 0 {name=MB3 L=1 W=5 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -70 0 1 {name=l9 lab=tail_gate}
C {lab_pin.sym} -480 -130 0 1 {name=l10 lab=vddlo}
C {lab_pin.sym} -520 -100 0 0 {name=l11 lab=bias_p}
C {lab_pin.sym} -480 -100 0 1 {name=l12 lab=vddlo}
T {1:1, 50 u} -440 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 100 0 0 {name=MB4 L=0.5 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 70 0 1 {name=l13 lab=tail_gate}
C {lab_pin.sym} -480 130 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -520 100 0 0 {name=l15 lab=tail_gate}
C {lab_pin.sym} -480 100 0 1 {name=l16 lab=vss}
T {one tail finger, 50 u} -440 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 300 0 0 {name=MT L=0.5 W=150 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 270 0 1 {name=l17 lab=tail}
C {lab_pin.sym} -480 330 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -520 300 0 0 {name=l19 lab=tail_gate}
C {lab_pin.sym} -480 300 0 1 {name=l20 lab=vss}
T {30 fingers of MB4: 1.5 m at tt, so that RL can drop its time constant at 1615 MHz} -440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 500 0 0 {name=CB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} -500 470 0 1 {name=l21 lab=tail_gate}
C {lab_pin.sym} -500 530 0 1 {name=l22 lab=vss}
T {tail gate filter} -460 490 0 0 0.2 0.2 {}
T {LIMITER} 0 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -700 0 0 {name=RL1 W=1 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -730 0 1 {name=l23 lab=vddlo}
C {lab_pin.sym} 0 -670 0 1 {name=l24 lab=limit_n}
C {lab_pin.sym} -20 -700 0 0 {name=l25 lab=vss}
T {L 2 with 1.5 m: the swing of L 3 at 1 m, at 1.5 times the bandwidth (duty 47/53% at 1615 MHz ss_cold, against 41/61% with L 3)} 40 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 -700 0 0 {name=RL2 W=1 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 -730 0 1 {name=l26 lab=vddlo}
C {lab_pin.sym} 250 -670 0 1 {name=l27 lab=limit_p}
C {lab_pin.sym} 230 -700 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=M1 L=0.15 W=30 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l29 lab=limit_n}
C {lab_pin.sym} 20 -420 0 1 {name=l30 lab=tail}
C {lab_pin.sym} -20 -450 0 0 {name=l31 lab=lo_bp}
C {lab_pin.sym} 20 -450 0 1 {name=l32 lab=vss}
T {W 30 u: low Vgs keeps the tail out of triode at ss} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -450 0 0 {name=M2 L=0.15 W=30 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -480 0 1 {name=l33 lab=limit_p}
C {lab_pin.sym} 270 -420 0 1 {name=l34 lab=tail}
C {lab_pin.sym} 230 -450 0 0 {name=l35 lab=lo_bn}
C {lab_pin.sym} 270 -450 0 1 {name=l36 lab=vss}
T {AC COUPLING AND SLICE BIAS} 0 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=CC1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 1 {name=l37 lab=slice_p}
C {lab_pin.sym} 0 -70 0 1 {name=l38 lab=limit_p}
T {200 f for the wider slicer} 40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -100 0 0 {name=CC2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 250 -130 0 1 {name=l39 lab=slice_n}
C {lab_pin.sym} 250 -70 0 1 {name=l40 lab=limit_n}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=RB1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 1 {name=l41 lab=rb_p}
C {lab_pin.sym} 0 130 0 1 {name=l42 lab=slice_p}
C {lab_pin.sym} -20 100 0 0 {name=l43 lab=vss}
T {40 k from trip replica} 40 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 100 0 0 {name=RB2 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 70 0 1 {name=l44 lab=rb_n}
C {lab_pin.sym} 250 130 0 1 {name=l45 lab=slice_n}
C {lab_pin.sym} 230 100 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MRP L=0.15 W=11.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l47 lab=trip}
C {lab_pin.sym} 20 270 0 1 {name=l48 lab=vddlo}
C {lab_pin.sym} -20 300 0 0 {name=l49 lab=trip}
C {lab_pin.sym} 20 300 0 1 {name=l50 lab=vddlo}
T {one finger of the first inverter, so its trip} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MRN L=0.15 W=4.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=trip}
C {lab_pin.sym} 20 530 0 1 {name=l52 lab=trip_s}
C {lab_pin.sym} -20 500 0 0 {name=l53 lab=trip}
C {lab_pin.sym} 20 500 0 1 {name=l54 lab=vss}
T {N W 4.6: the first inverter's finger (4.5) plus 2% against the drop across MRS; trip 2.6 mV over the unswitched replica at tt, 3.9 mV at W 4.5} 60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 400 0 0 {name=CR model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 250 370 0 1 {name=l55 lab=trip}
C {lab_pin.sym} 250 430 0 1 {name=l56 lab=vss}
T {trip decoupling} 290 390 0 0 0.2 0.2 {}
T {CHAINS} 600 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -750 0 0 {name=MI1AP L=0.15 W=22.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -720 0 1 {name=l57 lab=chain_p1}
C {lab_pin.sym} 620 -780 0 1 {name=l58 lab=vddlo}
C {lab_pin.sym} 580 -750 0 0 {name=l59 lab=slice_p}
C {lab_pin.sym} 620 -750 0 1 {name=l60 lab=vddlo}
T {N 9 u P 22.5 u: P/N 2.5 for ss_cold edges} 660 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -610 0 0 {name=MI1AN L=0.15 W=9 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -640 0 1 {name=l61 lab=chain_p1}
C {lab_pin.sym} 620 -580 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 580 -610 0 0 {name=l63 lab=slice_p}
C {lab_pin.sym} 620 -610 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MI1BP L=0.15 W=22.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l65 lab=chain_n1}
C {lab_pin.sym} 620 -430 0 1 {name=l66 lab=vddlo}
C {lab_pin.sym} 580 -400 0 0 {name=l67 lab=slice_n}
C {lab_pin.sym} 620 -400 0 1 {name=l68 lab=vddlo}
C {sky130_fd_pr/nfet_01v8.sym} 600 -260 0 0 {name=MI1BN L=0.15 W=9 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -290 0 1 {name=l69 lab=chain_n1}
C {lab_pin.sym} 620 -230 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 580 -260 0 0 {name=l71 lab=slice_n}
C {lab_pin.sym} 620 -260 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -50 0 0 {name=MX1AP L=0.15 W=5.625 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -20 0 1 {name=l73 lab=chain_n1}
C {lab_pin.sym} 620 -80 0 1 {name=l74 lab=vddlo}
C {lab_pin.sym} 580 -50 0 0 {name=l75 lab=chain_p1}
C {lab_pin.sym} 620 -50 0 1 {name=l76 lab=vddlo}
T {quarter of the stage} 660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 90 0 0 {name=MX1AN L=0.15 W=2.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 60 0 1 {name=l77 lab=chain_n1}
C {lab_pin.sym} 620 120 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 580 90 0 0 {name=l79 lab=chain_p1}
C {lab_pin.sym} 620 90 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MX1BP L=0.15 W=5.625 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l81 lab=chain_p1}
C {lab_pin.sym} 620 270 0 1 {name=l82 lab=vddlo}
C {lab_pin.sym} 580 300 0 0 {name=l83 lab=chain_n1}
C {lab_pin.sym} 620 300 0 1 {name=l84 lab=vddlo}
C {sky130_fd_pr/nfet_01v8.sym} 600 440 0 0 {name=MX1BN L=0.15 W=2.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l85 lab=chain_p1}
C {lab_pin.sym} 620 470 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 580 440 0 0 {name=l87 lab=chain_n1}
C {lab_pin.sym} 620 440 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -750 0 0 {name=MI2AP L=0.15 W=26.4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -720 0 1 {name=l89 lab=chain_p2}
C {lab_pin.sym} 1070 -780 0 1 {name=l90 lab=vddlo}
C {lab_pin.sym} 1030 -750 0 0 {name=l91 lab=chain_p1}
C {lab_pin.sym} 1070 -750 0 1 {name=l92 lab=vddlo}
T {N 12 u P 26.4 u: taper 1.3 from slicer} 1110 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -610 0 0 {name=MI2AN L=0.15 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -640 0 1 {name=l93 lab=chain_p2}
C {lab_pin.sym} 1070 -580 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1030 -610 0 0 {name=l95 lab=chain_p1}
C {lab_pin.sym} 1070 -610 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -400 0 0 {name=MI2BP L=0.15 W=26.4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -370 0 1 {name=l97 lab=chain_n2}
C {lab_pin.sym} 1070 -430 0 1 {name=l98 lab=vddlo}
C {lab_pin.sym} 1030 -400 0 0 {name=l99 lab=chain_n1}
C {lab_pin.sym} 1070 -400 0 1 {name=l100 lab=vddlo}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -260 0 0 {name=MI2BN L=0.15 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -290 0 1 {name=l101 lab=chain_n2}
C {lab_pin.sym} 1070 -230 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1030 -260 0 0 {name=l103 lab=chain_n1}
C {lab_pin.sym} 1070 -260 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -50 0 0 {name=MX2AP L=0.15 W=6.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -20 0 1 {name=l105 lab=chain_n2}
C {lab_pin.sym} 1070 -80 0 1 {name=l106 lab=vddlo}
C {lab_pin.sym} 1030 -50 0 0 {name=l107 lab=chain_p2}
C {lab_pin.sym} 1070 -50 0 1 {name=l108 lab=vddlo}
T {quarter of the stage} 1110 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 90 0 0 {name=MX2AN L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 60 0 1 {name=l109 lab=chain_n2}
C {lab_pin.sym} 1070 120 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1030 90 0 0 {name=l111 lab=chain_p2}
C {lab_pin.sym} 1070 90 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1050 300 0 0 {name=MX2BP L=0.15 W=6.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 330 0 1 {name=l113 lab=chain_p2}
C {lab_pin.sym} 1070 270 0 1 {name=l114 lab=vddlo}
C {lab_pin.sym} 1030 300 0 0 {name=l115 lab=chain_n2}
C {lab_pin.sym} 1070 300 0 1 {name=l116 lab=vddlo}
C {sky130_fd_pr/nfet_01v8.sym} 1050 440 0 0 {name=MX2BN L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 410 0 1 {name=l117 lab=chain_p2}
C {lab_pin.sym} 1070 470 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1030 440 0 0 {name=l119 lab=chain_n2}
C {lab_pin.sym} 1070 440 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -750 0 0 {name=MI3AP L=0.15 W=84 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -720 0 1 {name=l121 lab=lo_dp}
C {lab_pin.sym} 1520 -780 0 1 {name=l122 lab=vddlo}
C {lab_pin.sym} 1480 -750 0 0 {name=l123 lab=chain_p2}
C {lab_pin.sym} 1520 -750 0 1 {name=l124 lab=vddlo}
T {N 36 u P 84 u: drives P 215 N 85, and lo_dp falls as lo_dn rises for the neutralisation in sr_quad} 1560 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -610 0 0 {name=MI3AN L=0.15 W=36 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -640 0 1 {name=l125 lab=lo_dp}
C {lab_pin.sym} 1520 -580 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1480 -610 0 0 {name=l127 lab=chain_p2}
C {lab_pin.sym} 1520 -610 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MI3BP L=0.15 W=84 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -370 0 1 {name=l129 lab=lo_dn}
C {lab_pin.sym} 1520 -430 0 1 {name=l130 lab=vddlo}
C {lab_pin.sym} 1480 -400 0 0 {name=l131 lab=chain_n2}
C {lab_pin.sym} 1520 -400 0 1 {name=l132 lab=vddlo}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -260 0 0 {name=MI3BN L=0.15 W=36 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -290 0 1 {name=l133 lab=lo_dn}
C {lab_pin.sym} 1520 -230 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1480 -260 0 0 {name=l135 lab=chain_n2}
C {lab_pin.sym} 1520 -260 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -50 0 0 {name=MX3AP L=0.15 W=21 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -20 0 1 {name=l137 lab=lo_dn}
C {lab_pin.sym} 1520 -80 0 1 {name=l138 lab=vddlo}
C {lab_pin.sym} 1480 -50 0 0 {name=l139 lab=lo_dp}
C {lab_pin.sym} 1520 -50 0 1 {name=l140 lab=vddlo}
T {quarter of the stage} 1560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 90 0 0 {name=MX3AN L=0.15 W=9 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 60 0 1 {name=l141 lab=lo_dn}
C {lab_pin.sym} 1520 120 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1480 90 0 0 {name=l143 lab=lo_dp}
C {lab_pin.sym} 1520 90 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MX3BP L=0.15 W=21 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l145 lab=lo_dp}
C {lab_pin.sym} 1520 270 0 1 {name=l146 lab=vddlo}
C {lab_pin.sym} 1480 300 0 0 {name=l147 lab=lo_dn}
C {lab_pin.sym} 1520 300 0 1 {name=l148 lab=vddlo}
C {sky130_fd_pr/nfet_01v8.sym} 1500 440 0 0 {name=MX3BN L=0.15 W=9 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 410 0 1 {name=l149 lab=lo_dp}
C {lab_pin.sym} 1520 470 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 1480 440 0 0 {name=l151 lab=lo_dn}
C {lab_pin.sym} 1520 440 0 1 {name=l152 lab=vss}
T {SUPPLY DECOUPLING} 600 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 750 0 0 {name=CD model=cap_mim_m3_1 W=30 L=30 MF=44 spiceprefix=X}
C {lab_pin.sym} 600 720 0 1 {name=l153 lab=vddlo}
C {lab_pin.sym} 600 780 0 1 {name=l154 lab=vss}
T {about 80 p: the last stage's rising edges draw on it} 640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 350 700 0 0 {name=RD W=20 L=2 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 350 670 0 1 {name=l155 lab=vddlo}
C {lab_pin.sym} 350 730 0 1 {name=l156 lab=decap_damp}
T {5 ohm with CDD damps the bond wire ringing} 390 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 800 0 0 {name=CDD model=cap_mim_m3_1 W=30 L=30 MF=17 spiceprefix=X}
C {lab_pin.sym} 350 770 0 1 {name=l157 lab=decap_damp}
C {lab_pin.sym} 350 830 0 1 {name=l158 lab=vss}
T {about 31 p} 390 790 0 0 0.2 0.2 {}
T {POWER-DOWN} -1300 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -750 0 0 {name=MLE L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 -780 0 1 {name=l400 lab=dis_lo}
C {lab_pin.sym} -1280 -720 0 1 {name=l401 lab=vss}
C {lab_pin.sym} -1320 -750 0 0 {name=l402 lab=enable}
C {lab_pin.sym} -1280 -750 0 1 {name=l403 lab=vss}
T {level shifter into vddlo: N W 1 outpulls P W 0.42 L 0.5 with vdda 0.36 V under vddlo} -1240 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -600 0 0 {name=MLD L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 -630 0 1 {name=l404 lab=en_lo}
C {lab_pin.sym} -1280 -570 0 1 {name=l405 lab=vss}
C {lab_pin.sym} -1320 -600 0 0 {name=l406 lab=disable}
C {lab_pin.sym} -1280 -600 0 1 {name=l407 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -450 0 0 {name=MLPE L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 -480 0 1 {name=l408 lab=vddlo}
C {lab_pin.sym} -1280 -420 0 1 {name=l409 lab=en_lo}
C {lab_pin.sym} -1320 -450 0 0 {name=l410 lab=dis_lo}
C {lab_pin.sym} -1280 -450 0 1 {name=l411 lab=vddlo}
T {cross-coupled: no static current at either level} -1240 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -300 0 0 {name=MLPD L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 -330 0 1 {name=l412 lab=vddlo}
C {lab_pin.sym} -1280 -270 0 1 {name=l413 lab=dis_lo}
C {lab_pin.sym} -1320 -300 0 0 {name=l414 lab=en_lo}
C {lab_pin.sym} -1280 -300 0 1 {name=l415 lab=vddlo}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -150 0 0 {name=MBP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 -180 0 1 {name=l416 lab=vddlo}
C {lab_pin.sym} -1280 -120 0 1 {name=l417 lab=bias_p}
C {lab_pin.sym} -1320 -150 0 0 {name=l418 lab=en_lo}
C {lab_pin.sym} -1280 -150 0 1 {name=l419 lab=vddlo}
T {holds the limiter's bias mirror off} -1240 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 0 0 0 {name=MBT L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 -30 0 1 {name=l420 lab=tail_gate}
C {lab_pin.sym} -1280 30 0 1 {name=l421 lab=vss}
C {lab_pin.sym} -1320 0 0 0 {name=l422 lab=dis_lo}
C {lab_pin.sym} -1280 0 0 1 {name=l423 lab=vss}
T {and the tail off, against leakage into CB} -1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 150 0 0 {name=MRS L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 120 0 1 {name=l424 lab=trip_s}
C {lab_pin.sym} -1280 180 0 1 {name=l425 lab=vss}
C {lab_pin.sym} -1320 150 0 0 {name=l426 lab=en_lo}
C {lab_pin.sym} -1280 150 0 1 {name=l427 lab=vss}
T {cuts the replica: W 20 drops 6 mV at tt and lifts the trip 3.9 mV, which MRN W 4.6 partly returns} -1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 300 0 0 {name=MSB1 L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 270 0 1 {name=l428 lab=trip}
C {lab_pin.sym} -1280 330 0 1 {name=l429 lab=rb_p}
C {lab_pin.sym} -1320 300 0 0 {name=l430 lab=en_lo}
C {lab_pin.sym} -1280 300 0 1 {name=l431 lab=vss}
T {opens RB1; W 20 nf 4, since a weak switch lets the slice swing at rb_p modulate it, and the rectified current moves both slices' bias (18 ps skew with W 1 at ss_hot)} -1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 450 0 0 {name=MSB2 L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 420 0 1 {name=l432 lab=trip}
C {lab_pin.sym} -1280 480 0 1 {name=l433 lab=rb_n}
C {lab_pin.sym} -1320 450 0 0 {name=l434 lab=en_lo}
C {lab_pin.sym} -1280 450 0 1 {name=l435 lab=vss}
T {the same in the other chain} -1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 600 0 0 {name=MCP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 570 0 1 {name=l436 lab=slice_p}
C {lab_pin.sym} -1280 630 0 1 {name=l437 lab=vss}
C {lab_pin.sym} -1320 600 0 0 {name=l438 lab=dis_lo}
C {lab_pin.sym} -1280 600 0 1 {name=l439 lab=vss}
T {slice_p to vss: chain A rests with lo_dp high} -1240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 750 0 0 {name=MCN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 720 0 1 {name=l440 lab=vddlo}
C {lab_pin.sym} -1280 780 0 1 {name=l441 lab=slice_n}
C {lab_pin.sym} -1320 750 0 0 {name=l442 lab=en_lo}
C {lab_pin.sym} -1280 750 0 1 {name=l443 lab=vddlo}
T {slice_n to vddlo: chain B rests with lo_dn low} -1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 900 0 0 {name=MCPD L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 870 0 1 {name=l444 lab=slice_n}
C {lab_pin.sym} -1280 930 0 1 {name=l445 lab=vss}
C {lab_pin.sym} -1320 900 0 0 {name=l446 lab=vss}
C {lab_pin.sym} -1280 900 0 1 {name=l447 lab=vss}
T {dummies: each slice node carries one N and one P drain} -1240 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 1050 0 0 {name=MCND L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 1020 0 1 {name=l448 lab=vddlo}
C {lab_pin.sym} -1280 1080 0 1 {name=l449 lab=slice_p}
C {lab_pin.sym} -1320 1050 0 0 {name=l450 lab=vddlo}
C {lab_pin.sym} -1280 1050 0 1 {name=l451 lab=vddlo}
