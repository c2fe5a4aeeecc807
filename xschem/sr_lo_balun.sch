v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=nbias}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=vcg}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=vcs}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=lo_in}
C {opin.sym} -400 -120 0 0 {name=p7 lab=lo_bp}
C {opin.sym} -400 -90 0 0 {name=p8 lab=lo_bn}
T {nbias is not used inside} -380 -250 0 0 0.2 0.2 {}
T {INPUT} -20 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=lo_x}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=lo_in}
T {20 pF: 11 ohm at 720 MHz} -60 50 0 0 0.2 0.2 {}
T {bottom plate on lo_in} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 100 0 0 0 {name=R1 W=8 L=10.3 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 1 {name=l3 lab=lo_x}
C {lab_pin.sym} 100 30 0 1 {name=l4 lab=vss}
T {62 ohm: 50 ohm with 1/(gm+gmb)} 60 50 0 0 0.2 0.2 {}
T {COMMON GATE} 180 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 -150 0 0 {name=R2 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -180 0 1 {name=l5 lab=vcg}
C {lab_pin.sym} 200 -120 0 1 {name=l6 lab=cg_gate}
C {lab_pin.sym} 180 -150 0 0 {name=l7 lab=vss}
T {20 k: isolates vcg} 120 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 1 {name=l8 lab=cg_gate}
C {lab_pin.sym} 200 130 0 1 {name=l9 lab=vss}
T {1.8 pF: gate AC ground} 160 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M1 L=0.15 W=8.1 nf=15 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l10 lab=lo_bp}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=cg_gate}
C {lab_pin.sym} 320 30 0 1 {name=l12 lab=lo_x}
C {lab_pin.sym} 320 0 0 1 {name=l13 lab=vss}
T {lvt W 8.1 u nf 15: gm+gmb 4.3 mS at 1.5 mA} 340 20 0 0 0.2 0.2 {}
T {lvt keeps vcg 0.11 V below vdda at ss_hot} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 320 -150 0 0 {name=R3 W=4 L=25 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -180 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} 320 -120 0 1 {name=l15 lab=lo_bp}
T {300 ohm: 0.46 V drop at tt} 340 -160 0 0 0.2 0.2 {}
T {COMMON SOURCE} 680 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l18 lab=cs_gate}
C {lab_pin.sym} 700 30 0 1 {name=l19 lab=lo_x}
T {1 pF: 1.5% divider on the gate} 640 50 0 0 0.2 0.2 {}
T {taken from lo_x so both paths share the input lead} 640 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -150 0 0 {name=R4 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -180 0 1 {name=l20 lab=vcs}
C {lab_pin.sym} 800 -120 0 1 {name=l21 lab=cs_gate}
C {lab_pin.sym} 780 -150 0 0 {name=l22 lab=vss}
T {20 k: corner 8 MHz with C3} 720 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M2 L=0.15 W=9.9 nf=15 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l23 lab=lo_bn}
C {lab_pin.sym} 880 0 0 0 {name=l24 lab=cs_gate}
C {lab_pin.sym} 920 30 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l26 lab=vss}
T {lvt W 9.9 u nf 15: lo_bn level with lo_bp} 940 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 920 -150 0 0 {name=R5 W=4 L=25 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 -180 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 920 -120 0 1 {name=l28 lab=lo_bn}
T {300 ohm: same as R3} 940 -160 0 0 0.2 0.2 {}
