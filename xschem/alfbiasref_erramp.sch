v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=out}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vg}
C {iopin.sym} -400 240 0 0 {name=p7 lab=x}
C {iopin.sym} -400 280 0 0 {name=p8 lab=nbias}
C {iopin.sym} -400 320 0 0 {name=p9 lab=xd}
T {bias copies of vg} -40 -160 0 0 0.3 0.3 {}
T {lvt copy with 100 squares of degeneration, about 0.7 uA at gm/I near 2.5 /V. The loop} -40 -130 0 0 0.2 0.2 {}
T {vg, copy, sink, vg stays under 0.3, and the copies conduct before the main pair does.} -40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RT1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=st1}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 0 0 0 {name=RT2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 -30 0 1 {name=l1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 30 0 1 {name=l2_2 sig_type=std_logic lab=st2}
C {lab_pin.sym} 100 0 0 0 {name=l3_2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=MT1 L=8 W=0.5 nf=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l4 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 120 0 0 {name=l5 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 90 0 1 {name=l6 sig_type=std_logic lab=st1}
C {lab_pin.sym} 20 120 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 120 0 0 {name=MT2 L=8 W=0.5 nf=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 140 150 0 1 {name=l4_2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 100 120 0 0 {name=l5_2 sig_type=std_logic lab=vg}
C {lab_pin.sym} 140 90 0 1 {name=l6_2 sig_type=std_logic lab=st2}
C {lab_pin.sym} 140 120 0 1 {name=l7_2 sig_type=std_logic lab=vdd}
T {tail, two copies} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RC W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 30 0 1 {name=l9 sig_type=std_logic lab=sc}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 120 0 0 {name=MC L=8 W=0.5 nf=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 320 150 0 1 {name=l11 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 280 120 0 0 {name=l12 sig_type=std_logic lab=vg}
C {lab_pin.sym} 320 90 0 1 {name=l13 sig_type=std_logic lab=sc}
C {lab_pin.sym} 320 120 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {sink bias} 360 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RKC W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 30 0 1 {name=l16 sig_type=std_logic lab=skc}
C {lab_pin.sym} 580 0 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 120 0 0 {name=MKC L=8 W=0.5 nf=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 620 150 0 1 {name=l18 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 580 120 0 0 {name=l19 sig_type=std_logic lab=vg}
C {lab_pin.sym} 620 90 0 1 {name=l20 sig_type=std_logic lab=skc}
C {lab_pin.sym} 620 120 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {cascode bias} 660 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MB1 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l22 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 280 300 0 0 {name=l23 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 330 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=MB2 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 440 270 0 1 {name=l22_2 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 400 300 0 0 {name=l23_2 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 440 330 0 1 {name=l24_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 300 0 1 {name=l25_2 sig_type=std_logic lab=vss}
T {nbias diode, two sink units} 360 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MK L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l26 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 580 300 0 0 {name=l27 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 620 330 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l29 sig_type=std_logic lab=vss}
T {ncas diode} 660 290 0 0 0.2 0.2 {}
T {input pair and folded cascode} 900 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MI1 L=8 W=24 nf=4 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l30 sig_type=std_logic lab=folda}
C {lab_pin.sym} 880 0 0 0 {name=l31 sig_type=std_logic lab=inp}
C {lab_pin.sym} 920 -30 0 1 {name=l32 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 0 0 1 {name=l33 sig_type=std_logic lab=tail}
T {lvt pair, 192 um2 each for about 1 mV offset} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MI2 L=8 W=24 nf=4 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l34 sig_type=std_logic lab=foldb}
C {lab_pin.sym} 1180 0 0 0 {name=l35 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1220 -30 0 1 {name=l36 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 0 0 1 {name=l37 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MSA1 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l38 sig_type=std_logic lab=folda}
C {lab_pin.sym} 880 300 0 0 {name=l39 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 330 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=MSA2 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 980 270 0 1 {name=l38_2 sig_type=std_logic lab=folda}
C {lab_pin.sym} 940 300 0 0 {name=l39_2 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 980 330 0 1 {name=l40_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 300 0 1 {name=l41_2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 300 0 0 {name=MSA3 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1040 270 0 1 {name=l38_3 sig_type=std_logic lab=folda}
C {lab_pin.sym} 1000 300 0 0 {name=l39_3 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1040 330 0 1 {name=l40_3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 300 0 1 {name=l41_3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 300 0 0 {name=MSA4 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1100 270 0 1 {name=l38_4 sig_type=std_logic lab=folda}
C {lab_pin.sym} 1060 300 0 0 {name=l39_4 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1100 330 0 1 {name=l40_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 300 0 1 {name=l41_4 sig_type=std_logic lab=vss}
T {fold sinks, four units each} 960 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MSB1 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l42 sig_type=std_logic lab=foldb}
C {lab_pin.sym} 1180 300 0 0 {name=l43 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 330 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 300 0 0 {name=MSB2 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 270 0 1 {name=l42_2 sig_type=std_logic lab=foldb}
C {lab_pin.sym} 1240 300 0 0 {name=l43_2 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1280 330 0 1 {name=l44_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 300 0 1 {name=l45_2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 300 0 0 {name=MSB3 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1340 270 0 1 {name=l42_3 sig_type=std_logic lab=foldb}
C {lab_pin.sym} 1300 300 0 0 {name=l43_3 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1340 330 0 1 {name=l44_3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 300 0 1 {name=l45_3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 300 0 0 {name=MSB4 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 1 {name=l42_4 sig_type=std_logic lab=foldb}
C {lab_pin.sym} 1360 300 0 0 {name=l43_4 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1400 330 0 1 {name=l44_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 300 0 1 {name=l45_4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MCA L=2 W=4 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l46 sig_type=std_logic lab=x}
C {lab_pin.sym} 880 150 0 0 {name=l47 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 920 180 0 1 {name=l48 sig_type=std_logic lab=folda}
C {lab_pin.sym} 920 150 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MCB L=2 W=4 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l50 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1180 150 0 0 {name=l51 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1220 180 0 1 {name=l52 sig_type=std_logic lab=foldb}
C {lab_pin.sym} 1220 150 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -200 0 0 {name=MLA L=6 W=12 nf=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 920 -170 0 1 {name=l54 sig_type=std_logic lab=x}
C {lab_pin.sym} 880 -200 0 0 {name=l55 sig_type=std_logic lab=xd}
C {lab_pin.sym} 920 -230 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -200 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {load, same W/L as the output device, 2.25 times its area for offset} 960 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=MLB L=6 W=12 nf=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 1 {name=l58 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1180 -200 0 0 {name=l59 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1220 -230 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -200 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {output stage} 1600 -160 0 0 0.3 0.3 {}
T {two load units against four sink units, so x sits at the load-diode level when the} 1600 -130 0 0 0.2 0.2 {}
T {output balances the sink. The start-up holds x there.} 1600 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MO[1:0] L=4 W=8 nf=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l62 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 0 0 0 {name=l63 sig_type=std_logic lab=x}
C {lab_pin.sym} 1620 -30 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MN1 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l66 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 300 0 0 {name=l67 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 330 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1660 300 0 0 {name=MN2 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1680 270 0 1 {name=l66_2 sig_type=std_logic lab=out}
C {lab_pin.sym} 1640 300 0 0 {name=l67_2 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1680 330 0 1 {name=l68_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 300 0 1 {name=l69_2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1720 300 0 0 {name=MN3 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1740 270 0 1 {name=l66_3 sig_type=std_logic lab=out}
C {lab_pin.sym} 1700 300 0 0 {name=l67_3 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1740 330 0 1 {name=l68_3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 300 0 1 {name=l69_3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1780 300 0 0 {name=MN4 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 1 {name=l66_4 sig_type=std_logic lab=out}
C {lab_pin.sym} 1760 300 0 0 {name=l67_4 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1800 330 0 1 {name=l68_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 300 0 1 {name=l69_4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RZ W=1 L=600 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l70 sig_type=std_logic lab=out}
C {lab_pin.sym} 2000 30 0 1 {name=l71 sig_type=std_logic lab=miller}
C {lab_pin.sym} 1980 0 0 0 {name=l72 sig_type=std_logic lab=vss}
T {nulling resistor, about 200 kohm} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 150 0 0 {name=CC model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 120 0 1 {name=l73 sig_type=std_logic lab=x}
C {lab_pin.sym} 2000 180 0 1 {name=l74 sig_type=std_logic lab=miller}
T {miller capacitor, about 5 pF} 2060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=CV model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 330 0 1 {name=l76 sig_type=std_logic lab=out}
T {holds the gate line to vdd at 1 MHz} 2060 290 0 0 0.2 0.2 {}
T {estimated wire loads} -40 600 0 0 0.3 0.3 {}
C {capa.sym} 0 700 0 0 {name=CW1 value=20f m=1 device="wire load"}
C {lab_pin.sym} 0 670 0 1 {name=l900 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 730 0 1 {name=l901 sig_type=std_logic lab=vss}
C {capa.sym} 100 700 0 0 {name=CW2 value=20f m=1 device="wire load"}
C {lab_pin.sym} 100 670 0 1 {name=l902 sig_type=std_logic lab=xd}
C {lab_pin.sym} 100 730 0 1 {name=l903 sig_type=std_logic lab=vss}
C {capa.sym} 200 700 0 0 {name=CW3 value=30f m=1 device="wire load"}
C {lab_pin.sym} 200 670 0 1 {name=l904 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 200 730 0 1 {name=l905 sig_type=std_logic lab=vss}
C {capa.sym} 300 700 0 0 {name=CW4 value=10f m=1 device="wire load"}
C {lab_pin.sym} 300 670 0 1 {name=l906 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 300 730 0 1 {name=l907 sig_type=std_logic lab=vss}
C {capa.sym} 400 700 0 0 {name=CW5 value=10f m=1 device="wire load"}
C {lab_pin.sym} 400 670 0 1 {name=l908 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 730 0 1 {name=l909 sig_type=std_logic lab=vss}
C {capa.sym} 500 700 0 0 {name=CW6 value=10f m=1 device="wire load"}
C {lab_pin.sym} 500 670 0 1 {name=l910 sig_type=std_logic lab=folda}
C {lab_pin.sym} 500 730 0 1 {name=l911 sig_type=std_logic lab=vss}
C {capa.sym} 600 700 0 0 {name=CW7 value=10f m=1 device="wire load"}
C {lab_pin.sym} 600 670 0 1 {name=l912 sig_type=std_logic lab=foldb}
C {lab_pin.sym} 600 730 0 1 {name=l913 sig_type=std_logic lab=vss}
C {capa.sym} 700 700 0 0 {name=CW8 value=30f m=1 device="wire load"}
C {lab_pin.sym} 700 670 0 1 {name=l914 sig_type=std_logic lab=out}
C {lab_pin.sym} 700 730 0 1 {name=l915 sig_type=std_logic lab=vss}
