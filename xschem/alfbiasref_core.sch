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
C {iopin.sym} 0 -320 0 0 {name=p5 lab=vp}
C {iopin.sym} 0 -300 0 0 {name=p6 lab=vn}
C {iopin.sym} 0 -280 0 0 {name=p7 lab=vd}
C {iopin.sym} 0 -260 0 0 {name=p8 lab=key0}
C {iopin.sym} 0 -240 0 0 {name=p9 lab=key1}
C {iopin.sym} 0 -220 0 0 {name=p10 lab=key2}

T {P1/P2 pair, W/L 2 keeps 0.2 V of overdrive at 2 uA;
64 um2 per finger pair gives 0.5 mV sigma Vth} 200 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MP1 L=8 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l12 lab=vg}
C {lab_pin.sym} 320 -370 0 1 {name=l13 lab=c1}
C {lab_pin.sym} 320 -400 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MP2 L=8 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 480 -400 0 0 {name=l22 lab=vg}
C {lab_pin.sym} 520 -370 0 1 {name=l23 lab=c2}
C {lab_pin.sym} 520 -400 0 1 {name=l24 lab=vdd}
T {cascodes hold both drains at vcas + Vsg, so the pair matches at any branch voltage} 200 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -260 0 0 {name=MC1 L=1 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -290 0 1 {name=l31 lab=c1}
C {lab_pin.sym} 280 -260 0 0 {name=l32 lab=vcas}
C {lab_pin.sym} 320 -230 0 1 {name=l33 lab=vp}
C {lab_pin.sym} 320 -260 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -260 0 0 {name=MC2 L=1 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -290 0 1 {name=l41 lab=c2}
C {lab_pin.sym} 480 -260 0 0 {name=l42 lab=vcas}
C {lab_pin.sym} 520 -230 0 1 {name=l43 lab=vn}
C {lab_pin.sym} 520 -260 0 1 {name=l44 lab=vdd}
T {pair dummies} 700 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MPD[1:0] L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 680 -400 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 720 -370 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 720 -400 0 1 {name=l54 lab=vdd}

T {DTMOS units: gate, drain and own p-well tied; W/L 30 keeps the
inversion coefficient under 0.1 at DT0's highest current (W/L 20 gave 0.14)} 200 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=MDT0 L=1 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l61 lab=vp}
C {lab_pin.sym} 280 -60 0 0 {name=l62 lab=vp}
C {lab_pin.sym} 320 -30 0 1 {name=l63 lab=s0}
C {lab_pin.sym} 320 -60 0 1 {name=l64 lab=vp}
T {bank, K = 8 + 2/3 of the keyed count} 500 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=MDT[7:0] L=1 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -90 0 1 {name=l71 lab=vd}
C {lab_pin.sym} 480 -60 0 0 {name=l72 lab=vd}
C {lab_pin.sym} 520 -30 0 1 {name=l73 lab=sb[7:0]}
C {lab_pin.sym} 520 -60 0 1 {name=l74 lab=vd}
T {keyed two-thirds units, four of the six fingers} 900 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -60 0 0 {name=MDK[2:0] L=1 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=l75 lab=vd}
C {lab_pin.sym} 880 -60 0 0 {name=l76 lab=vd}
C {lab_pin.sym} 920 -30 0 1 {name=l77 lab=sk[2:0]}
C {lab_pin.sym} 920 -60 0 1 {name=l78 lab=vd}
T {array dummies} 700 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -60 0 0 {name=MDD[2:0] L=1 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -90 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 680 -60 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 720 -30 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 720 -60 0 1 {name=l84 lab=vss}

T {keying switches: 0.1 mV drop at a bank unit's 0.15 uA; L 0.5 keeps
an open unit's leakage low at ff_hot} 200 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 140 0 0 {name=MS[7:0] L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 110 0 1 {name=l91 lab=sb[7:0]}
C {lab_pin.sym} 480 140 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 520 170 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 520 140 0 1 {name=l94 lab=vss}
T {two-thirds width for a two-thirds unit} 900 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 140 0 0 {name=MSK[2:0] L=0.5 W=1.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 110 0 1 {name=l95 lab=sk[2:0]}
C {lab_pin.sym} 880 140 0 0 {name=l96 lab=key2,key1,key0}
C {lab_pin.sym} 920 170 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 920 140 0 1 {name=l98 lab=vss}
T {nine bank switches in parallel for the mean K of 9, so DT0 drops what a bank unit drops} 200 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 140 0 0 {name=MS0[8:0] L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 110 0 1 {name=l101 lab=s0}
C {lab_pin.sym} 280 140 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 320 170 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 320 140 0 1 {name=l104 lab=vss}
