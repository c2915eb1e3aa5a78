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
T {bias from vg} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MC L=8 W=4 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {one finger of the main device, about 0.5 uA} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MB0 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 150 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l8 sig_type=std_logic lab=vss}
T {nmos unit, long so the fold sinks add little offset} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MB1 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 240 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 270 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MP L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 360 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 390 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 360 0 0 {name=l16 sig_type=std_logic lab=vss}
T {feeds the pmos bias diode} 60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MD L=2 W=10 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l17 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 480 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 450 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {pmos unit, wide so the tail keeps its vdsat low at ss_cold} 60 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MF L=2 W=10 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l21 sig_type=std_logic lab=ncas}
C {lab_pin.sym} -20 600 0 0 {name=l22 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 570 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {feeds the cascode bias} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MK L=20 W=0.5 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l25 sig_type=std_logic lab=ncas}
C {lab_pin.sym} -20 720 0 0 {name=l26 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 20 750 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l28 sig_type=std_logic lab=vss}
T {sets the fold nodes near 0.25 V, w=0.42 has no valid ss bin} 60 710 0 0 0.2 0.2 {}
T {input pair} 360 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MT0 L=2 W=10 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l30 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {tail, six units, 1.5 uA} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 120 0 0 {name=MT1 L=2 W=10 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 420 150 0 0 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 120 0 0 {name=l34 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 90 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 120 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=MT2 L=2 W=10 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 240 0 0 {name=l38 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 210 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 240 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 360 0 0 {name=MT3 L=2 W=10 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 360 0 0 {name=l42 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 330 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 360 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=MT4 L=2 W=10 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 420 510 0 0 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 480 0 0 {name=l46 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 450 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 480 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MT5 L=2 W=10 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 600 0 0 {name=l50 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 570 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 720 0 0 {name=MI1 L=8 W=48 nf=8 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 420 750 0 0 {name=l53 sig_type=std_logic lab=folda}
C {lab_pin.sym} 380 720 0 0 {name=l54 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 690 0 0 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 720 0 0 {name=l56 sig_type=std_logic lab=tail}
T {lvt with body on its source for headroom at ss_cold, area for offset} 460 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 840 0 0 {name=MI2 L=8 W=48 nf=8 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l57 sig_type=std_logic lab=foldb}
C {lab_pin.sym} 380 840 0 0 {name=l58 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 810 0 0 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 840 0 0 {name=l60 sig_type=std_logic lab=tail}
T {matched to mi1} 460 830 0 0 0.2 0.2 {}
T {fold sinks} 760 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MSA0 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l61 sig_type=std_logic lab=folda}
C {lab_pin.sym} 780 0 0 0 {name=l62 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 30 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l64 sig_type=std_logic lab=vss}
T {fold sinks, four units a side, 1 uA} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=MSA1 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 820 90 0 0 {name=l65 sig_type=std_logic lab=folda}
C {lab_pin.sym} 780 120 0 0 {name=l66 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 150 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 120 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 240 0 0 {name=MSA2 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 820 210 0 0 {name=l69 sig_type=std_logic lab=folda}
C {lab_pin.sym} 780 240 0 0 {name=l70 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 270 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 240 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 360 0 0 {name=MSA3 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l73 sig_type=std_logic lab=folda}
C {lab_pin.sym} 780 360 0 0 {name=l74 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 390 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 360 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=MSB0 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l77 sig_type=std_logic lab=foldb}
C {lab_pin.sym} 780 480 0 0 {name=l78 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 510 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 480 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MSB1 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l81 sig_type=std_logic lab=foldb}
C {lab_pin.sym} 780 600 0 0 {name=l82 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 630 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 720 0 0 {name=MSB2 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 820 690 0 0 {name=l85 sig_type=std_logic lab=foldb}
C {lab_pin.sym} 780 720 0 0 {name=l86 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 750 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 720 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 840 0 0 {name=MSB3 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 820 810 0 0 {name=l89 sig_type=std_logic lab=foldb}
C {lab_pin.sym} 780 840 0 0 {name=l90 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 870 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 840 0 0 {name=l92 sig_type=std_logic lab=vss}
T {cascodes and load} 1160 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MCA L=2 W=4 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l93 sig_type=std_logic lab=x}
C {lab_pin.sym} 1180 0 0 0 {name=l94 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1220 30 0 0 {name=l95 sig_type=std_logic lab=folda}
C {lab_pin.sym} 1220 0 0 0 {name=l96 sig_type=std_logic lab=vss}
T {cascodes, 0.26 uA} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=MCB L=2 W=4 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1220 90 0 0 {name=l97 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1180 120 0 0 {name=l98 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1220 150 0 0 {name=l99 sig_type=std_logic lab=foldb}
C {lab_pin.sym} 1220 120 0 0 {name=l100 sig_type=std_logic lab=vss}
T {matched to mca} 1260 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 240 0 0 {name=MLA L=16 W=4 nf=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l101 sig_type=std_logic lab=x}
C {lab_pin.sym} 1180 240 0 0 {name=l102 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1220 210 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 240 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {lvt keeps the cascodes saturated at ss_cold, long for a small gm} 1260 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 360 0 0 {name=MLB L=16 W=4 nf=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1220 390 0 0 {name=l105 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1180 360 0 0 {name=l106 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1220 330 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 360 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {load diode, matched to mla} 1260 350 0 0 0.2 0.2 {}
T {output stage} 1560 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MO L=2 W=24 nf=4 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l109 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 0 0 0 {name=l110 sig_type=std_logic lab=x}
C {lab_pin.sym} 1620 -30 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {wide for gm2, the second pole sits on the gate line} 1660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 120 0 0 {name=MN0 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 90 0 0 {name=l113 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 120 0 0 {name=l114 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 150 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 120 0 0 {name=l116 sig_type=std_logic lab=vss}
T {sink, 18 units, 4.5 uA} 1660 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=MN1 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 210 0 0 {name=l117 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 240 0 0 {name=l118 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 270 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 240 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 360 0 0 {name=MN2 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l121 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 360 0 0 {name=l122 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 390 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 360 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 480 0 0 {name=MN3 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 450 0 0 {name=l125 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 480 0 0 {name=l126 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 510 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 480 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MN4 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l129 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 600 0 0 {name=l130 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 630 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 720 0 0 {name=MN5 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 690 0 0 {name=l133 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 720 0 0 {name=l134 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 750 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 720 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 840 0 0 {name=MN6 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 810 0 0 {name=l137 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 840 0 0 {name=l138 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 870 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 840 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 960 0 0 {name=MN7 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l141 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 960 0 0 {name=l142 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 990 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 960 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1080 0 0 {name=MN8 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 1050 0 0 {name=l145 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 1080 0 0 {name=l146 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 1110 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1080 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MN9 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l149 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 1200 0 0 {name=l150 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 1230 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1320 0 0 {name=MN10 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 1290 0 0 {name=l153 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 1320 0 0 {name=l154 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 1350 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1320 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1440 0 0 {name=MN11 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 1410 0 0 {name=l157 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 1440 0 0 {name=l158 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 1470 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1440 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1560 0 0 {name=MN12 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l161 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 1560 0 0 {name=l162 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 1590 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1560 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1680 0 0 {name=MN13 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 1650 0 0 {name=l165 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 1680 0 0 {name=l166 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 1710 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1680 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=MN14 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l169 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 1800 0 0 {name=l170 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 1830 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1800 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1920 0 0 {name=MN15 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 1890 0 0 {name=l173 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 1920 0 0 {name=l174 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 1950 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1920 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2040 0 0 {name=MN16 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 2010 0 0 {name=l177 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 2040 0 0 {name=l178 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 2070 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2040 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2160 0 0 {name=MN17 L=20 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 2130 0 0 {name=l181 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 2160 0 0 {name=l182 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 2190 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2160 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 2280 0 0 {name=RZ W=1 L=370 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2250 0 0 {name=l185 sig_type=std_logic lab=out}
C {lab_pin.sym} 1600 2310 0 0 {name=l186 sig_type=std_logic lab=miller}
C {lab_pin.sym} 1580 2280 0 0 {name=l187 sig_type=std_logic lab=vss}
T {120 kohm puts the zero near 150 kHz, on the branch-node pole} 1660 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2400 0 0 {name=CC model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 2370 0 0 {name=l188 sig_type=std_logic lab=x}
C {lab_pin.sym} 1600 2430 0 0 {name=l189 sig_type=std_logic lab=miller}
T {10 pF, bottom plate on the resistor side; sets the loop crossover near 150 kHz} 1660 2390 0 0 0.2 0.2 {}
