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
C {iopin.sym} 0 -340 0 0 {name=p4 lab=x}
C {iopin.sym} 0 -320 0 0 {name=p5 lab=vp}
C {iopin.sym} 0 -300 0 0 {name=p6 lab=nbias}
C {iopin.sym} 0 -280 0 0 {name=p7 lab=xd}

T {active-node pull-up, about 0.27 uA at tt: two long devices in series, short enough
that the stack's own capacitance charges within the supply ramp} 200 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MU[1:0] L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l11 lab=vdd,u0}
C {lab_pin.sym} 280 -400 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 320 -370 0 1 {name=l13 lab=u0,active}
C {lab_pin.sym} 320 -400 0 1 {name=l14 lab=vdd}
T {lvt replica with only its gate on vp: nA at the false point, about 2 uA in operation,
so the 0.27 uA threshold holds for any offset. a DTMOS replica with its body on vp and its
drain near ground took a vdd-dependent junction current from DT0 at 110 C} 200 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -220 0 0 {name=MR L=1 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -250 0 1 {name=l21 lab=active}
C {lab_pin.sym} 280 -220 0 0 {name=l22 lab=vp}
C {lab_pin.sym} 320 -190 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 -220 0 1 {name=l24 lab=vss}

T {inverter, long channels limit crowbar while active crosses} 600 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MIP L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 680 -400 0 0 {name=l32 lab=active}
C {lab_pin.sym} 720 -370 0 1 {name=l33 lab=activeb}
C {lab_pin.sym} 720 -400 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MIN L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l41 lab=activeb}
C {lab_pin.sym} 680 -300 0 0 {name=l42 lab=active}
C {lab_pin.sym} 720 -270 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 720 -300 0 1 {name=l44 lab=vss}

T {pulls vg low while the units carry no current} 1000 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -400 0 0 {name=MPG L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l51 lab=vg}
C {lab_pin.sym} 1080 -400 0 0 {name=l52 lab=active}
C {lab_pin.sym} 1120 -370 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1120 -400 0 1 {name=l54 lab=vss}
T {holds the second-stage gate at vdd so that stage cannot fight the pull} 1000 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -260 0 0 {name=MHX L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -290 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1080 -260 0 0 {name=l62 lab=activeb}
C {lab_pin.sym} 1120 -230 0 1 {name=l63 lab=x}
C {lab_pin.sym} 1120 -260 0 1 {name=l64 lab=vdd}
T {about 0.27 uA into vp, so the amplifier drives towards more current at any offset;
the switch sits at the vp end so the stack's charge never reaches vp after release} 1000 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=MJ L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l71 lab=j0}
C {lab_pin.sym} 1080 -100 0 0 {name=l72 lab=activeb}
C {lab_pin.sym} 1120 -70 0 1 {name=l73 lab=vp}
C {lab_pin.sym} 1120 -100 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=MJL[1:0] L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l81 lab=vdd,j1}
C {lab_pin.sym} 1280 -100 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1320 -70 0 1 {name=l83 lab=j1,j0}
C {lab_pin.sym} 1320 -100 0 1 {name=l84 lab=vdd}

T {wire loads} 200 -100 0 0 0.3 0.3 {}
C {capa.sym} 300 0 0 0 {name=CW1 value=5f m=1 device="wire load"}
C {lab_pin.sym} 300 -30 0 1 {name=l91 lab=active}
C {lab_pin.sym} 300 30 0 1 {name=l92 lab=vss}
C {capa.sym} 400 0 0 0 {name=CW2 value=5f m=1 device="wire load"}
C {lab_pin.sym} 400 -30 0 1 {name=l93 lab=activeb}
C {lab_pin.sym} 400 30 0 1 {name=l94 lab=vss}
