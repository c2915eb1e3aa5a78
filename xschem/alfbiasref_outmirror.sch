v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -40 -460 0 0 0.4 0.4 {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 -360 0 0 {name=p3 lab=vg}
C {iopin.sym} 0 -340 0 0 {name=p4 lab=vcas}
C {iopin.sym} 0 -320 0 0 {name=p5 lab=iout1}
C {iopin.sym} 0 -300 0 0 {name=p6 lab=iout2}
C {iopin.sym} 0 -280 0 0 {name=p7 lab=active}
C {iopin.sym} 0 -260 0 0 {name=p8 lab=activeb}

T {copies at four times the area of P1/P2 at the same W/L, in P1/P2's 4 um fingers: L 16 um shares
their model bin (8 to 20.2 um), so the ratio holds over temperature} 200 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MO[1:0] L=16 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l12 lab=vf}
C {lab_pin.sym} 320 -370 0 1 {name=l13 lab=o[1:0]}
C {lab_pin.sym} 320 -400 0 1 {name=l14 lab=vdd}
T {cascodes as the core's} 360 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -40 0 0 {name=MOC[1:0] L=1 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l21 lab=o[1:0]}
C {lab_pin.sym} 280 -40 0 0 {name=l22 lab=vcas}
C {lab_pin.sym} 320 -10 0 1 {name=l23 lab=iout2,iout1}
C {lab_pin.sym} 320 -40 0 1 {name=l24 lab=vdd}

T {output filter: 100 kHz with the copies' gates to vdd, outside the loop. No other device on vf,
because a leak there moves both copies through the resistor} 1300 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -400 0 0 {name=RF W=0.35 L=280 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -430 0 1 {name=l81 lab=vg}
C {lab_pin.sym} 1400 -370 0 1 {name=l82 lab=vf}
C {lab_pin.sym} 1380 -400 0 0 {name=l83 lab=vss}
T {bypass while the start-up acts, so vf follows vg from zero current to release. W 4 um: vf must keep up with the
pull-down's slew, or the charge left on the output gates lifts vg when the pull-down fades} 1500 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -260 0 0 {name=MBN L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -290 0 1 {name=l84 lab=vg}
C {lab_pin.sym} 1580 -260 0 0 {name=l85 lab=active}
C {lab_pin.sym} 1620 -230 0 1 {name=l86 lab=vf}
C {lab_pin.sym} 1620 -260 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -260 0 0 {name=MBP L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -290 0 1 {name=l88 lab=vg}
C {lab_pin.sym} 1780 -260 0 0 {name=l89 lab=activeb}
C {lab_pin.sym} 1820 -230 0 1 {name=l90 lab=vf}
C {lab_pin.sym} 1820 -260 0 1 {name=l91 lab=vdd}
T {cascodes fully on while active, so the main branches conduct as soon as vg comes down} 2000 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -260 0 0 {name=MCS L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -290 0 1 {name=l192 lab=vcas}
C {lab_pin.sym} 1980 -260 0 0 {name=l193 lab=active}
C {lab_pin.sym} 2020 -230 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 2020 -260 0 1 {name=l195 lab=vss}

T {1 pF on each output takes the 1 ns supply edge that the cascode's drain junction and overlap
couple into the output, about 1.4 fC, so the load's gate sees under 2 mV} 1300 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CO1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l92 lab=iout1}
C {lab_pin.sym} 1400 30 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CO2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l94 lab=iout2}
C {lab_pin.sym} 1600 30 0 1 {name=l95 lab=vss}

T {cascode bias: 0.5 uA copy into an nmos mirror} 600 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MB L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 680 -400 0 0 {name=l32 lab=vg}
C {lab_pin.sym} 720 -370 0 1 {name=l33 lab=nb}
C {lab_pin.sym} 720 -400 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -260 0 0 {name=MND L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -290 0 1 {name=l41 lab=nb}
C {lab_pin.sym} 680 -260 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 720 -230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 720 -260 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -260 0 0 {name=MNS L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -290 0 1 {name=l51 lab=vcas}
C {lab_pin.sym} 880 -260 0 0 {name=l52 lab=nb}
C {lab_pin.sym} 920 -230 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 920 -260 0 1 {name=l54 lab=vss}
T {W/L 0.07 diode: Vsg about 0.2 V above the main device's, which is
the main devices' drain-source headroom} 1000 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MW L=6 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 880 -400 0 0 {name=l62 lab=vcas}
C {lab_pin.sym} 920 -370 0 1 {name=l63 lab=vcas}
C {lab_pin.sym} 920 -400 0 1 {name=l64 lab=vdd}

T {wire loads} 200 100 0 0 0.3 0.3 {}
C {capa.sym} 300 200 0 0 {name=CW1 value=30f m=1 device="wire load"}
C {lab_pin.sym} 300 170 0 1 {name=l71 lab=iout1}
C {lab_pin.sym} 300 230 0 1 {name=l72 lab=vss}
C {capa.sym} 400 200 0 0 {name=CW2 value=30f m=1 device="wire load"}
C {lab_pin.sym} 400 170 0 1 {name=l73 lab=iout2}
C {lab_pin.sym} 400 230 0 1 {name=l74 lab=vss}
C {capa.sym} 500 200 0 0 {name=CW3 value=20f m=1 device="wire load"}
C {lab_pin.sym} 500 170 0 1 {name=l75 lab=vcas}
C {lab_pin.sym} 500 230 0 1 {name=l76 lab=vss}
C {capa.sym} 600 200 0 0 {name=CW4 value=20f m=1 device="wire load"}
C {lab_pin.sym} 600 170 0 1 {name=l77 lab=vf}
C {lab_pin.sym} 600 230 0 1 {name=l78 lab=vss}
