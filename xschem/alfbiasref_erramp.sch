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
T {bias from vg} -40 -160 0 0 0.3 0.3 {}
T {lvt copies of vg with 100 squares of degeneration, about 0.7 uA each. The loop vg, copy,} -40 -130 0 0 0.2 0.2 {}
T {sink, vg stays under 0.3, and the copies conduct before the main pair does.} -40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RC W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=sc}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=MC L=8 W=0.5 nf=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l4 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=sc}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 120 0 1 {name=l7 sig_type=std_logic lab=vdd}
T {sink bias} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 250 0 0 {name=MKP L=4 W=8 nf=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 440 280 0 1 {name=l8 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 440 220 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 250 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 440 250 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {cascode bias from the tail mirror, 1.4 uA} 480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MB1 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l12 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 150 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 120 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 120 0 1 {name=l15 sig_type=std_logic lab=vss}
T {nbias diode, two sink units} 660 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 120 0 0 {name=MB2 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 740 90 0 1 {name=l16 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 740 150 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 120 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 740 120 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=MK L=20 W=1.5 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l20 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 920 150 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 120 0 0 {name=l22 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 920 120 0 1 {name=l23 sig_type=std_logic lab=vss}
T {ncas diode, sized to keep folda about 0.1 V above the sinks' Vdsat at ss_cold} 960 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 400 0 0 {name=RT1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 370 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 430 0 1 {name=l25 sig_type=std_logic lab=st1}
C {lab_pin.sym} 880 400 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 520 0 0 {name=MTC1 L=8 W=0.5 nf=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 920 550 0 1 {name=l27 sig_type=std_logic lab=tbias}
C {lab_pin.sym} 920 490 0 1 {name=l28 sig_type=std_logic lab=st1}
C {lab_pin.sym} 880 520 0 0 {name=l29 sig_type=std_logic lab=vg}
C {lab_pin.sym} 920 520 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {tail copies, 1.4 uA} 960 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 400 0 0 {name=RT2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 370 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 430 0 1 {name=l32 sig_type=std_logic lab=st2}
C {lab_pin.sym} 1000 400 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 520 0 0 {name=MTC2 L=8 W=0.5 nf=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1040 550 0 1 {name=l34 sig_type=std_logic lab=tbias}
C {lab_pin.sym} 1040 490 0 1 {name=l35 sig_type=std_logic lab=st2}
C {lab_pin.sym} 1000 520 0 0 {name=l36 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1040 520 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MTB L=4 W=2 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l38 sig_type=std_logic lab=tbias}
C {lab_pin.sym} 20 580 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 550 0 0 {name=l40 sig_type=std_logic lab=tbias}
C {lab_pin.sym} 20 550 0 1 {name=l41 sig_type=std_logic lab=vss}
T {tail bias diode} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 550 0 0 {name=MTN L=4 W=2 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 320 520 0 1 {name=l42 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 580 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 550 0 0 {name=l44 sig_type=std_logic lab=tbias}
C {lab_pin.sym} 320 550 0 1 {name=l45 sig_type=std_logic lab=vss}
T {1:1 into the lvt mirror} 360 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 250 0 0 {name=MTD L=4 W=8 nf=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l46 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 220 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l48 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 250 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {tail mirror. A copy on vg needs 0.44 V of Vdsat at ss_cold, more than is left above a 0.6 V input} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 250 0 0 {name=MT L=4 W=8 nf=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 620 280 0 1 {name=l50 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 220 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 250 0 0 {name=l52 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 250 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {tail, weak inversion} 660 240 0 0 0.2 0.2 {}
T {input pair and folded cascode} 1300 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MI1 L=8 W=24 nf=4 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l54 sig_type=std_logic lab=folda}
C {lab_pin.sym} 1320 -30 0 1 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 0 0 0 {name=l56 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1320 0 0 1 {name=l57 sig_type=std_logic lab=tail}
T {lvt pair, 192 um2 each} 1360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MI2 L=8 W=24 nf=4 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l58 sig_type=std_logic lab=foldb}
C {lab_pin.sym} 1620 -30 0 1 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1580 0 0 0 {name=l60 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1620 0 0 1 {name=l61 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MSA1 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l62 sig_type=std_logic lab=folda}
C {lab_pin.sym} 1320 330 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 300 0 0 {name=l64 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1320 300 0 1 {name=l65 sig_type=std_logic lab=vss}
T {fold sinks, four units each} 1360 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=MSB1 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1920 270 0 1 {name=l66 sig_type=std_logic lab=foldb}
C {lab_pin.sym} 1920 330 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 300 0 0 {name=l68 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1920 300 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 300 0 0 {name=MSA2 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1380 270 0 1 {name=l70 sig_type=std_logic lab=folda}
C {lab_pin.sym} 1380 330 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 300 0 0 {name=l72 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1380 300 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1960 300 0 0 {name=MSB2 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1980 270 0 1 {name=l74 sig_type=std_logic lab=foldb}
C {lab_pin.sym} 1980 330 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 300 0 0 {name=l76 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1980 300 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1420 300 0 0 {name=MSA3 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1440 270 0 1 {name=l78 sig_type=std_logic lab=folda}
C {lab_pin.sym} 1440 330 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 300 0 0 {name=l80 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1440 300 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 300 0 0 {name=MSB3 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2040 270 0 1 {name=l82 sig_type=std_logic lab=foldb}
C {lab_pin.sym} 2040 330 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 300 0 0 {name=l84 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2040 300 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 300 0 0 {name=MSA4 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 1 {name=l86 sig_type=std_logic lab=folda}
C {lab_pin.sym} 1500 330 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 300 0 0 {name=l88 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1500 300 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 300 0 0 {name=MSB4 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2100 270 0 1 {name=l90 sig_type=std_logic lab=foldb}
C {lab_pin.sym} 2100 330 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 300 0 0 {name=l92 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2100 300 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=MCA L=2 W=24 nf=6 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1320 120 0 1 {name=l94 sig_type=std_logic lab=x}
C {lab_pin.sym} 1320 180 0 1 {name=l95 sig_type=std_logic lab=folda}
C {lab_pin.sym} 1280 150 0 0 {name=l96 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1320 150 0 1 {name=l97 sig_type=std_logic lab=vss}
T {wide cascodes lift folda. Fingers of W 4 um keep the bin of the first cut, whose ff model passes the parameter check} 1360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MCB L=2 W=24 nf=6 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 120 0 1 {name=l98 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1620 180 0 1 {name=l99 sig_type=std_logic lab=foldb}
C {lab_pin.sym} 1580 150 0 0 {name=l100 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1620 150 0 1 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -200 0 0 {name=MLA L=6 W=12 nf=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1320 -170 0 1 {name=l102 sig_type=std_logic lab=x}
C {lab_pin.sym} 1320 -230 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -200 0 0 {name=l104 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1320 -200 0 1 {name=l105 sig_type=std_logic lab=vdd}
T {load, same W/L as the output device} 1360 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -200 0 0 {name=MLB L=6 W=12 nf=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 1 {name=l106 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1620 -230 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -200 0 0 {name=l108 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1620 -200 0 1 {name=l109 sig_type=std_logic lab=vdd}
T {output stage} 2300 -160 0 0 0.3 0.3 {}
T {two load units against four sink units, so x sits at the load-diode level when the} 2300 -130 0 0 0.2 0.2 {}
T {output balances the sink. The start-up holds x there.} 2300 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 0 0 0 {name=MO[1:0] L=4 W=8 nf=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2320 30 0 1 {name=l110 sig_type=std_logic lab=out}
C {lab_pin.sym} 2320 -30 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 0 0 0 {name=l112 sig_type=std_logic lab=x}
C {lab_pin.sym} 2320 0 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=MN1 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=l114 sig_type=std_logic lab=out}
C {lab_pin.sym} 2320 330 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 300 0 0 {name=l116 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2320 300 0 1 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2360 300 0 0 {name=MN2 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2380 270 0 1 {name=l118 sig_type=std_logic lab=out}
C {lab_pin.sym} 2380 330 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 300 0 0 {name=l120 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2380 300 0 1 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2420 300 0 0 {name=MN3 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2440 270 0 1 {name=l122 sig_type=std_logic lab=out}
C {lab_pin.sym} 2440 330 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 300 0 0 {name=l124 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2440 300 0 1 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2480 300 0 0 {name=MN4 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2500 270 0 1 {name=l126 sig_type=std_logic lab=out}
C {lab_pin.sym} 2500 330 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 300 0 0 {name=l128 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2500 300 0 1 {name=l129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2800 0 0 0 {name=RZ W=1 L=600 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -30 0 1 {name=l130 sig_type=std_logic lab=out}
C {lab_pin.sym} 2800 30 0 1 {name=l131 sig_type=std_logic lab=miller}
C {lab_pin.sym} 2780 0 0 0 {name=l132 sig_type=std_logic lab=vss}
T {nulling resistor, about 200 kohm} 2860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 150 0 0 {name=CC model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 120 0 1 {name=l133 sig_type=std_logic lab=x}
C {lab_pin.sym} 2800 180 0 1 {name=l134 sig_type=std_logic lab=miller}
T {miller capacitor, about 5 pF} 2860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 300 0 0 {name=CV model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 270 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2800 330 0 1 {name=l136 sig_type=std_logic lab=out}
T {holds the gate line to vdd at 1 MHz} 2860 290 0 0 0.2 0.2 {}
T {estimated wire loads} -40 600 0 0 0.3 0.3 {}
C {capa.sym} 0 700 0 0 {name=CW1 value=20f m=1 device="wire load"}
C {lab_pin.sym} 0 670 0 1 {name=l137 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 730 0 1 {name=l138 sig_type=std_logic lab=vss}
C {capa.sym} 100 700 0 0 {name=CW2 value=20f m=1 device="wire load"}
C {lab_pin.sym} 100 670 0 1 {name=l139 sig_type=std_logic lab=xd}
C {lab_pin.sym} 100 730 0 1 {name=l140 sig_type=std_logic lab=vss}
C {capa.sym} 200 700 0 0 {name=CW3 value=30f m=1 device="wire load"}
C {lab_pin.sym} 200 670 0 1 {name=l141 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 200 730 0 1 {name=l142 sig_type=std_logic lab=vss}
C {capa.sym} 300 700 0 0 {name=CW4 value=10f m=1 device="wire load"}
C {lab_pin.sym} 300 670 0 1 {name=l143 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 300 730 0 1 {name=l144 sig_type=std_logic lab=vss}
C {capa.sym} 400 700 0 0 {name=CW5 value=10f m=1 device="wire load"}
C {lab_pin.sym} 400 670 0 1 {name=l145 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 730 0 1 {name=l146 sig_type=std_logic lab=vss}
C {capa.sym} 500 700 0 0 {name=CW6 value=10f m=1 device="wire load"}
C {lab_pin.sym} 500 670 0 1 {name=l147 sig_type=std_logic lab=folda}
C {lab_pin.sym} 500 730 0 1 {name=l148 sig_type=std_logic lab=vss}
C {capa.sym} 600 700 0 0 {name=CW7 value=10f m=1 device="wire load"}
C {lab_pin.sym} 600 670 0 1 {name=l149 sig_type=std_logic lab=foldb}
C {lab_pin.sym} 600 730 0 1 {name=l150 sig_type=std_logic lab=vss}
C {capa.sym} 700 700 0 0 {name=CW8 value=30f m=1 device="wire load"}
C {lab_pin.sym} 700 670 0 1 {name=l151 sig_type=std_logic lab=out}
C {lab_pin.sym} 700 730 0 1 {name=l152 sig_type=std_logic lab=vss}
C {capa.sym} 800 700 0 0 {name=CW9 value=10f m=1 device="wire load"}
C {lab_pin.sym} 800 670 0 1 {name=l153 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 800 730 0 1 {name=l154 sig_type=std_logic lab=vss}
C {capa.sym} 900 700 0 0 {name=CW10 value=10f m=1 device="wire load"}
C {lab_pin.sym} 900 670 0 1 {name=l155 sig_type=std_logic lab=tbias}
C {lab_pin.sym} 900 730 0 1 {name=l156 sig_type=std_logic lab=vss}
