v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -2400 -600 0 0 {name=p1 lab=vdda}
C {iopin.sym} -2400 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -2400 -540 0 0 {name=p3 lab=nbias}
C {ipin.sym} -2400 -510 0 0 {name=p4 lab=vcm_if}
C {ipin.sym} -2400 -480 0 0 {name=p5 lab=if_qp}
C {ipin.sym} -2400 -450 0 0 {name=p6 lab=if_qn}
C {opin.sym} -2400 -420 0 0 {name=p7 lab=if_p}
C {opin.sym} -2400 -390 0 0 {name=p8 lab=if_n}
C {ipin.sym} -2400 -360 0 0 {name=p9 lab=enable}
C {ipin.sym} -2400 -330 0 0 {name=p10 lab=disable}
C {sky130_fd_pr/res_high_po.sym} -2000 -300 0 0 {name=Rterm_p W=8 L=6.125 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -2000 -330 0 1 {name=l1 lab=if_qp}
C {lab_pin.sym} -2000 -270 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -2020 -300 0 0 {name=l3 lab=vss}
T {300 ohm: more IF voltage at the gates, RF match 13 dB} -1960 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1800 -300 0 0 {name=Rlp_p W=12 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1800 -330 0 1 {name=l4 lab=if_qp}
C {lab_pin.sym} -1800 -270 0 1 {name=l5 lab=filt_p}
C {lab_pin.sym} -1820 -300 0 0 {name=l6 lab=vss}
T {58 ohm: low-pass R, its noise in series with the gate} -1760 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1600 -300 0 0 {name=Clp_p model=cap_mim_m3_1 W=44.5 L=44.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -1600 -330 0 1 {name=l7 lab=filt_p}
C {lab_pin.sym} -1600 -270 0 1 {name=l8 lab=vss}
T {4 pF: sum tones held down at the gates} -1560 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1400 -300 0 0 {name=Ccpl_p model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} -1400 -330 0 1 {name=l9 lab=gate_p}
C {lab_pin.sym} -1400 -270 0 1 {name=l10 lab=filt_p}
T {5 pF, bottom plate on filter side} -1360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1200 -300 0 0 {name=Rgb_p W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1200 -330 0 1 {name=l11 lab=gate_p}
C {lab_pin.sym} -1200 -270 0 1 {name=l12 lab=vcm_if}
C {lab_pin.sym} -1220 -300 0 0 {name=l13 lab=vss}
T {10 k gate bias: its noise current sees 200 ohm} -1160 -320 0 0 0.2 0.2 {}
C {capa.sym} -1000 -300 0 0 {name=cw_gate_p value=10f}
C {lab_pin.sym} -1000 -330 0 1 {name=l14 lab=gate_p}
C {lab_pin.sym} -1000 -270 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -2000 200 0 0 {name=Rterm_n W=8 L=6.125 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -2000 170 0 1 {name=l16 lab=if_qn}
C {lab_pin.sym} -2000 230 0 1 {name=l17 lab=vss}
C {lab_pin.sym} -2020 200 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -1800 200 0 0 {name=Rlp_n W=12 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1800 170 0 1 {name=l19 lab=if_qn}
C {lab_pin.sym} -1800 230 0 1 {name=l20 lab=filt_n}
C {lab_pin.sym} -1820 200 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1600 200 0 0 {name=Clp_n model=cap_mim_m3_1 W=44.5 L=44.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -1600 170 0 1 {name=l22 lab=filt_n}
C {lab_pin.sym} -1600 230 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1400 200 0 0 {name=Ccpl_n model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} -1400 170 0 1 {name=l24 lab=gate_n}
C {lab_pin.sym} -1400 230 0 1 {name=l25 lab=filt_n}
C {sky130_fd_pr/res_high_po.sym} -1200 200 0 0 {name=Rgb_n W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1200 170 0 1 {name=l26 lab=gate_n}
C {lab_pin.sym} -1200 230 0 1 {name=l27 lab=vcm_if}
C {lab_pin.sym} -1220 200 0 0 {name=l28 lab=vss}
C {capa.sym} -1000 200 0 0 {name=cw_gate_n value=10f}
C {lab_pin.sym} -1000 170 0 1 {name=l29 lab=gate_n}
C {lab_pin.sym} -1000 230 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 -300 0 0 {name=Cvcm model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -700 -330 0 1 {name=l31 lab=vcm_if}
C {lab_pin.sym} -700 -270 0 1 {name=l32 lab=vss}
T {vcm_if decoupling} -660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -600 0 0 {name=Rload_p W=5 L=6.84 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 300 -630 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 300 -570 0 1 {name=l34 lab=if_n}
C {lab_pin.sym} 280 -600 0 0 {name=l35 lab=vss}
T {264 ohm raises A_v} 340 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=Mbleed_p L=0.35 W=1015 nf=203 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -570 0 1 {name=l36 lab=if_n}
C {lab_pin.sym} 480 -600 0 0 {name=l37 lab=pbias}
C {lab_pin.sym} 520 -630 0 1 {name=l38 lab=bsrc_p}
C {lab_pin.sym} 520 -600 0 1 {name=l39 lab=vdda}
T {45x diode, 70% bleed} 560 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=Mpair_p L=0.2 W=500 nf=100 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l40 lab=if_n}
C {lab_pin.sym} 280 -300 0 0 {name=l41 lab=gate_p}
C {lab_pin.sym} 320 -270 0 1 {name=l42 lab=src_p}
C {lab_pin.sym} 320 -300 0 1 {name=l43 lab=vss}
T {low Vov, L 0.2 for rds} 360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=Rdeg_p W=5 L=0.505 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 300 -30 0 1 {name=l44 lab=src_p}
C {lab_pin.sym} 300 30 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l46 lab=vss}
T {29 ohm: gm R_S = 2.6} 340 -20 0 0 0.2 0.2 {}
C {capa.sym} 700 -300 0 0 {name=cw_if_n value=20f}
C {lab_pin.sym} 700 -330 0 1 {name=l47 lab=if_n}
C {lab_pin.sym} 700 -270 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -600 0 0 {name=Rload_n W=5 L=6.84 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 900 -630 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} 900 -570 0 1 {name=l50 lab=if_p}
C {lab_pin.sym} 880 -600 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -600 0 0 {name=Mbleed_n L=0.35 W=1015 nf=203 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -570 0 1 {name=l52 lab=if_p}
C {lab_pin.sym} 1080 -600 0 0 {name=l53 lab=pbias}
C {lab_pin.sym} 1120 -630 0 1 {name=l54 lab=bsrc_n}
C {lab_pin.sym} 1120 -600 0 1 {name=l55 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=Mpair_n L=0.2 W=500 nf=100 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l56 lab=if_p}
C {lab_pin.sym} 880 -300 0 0 {name=l57 lab=gate_n}
C {lab_pin.sym} 920 -270 0 1 {name=l58 lab=src_n}
C {lab_pin.sym} 920 -300 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=Rdeg_n W=5 L=0.505 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 900 -30 0 1 {name=l60 lab=src_n}
C {lab_pin.sym} 900 30 0 1 {name=l61 lab=tail}
C {lab_pin.sym} 880 0 0 0 {name=l62 lab=vss}
C {capa.sym} 1300 -300 0 0 {name=cw_if_p value=20f}
C {lab_pin.sym} 1300 -330 0 1 {name=l63 lab=if_p}
C {lab_pin.sym} 1300 -270 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=Mtail L=0.5 W=5 nf=1 mult=650
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l65 lab=tail}
C {lab_pin.sym} 580 300 0 0 {name=l66 lab=ntail}
C {lab_pin.sym} 620 330 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l68 lab=vss}
T {650 x 22 uA units: 14.3 mA, L 0.5 for low Vdsat} 660 280 0 0 0.2 0.2 {}
C {capa.sym} 900 300 0 0 {name=cw_tail value=20f}
C {lab_pin.sym} 900 270 0 1 {name=l69 lab=tail}
C {lab_pin.sym} 900 330 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -700 500 0 0 {name=Munit L=0.5 W=5 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 470 0 1 {name=l71 lab=pbias}
C {lab_pin.sym} -720 500 0 0 {name=l72 lab=ntail}
C {lab_pin.sym} -680 530 0 1 {name=l73 lab=vss}
C {lab_pin.sym} -680 500 0 1 {name=l74 lab=vss}
T {5 tail units: bleed reference} -640 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 500 0 0 {name=Mpdiode L=0.35 W=45 nf=9 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 530 0 1 {name=l75 lab=pref}
C {lab_pin.sym} -420 500 0 0 {name=l76 lab=pbias}
C {lab_pin.sym} -380 470 0 1 {name=l77 lab=psrc}
C {lab_pin.sym} -380 500 0 1 {name=l78 lab=vdda}
T {L 0.35 cuts bleed gds} -340 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -380 650 0 0 {name=Rpref W=1 L=12.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -380 620 0 1 {name=l79 lab=pref}
C {lab_pin.sym} -380 680 0 1 {name=l80 lab=pbias}
C {lab_pin.sym} -400 650 0 0 {name=l81 lab=vss}
T {4.2 k keeps diode saturated} -340 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 800 0 0 {name=Cpbias model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 770 0 1 {name=l82 lab=vdda}
C {lab_pin.sym} -400 830 0 1 {name=l83 lab=pbias}
T {pbias to vdda} -360 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -800 0 0 {name=Rbdeg_p W=5 L=0.72 model=res_high_po spiceprefix=X mult=5}
C {lab_pin.sym} 500 -830 0 1 {name=l84 lab=vdda}
C {lab_pin.sym} 500 -770 0 1 {name=l85 lab=bsrc_p}
C {lab_pin.sym} 480 -800 0 0 {name=l86 lab=vss}
T {26 ohm: bleed noise current down 2.3x} 540 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -800 0 0 {name=Rbdeg_n W=5 L=0.72 model=res_high_po spiceprefix=X mult=5}
C {lab_pin.sym} 1100 -830 0 1 {name=l87 lab=vdda}
C {lab_pin.sym} 1100 -770 0 1 {name=l88 lab=bsrc_n}
C {lab_pin.sym} 1080 -800 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -380 350 0 0 {name=Rpdeg W=1 L=2.44 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -380 320 0 1 {name=l90 lab=vdda}
C {lab_pin.sym} -380 380 0 1 {name=l91 lab=psrc}
C {lab_pin.sym} -400 350 0 0 {name=l92 lab=vss}
T {1.17 k: 45 x Rbdeg} -340 330 0 0 0.2 0.2 {}
T {TAIL REFERENCE} -700 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 1100 0 0 {name=Mconv L=4 W=22 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 1070 0 1 {name=l_Mconv_D lab=pt}
C {lab_pin.sym} -720 1100 0 0 {name=l_Mconv_G lab=nbias}
C {lab_pin.sym} -680 1130 0 1 {name=l_Mconv_S lab=vss}
C {lab_pin.sym} -680 1100 0 1 {name=l_Mconv_B lab=vss}
T {lvt L 4 on nbias: tail holds over T} -655 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 1100 0 0 {name=Mpt L=0.5 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 1130 0 1 {name=l_Mpt_D lab=pt}
C {lab_pin.sym} -420 1100 0 0 {name=l_Mpt_G lab=pt}
C {lab_pin.sym} -380 1070 0 1 {name=l_Mpt_S lab=vdda}
C {lab_pin.sym} -380 1100 0 1 {name=l_Mpt_B lab=vdda}
T {85 u at tt} -355 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 1100 0 0 {name=Mpm L=0.5 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 1130 0 1 {name=l_Mpm_D lab=ntail}
C {lab_pin.sym} -120 1100 0 0 {name=l_Mpm_G lab=pt}
C {lab_pin.sym} -80 1070 0 1 {name=l_Mpm_S lab=vdda}
C {lab_pin.sym} -80 1100 0 1 {name=l_Mpm_B lab=vdda}
T {1:1} -55 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=Mnd L=0.5 W=5 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l_Mnd_D lab=ntail}
C {lab_pin.sym} 180 1100 0 0 {name=l_Mnd_G lab=ntail}
C {lab_pin.sym} 220 1130 0 1 {name=l_Mnd_S lab=vss}
C {lab_pin.sym} 220 1100 0 1 {name=l_Mnd_B lab=vss}
T {4 tail units: 162:1} 245 1085 0 0 0.2 0.2 {}
T {POWER-DOWN} -700 1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 1400 0 0 {name=MDPT L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 1430 0 1 {name=l_MDPT_D lab=pt}
C {lab_pin.sym} -720 1400 0 0 {name=l_MDPT_G lab=enable}
C {lab_pin.sym} -680 1370 0 1 {name=l_MDPT_S lab=vdda}
C {lab_pin.sym} -680 1400 0 1 {name=l_MDPT_B lab=vdda}
T {pt to vdda: converter mirror off} -655 1385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1400 0 0 {name=MDNT L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1370 0 1 {name=l_MDNT_D lab=ntail}
C {lab_pin.sym} -420 1400 0 0 {name=l_MDNT_G lab=disable}
C {lab_pin.sym} -380 1430 0 1 {name=l_MDNT_S lab=vss}
C {lab_pin.sym} -380 1400 0 1 {name=l_MDNT_B lab=vss}
T {ntail to vss: tail and bleed reference off} -355 1385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 1400 0 0 {name=MDPB L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1430 0 1 {name=l_MDPB_D lab=pbias}
C {lab_pin.sym} -120 1400 0 0 {name=l_MDPB_G lab=enable}
C {lab_pin.sym} -80 1370 0 1 {name=l_MDPB_S lab=vdda}
C {lab_pin.sym} -80 1400 0 1 {name=l_MDPB_B lab=vdda}
T {pbias to vdda: bleeds off} -55 1385 0 0 0.2 0.2 {}
