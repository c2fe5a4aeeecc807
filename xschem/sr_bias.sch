v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -280 0 0 {name=p1 lab=vdda}
C {iopin.sym} -300 -250 0 0 {name=p2 lab=vss}
C {opin.sym} -300 -220 0 0 {name=p3 lab=nbias}
C {opin.sym} -300 -190 0 0 {name=p4 lab=vcg}
C {opin.sym} -300 -160 0 0 {name=p5 lab=vcs}
C {opin.sym} -300 -130 0 0 {name=p6 lab=vcm_if}
C {ipin.sym} -300 -100 0 0 {name=p7 lab=en}
C {opin.sym} -300 -70 0 0 {name=p8 lab=enable}
C {opin.sym} -300 -40 0 0 {name=p9 lab=disable}
T {BETA MULTIPLIER} 0 -160 0 0 0.3 0.3 {}
T {START-UP} 0 240 0 0 0.3 0.3 {}
T {OUTPUT MIRRORS} 0 440 0 0 0.3 0.3 {}
T {BALUN REPLICAS} 0 640 0 0 0.3 0.3 {}
T {IF BUFFER REPLICA} 0 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3 L=0.5 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l_M3_D lab=pg}
C {lab_pin.sym} -20 0 0 0 {name=l_M3_G lab=pg}
C {lab_pin.sym} 20 -30 0 1 {name=l_M3_S lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=l_M3_B lab=vdda}
T {lvt 4 x 5 u, 100 u at tt} 45 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M4 L=0.5 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l_M4_D lab=ng}
C {lab_pin.sym} 280 0 0 0 {name=l_M4_G lab=pg}
C {lab_pin.sym} 320 -30 0 1 {name=l_M4_S lab=vdda}
C {lab_pin.sym} 320 0 0 1 {name=l_M4_B lab=vdda}
T {1:1 with M3} 345 -15 0 0 0.2 0.2 {}
C {vsource.sym} 600 0 0 0 {name=Vprobe value=0}
C {lab_pin.sym} 600 -30 0 1 {name=l_Vprobe_p lab=pg}
C {lab_pin.sym} 600 30 0 1 {name=l_Vprobe_m lab=nb}
T {iprobe, loop break for Tian injection} 645 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.5 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_M1_D lab=ng}
C {lab_pin.sym} -20 200 0 0 {name=l_M1_G lab=ng}
C {lab_pin.sym} 20 230 0 1 {name=l_M1_S lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l_M1_B lab=vss}
T {pair width bin, L 0.5 for lambda} 45 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M2 L=0.5 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l_M2_D lab=nb}
C {lab_pin.sym} 280 200 0 0 {name=l_M2_G lab=ng}
C {lab_pin.sym} 320 230 0 1 {name=l_M2_S lab=ns}
C {lab_pin.sym} 320 200 0 1 {name=l_M2_B lab=vss}
T {K = 4} 345 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=R1 W=1 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 1 {name=l_R1_P lab=ns}
C {lab_pin.sym} 600 230 0 1 {name=l_R1_M lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l_R1_B lab=vss}
T {1.35 k sets gm} 645 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MS1 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l_MS1_D lab=sn}
C {lab_pin.sym} -20 400 0 0 {name=l_MS1_G lab=sn}
C {lab_pin.sym} 20 370 0 1 {name=l_MS1_S lab=vdda}
C {lab_pin.sym} 20 400 0 1 {name=l_MS1_B lab=vdda}
T {long-L lvt pull-up, on at ss_cold} 45 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MS2 L=1 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l_MS2_D lab=sn}
C {lab_pin.sym} 280 400 0 0 {name=l_MS2_G lab=ng}
C {lab_pin.sym} 320 430 0 1 {name=l_MS2_S lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l_MS2_B lab=vss}
T {core current sense} 345 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MINJ L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l_MINJ_D lab=pg}
C {lab_pin.sym} 580 400 0 0 {name=l_MINJ_G lab=sn}
C {lab_pin.sym} 620 430 0 1 {name=l_MINJ_S lab=injs}
C {lab_pin.sym} 620 400 0 1 {name=l_MINJ_B lab=vss}
T {injection into the PMOS diode} 645 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M5 L=0.5 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l_M5_D lab=nbias}
C {lab_pin.sym} -20 600 0 0 {name=l_M5_G lab=pg}
C {lab_pin.sym} 20 570 0 1 {name=l_M5_S lab=vdda}
C {lab_pin.sym} 20 600 0 1 {name=l_M5_B lab=vdda}
T {one 25 u unit} 45 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M6 L=1 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l_M6_D lab=nbias}
C {lab_pin.sym} 280 600 0 0 {name=l_M6_G lab=nbias}
C {lab_pin.sym} 320 630 0 1 {name=l_M6_S lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l_M6_B lab=vss}
T {nbias reference, 25 u unit} 345 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l_C1_c0 lab=nbias}
C {lab_pin.sym} 600 630 0 1 {name=l_C1_c1 lab=vss}
T {0.8 p keeps LO off nbias} 645 585 0 0 0.2 0.2 {}
C {capa.sym} 900 600 0 0 {name=cw_nbias value=20f}
C {lab_pin.sym} 900 570 0 1 {name=l_cw_nbias_p lab=nbias}
C {lab_pin.sym} 900 630 0 1 {name=l_cw_nbias_m lab=vss}
T {wire to three blocks} 945 585 0 0 0.2 0.2 {}
C {capa.sym} 900 0 0 0 {name=cw_pg value=5f}
C {lab_pin.sym} 900 -30 0 1 {name=l_cw_pg_p lab=pg}
C {lab_pin.sym} 900 30 0 1 {name=l_cw_pg_m lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=M7 L=0.5 W=120 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l_M7_D lab=vcg}
C {lab_pin.sym} -20 800 0 0 {name=l_M7_G lab=pv}
C {lab_pin.sym} 20 770 0 1 {name=l_M7_S lab=vdda}
C {lab_pin.sym} 20 800 0 1 {name=l_M7_B lab=vdda}
T {1:1 with MPV, wide: in saturation at ss_hot} 45 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 800 0 0 {name=MRCG L=0.15 W=0.54 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l_MRCG_D lab=vcg}
C {lab_pin.sym} 280 800 0 0 {name=l_MRCG_G lab=vcg}
C {lab_pin.sym} 320 830 0 1 {name=l_MRCG_S lab=vcg_src}
C {lab_pin.sym} 320 800 0 1 {name=l_MRCG_B lab=vss}
T {one CG finger at 100 u} 345 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 600 800 0 0 {name=RRCG W=2 L=38.6 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 770 0 1 {name=l_RRCG_P lab=vcg_src}
C {lab_pin.sym} 600 830 0 1 {name=l_RRCG_M lab=vss}
T {15 x 62 ohm, same poly as shunt} 645 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 800 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 770 0 1 {name=l_C2_c0 lab=vcg}
C {lab_pin.sym} 900 830 0 1 {name=l_C2_c1 lab=vss}
T {0.2 p decoupling} 945 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=M8 L=0.5 W=120 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l_M8_D lab=vcs}
C {lab_pin.sym} -20 1000 0 0 {name=l_M8_G lab=pv}
C {lab_pin.sym} 20 970 0 1 {name=l_M8_S lab=vdda}
C {lab_pin.sym} 20 1000 0 1 {name=l_M8_B lab=vdda}
T {1:1 with MPV, 100 u into CS replica} 45 985 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1000 0 0 {name=MRCS L=0.15 W=0.66 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l_MRCS_D lab=vcs}
C {lab_pin.sym} 280 1000 0 0 {name=l_MRCS_G lab=vcs}
C {lab_pin.sym} 320 1030 0 1 {name=l_MRCS_S lab=vss}
C {lab_pin.sym} 320 1000 0 1 {name=l_MRCS_B lab=vss}
T {one CS finger at 100 u} 345 985 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1000 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 970 0 1 {name=l_C3_c0 lab=vcs}
C {lab_pin.sym} 900 1030 0 1 {name=l_C3_c1 lab=vss}
T {0.2 p decoupling} 945 985 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=M9 L=0.5 W=280 nf=56 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l_M9_D lab=vcm_if}
C {lab_pin.sym} -20 1200 0 0 {name=l_M9_G lab=pv}
C {lab_pin.sym} 20 1170 0 1 {name=l_M9_S lab=vdda}
C {lab_pin.sym} 20 1200 0 1 {name=l_M9_B lab=vdda}
T {2.3 x MPV: three pair fingers' current} 45 1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MRIF L=0.2 W=15 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l_MRIF_D lab=vcm_if}
C {lab_pin.sym} 280 1200 0 0 {name=l_MRIF_G lab=vcm_if}
C {lab_pin.sym} 320 1230 0 1 {name=l_MRIF_S lab=rep1}
C {lab_pin.sym} 320 1200 0 1 {name=l_MRIF_B lab=vss}
T {three pair fingers, L as the pair} 345 1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=RREP1 W=5 L=0.505 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1170 0 1 {name=l_RREP1_P lab=rep1}
C {lab_pin.sym} 600 1230 0 1 {name=l_RREP1_M lab=rep2}
C {lab_pin.sym} 580 1200 0 0 {name=l_RREP1_B lab=vss}
T {nine R_S units: the pair's R_S drop} 645 1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1200 0 0 {name=RREP2 W=5 L=0.505 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1170 0 1 {name=l_RREP2_P lab=rep2}
C {lab_pin.sym} 900 1230 0 1 {name=l_RREP2_M lab=rep3}
C {lab_pin.sym} 880 1200 0 0 {name=l_RREP2_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=RREP3 W=5 L=0.505 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1170 0 1 {name=l_RREP3_P lab=rep3}
C {lab_pin.sym} 1200 1230 0 1 {name=l_RREP3_M lab=rep4}
C {lab_pin.sym} 1180 1200 0 0 {name=l_RREP3_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 1200 0 0 {name=RREP4 W=5 L=0.505 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1170 0 1 {name=l_RREP4_P lab=rep4}
C {lab_pin.sym} 1500 1230 0 1 {name=l_RREP4_M lab=rep5}
C {lab_pin.sym} 1480 1200 0 0 {name=l_RREP4_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 1200 0 0 {name=RREP5 W=5 L=0.505 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1170 0 1 {name=l_RREP5_P lab=rep5}
C {lab_pin.sym} 1800 1230 0 1 {name=l_RREP5_M lab=rep6}
C {lab_pin.sym} 1780 1200 0 0 {name=l_RREP5_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 1200 0 0 {name=RTAIL W=1 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1170 0 1 {name=l_RTAIL_P lab=rep10}
C {lab_pin.sym} 2100 1230 0 1 {name=l_RTAIL_M lab=rtb}
C {lab_pin.sym} 2080 1200 0 0 {name=l_RTAIL_B lab=vss}
T {1.51 k with MDRT: tail Vds 0.32 V at tt} 2145 1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1400 0 0 {name=RREP6 W=5 L=0.505 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1370 0 1 {name=l_RREP6_P lab=rep6}
C {lab_pin.sym} 2100 1430 0 1 {name=l_RREP6_M lab=rep7}
C {lab_pin.sym} 2080 1400 0 0 {name=l_RREP6_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 1400 0 0 {name=RREP7 W=5 L=0.505 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1370 0 1 {name=l_RREP7_P lab=rep7}
C {lab_pin.sym} 2400 1430 0 1 {name=l_RREP7_M lab=rep8}
C {lab_pin.sym} 2380 1400 0 0 {name=l_RREP7_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 1400 0 0 {name=RREP8 W=5 L=0.505 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 1370 0 1 {name=l_RREP8_P lab=rep8}
C {lab_pin.sym} 2700 1430 0 1 {name=l_RREP8_M lab=rep9}
C {lab_pin.sym} 2680 1400 0 0 {name=l_RREP8_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 1400 0 0 {name=RREP9 W=5 L=0.505 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 1370 0 1 {name=l_RREP9_P lab=rep9}
C {lab_pin.sym} 3000 1430 0 1 {name=l_RREP9_M lab=rep10}
C {lab_pin.sym} 2980 1400 0 0 {name=l_RREP9_B lab=vss}
T {REPLICA CURRENT} 0 1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=MCV L=4 W=25 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l_MCV_D lab=pv}
C {lab_pin.sym} -20 1500 0 0 {name=l_MCV_G lab=nbias}
C {lab_pin.sym} 20 1530 0 1 {name=l_MCV_S lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l_MCV_B lab=vss}
T {lvt L 4 on nbias: flat over temperature} 45 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1500 0 0 {name=MPV L=0.5 W=120 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1530 0 1 {name=l_MPV_D lab=pv}
C {lab_pin.sym} 280 1500 0 0 {name=l_MPV_G lab=pv}
C {lab_pin.sym} 320 1470 0 1 {name=l_MPV_S lab=vdda}
C {lab_pin.sym} 320 1500 0 1 {name=l_MPV_B lab=vdda}
T {diode, 96 u at tt} 345 1485 0 0 0.2 0.2 {}
C {capa.sym} 600 1500 0 0 {name=cw_pv value=10f}
C {lab_pin.sym} 600 1470 0 1 {name=l_cw_pv_p lab=pv}
C {lab_pin.sym} 600 1530 0 1 {name=l_cw_pv_m lab=vss}
T {ENABLE INPUT} 0 1640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MEP1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l_MEP1_D lab=disable}
C {lab_pin.sym} -20 1800 0 0 {name=l_MEP1_G lab=en}
C {lab_pin.sym} 20 1770 0 1 {name=l_MEP1_S lab=vdda}
C {lab_pin.sym} 20 1800 0 1 {name=l_MEP1_B lab=vdda}
T {input inverter, en at vdda levels} 45 1785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MEN1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l_MEN1_D lab=disable}
C {lab_pin.sym} -20 2000 0 0 {name=l_MEN1_G lab=en}
C {lab_pin.sym} 20 2030 0 1 {name=l_MEN1_S lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l_MEN1_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1800 0 0 {name=MEP2 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1830 0 1 {name=l_MEP2_D lab=enable}
C {lab_pin.sym} 280 1800 0 0 {name=l_MEP2_G lab=disable}
C {lab_pin.sym} 320 1770 0 1 {name=l_MEP2_S lab=vdda}
C {lab_pin.sym} 320 1800 0 1 {name=l_MEP2_B lab=vdda}
T {drives every block's enable} 345 1785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=MEN2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1970 0 1 {name=l_MEN2_D lab=enable}
C {lab_pin.sym} 280 2000 0 0 {name=l_MEN2_G lab=disable}
C {lab_pin.sym} 320 2030 0 1 {name=l_MEN2_S lab=vss}
C {lab_pin.sym} 320 2000 0 1 {name=l_MEN2_B lab=vss}
T {POWER-DOWN} 0 2140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2300 0 0 {name=MDPG L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2330 0 1 {name=l_MDPG_D lab=pg}
C {lab_pin.sym} -20 2300 0 0 {name=l_MDPG_G lab=enable}
C {lab_pin.sym} 20 2270 0 1 {name=l_MDPG_S lab=vdda}
C {lab_pin.sym} 20 2300 0 1 {name=l_MDPG_B lab=vdda}
T {pg to vdda: core off, holds only leakage} 45 2285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2300 0 0 {name=MDNG L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2270 0 1 {name=l_MDNG_D lab=ng}
C {lab_pin.sym} 280 2300 0 0 {name=l_MDNG_G lab=disable}
C {lab_pin.sym} 320 2330 0 1 {name=l_MDNG_S lab=vss}
C {lab_pin.sym} 320 2300 0 1 {name=l_MDNG_B lab=vss}
T {ng to vss} 345 2285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2300 0 0 {name=MDNB L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2270 0 1 {name=l_MDNB_D lab=nbias}
C {lab_pin.sym} 580 2300 0 0 {name=l_MDNB_G lab=disable}
C {lab_pin.sym} 620 2330 0 1 {name=l_MDNB_S lab=vss}
C {lab_pin.sym} 620 2300 0 1 {name=l_MDNB_B lab=vss}
T {nbias to vss: limiter tail and converters off} 645 2285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500 0 0 {name=MDINJ L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=l_MDINJ_D lab=injs}
C {lab_pin.sym} -20 2500 0 0 {name=l_MDINJ_G lab=enable}
C {lab_pin.sym} 20 2530 0 1 {name=l_MDINJ_S lab=vss}
C {lab_pin.sym} 20 2500 0 1 {name=l_MDINJ_B lab=vss}
T {opens the injection leg, so the sense node stays high and restarts the core at once} 45 2485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=MDPV L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2730 0 1 {name=l_MDPV_D lab=pv}
C {lab_pin.sym} -20 2700 0 0 {name=l_MDPV_G lab=enable}
C {lab_pin.sym} 20 2670 0 1 {name=l_MDPV_S lab=vdda}
C {lab_pin.sym} 20 2700 0 1 {name=l_MDPV_B lab=vdda}
T {pv to vdda: replica sources off} 45 2685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2700 0 0 {name=MDCG L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2670 0 1 {name=l_MDCG_D lab=vcg}
C {lab_pin.sym} 280 2700 0 0 {name=l_MDCG_G lab=disable}
C {lab_pin.sym} 320 2730 0 1 {name=l_MDCG_S lab=vss}
C {lab_pin.sym} 320 2700 0 1 {name=l_MDCG_B lab=vss}
T {balun CG gate off} 345 2685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2700 0 0 {name=MDCS L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2670 0 1 {name=l_MDCS_D lab=vcs}
C {lab_pin.sym} 580 2700 0 0 {name=l_MDCS_G lab=disable}
C {lab_pin.sym} 620 2730 0 1 {name=l_MDCS_S lab=vss}
C {lab_pin.sym} 620 2700 0 1 {name=l_MDCS_B lab=vss}
T {balun CS gate off} 645 2685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2700 0 0 {name=MDIF L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2730 0 1 {name=l_MDIF_D lab=vcm_if}
C {lab_pin.sym} 880 2700 0 0 {name=l_MDIF_G lab=enable}
C {lab_pin.sym} 920 2670 0 1 {name=l_MDIF_S lab=vdda}
C {lab_pin.sym} 920 2700 0 1 {name=l_MDIF_B lab=vdda}
T {vcm_if and the IF gates rest high, so the pair wakes with its tail in saturation} 945 2685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2700 0 0 {name=MDRT L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 1 {name=l_MDRT_D lab=rtb}
C {lab_pin.sym} 1180 2700 0 0 {name=l_MDRT_G lab=enable}
C {lab_pin.sym} 1220 2730 0 1 {name=l_MDRT_S lab=vss}
C {lab_pin.sym} 1220 2700 0 1 {name=l_MDRT_B lab=vss}
T {opens the vcm_if replica; its 40 ohm taken off RTAIL} 1245 2685 0 0 0.2 0.2 {}
