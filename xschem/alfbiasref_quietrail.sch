v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -40 -460 0 0 0.4 0.4 {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 -360 0 0 {name=p3 lab=vddq}
C {iopin.sym} 0 -340 0 0 {name=p4 lab=activeb}
C {ipin.sym} 0 -320 0 0 {name=p5 lab=magb0}
C {ipin.sym} 0 -300 0 0 {name=p6 lab=magb1}
C {ipin.sym} 0 -280 0 0 {name=p7 lab=magb2}
C {ipin.sym} 0 -260 0 0 {name=p8 lab=magb3}
C {ipin.sym} 0 -240 0 0 {name=p9 lab=magb4}
C {ipin.sym} 0 -220 0 0 {name=p10 lab=magb5}
C {opin.sym} 0 -200 0 0 {name=p11 lab=magq0}
C {opin.sym} 0 -180 0 0 {name=p12 lab=magq1}
C {opin.sym} 0 -160 0 0 {name=p13 lab=magq2}
C {opin.sym} 0 -140 0 0 {name=p14 lab=magq3}
C {opin.sym} 0 -120 0 0 {name=p15 lab=magq4}
C {opin.sym} 0 -100 0 0 {name=p16 lab=magq5}

T {supply of R2's gate buffers. The on switches' 1 pF of gate drives C dV/dt into the R2 chain
as the rail moves, so the rail follows vdd with 30 us: a 0.18 V step then injects 6 nA} 200 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 -400 0 0 {name=RQ[9:0] W=0.35 L=323 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -430 0 1 {name=l11 lab=vdd,q[8:0]}
C {lab_pin.sym} 300 -370 0 1 {name=l12 lab=q[8:0],vddq}
C {lab_pin.sym} 280 -400 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -400 0 0 {name=CQ model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -430 0 1 {name=l21 lab=vddq}
C {lab_pin.sym} 500 -370 0 1 {name=l22 lab=vss}

T {the rail is charged through this switch while the start-up acts, so the 30 us time constant
never enters a power-up} 700 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MQ L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l32 lab=activeb}
C {lab_pin.sym} 820 -370 0 1 {name=l33 lab=vddq}
C {lab_pin.sym} 820 -400 0 1 {name=l34 lab=vdd}

T {in a supply dip the rail follows vdd down to one lvt threshold above it, so R2's buffers keep
their code and the rail is near vdd when the supply returns. Off in operation and on a 0.18 V step} 1100 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=MQD L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l41 lab=vddq}
C {lab_pin.sym} 1180 -400 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1220 -370 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 -400 0 1 {name=l44 lab=vddq}

T {R2's switch gates, buffered from the decoder's magb lines onto the rail. The buffers sit in the
rail's own n-well, so the decoder keeps one supply and the flow can place it} 200 -160 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_4.sym} 300 -60 0 0 {name=xmagq0 VGND=vss VNB=vss VPB=vddq VPWR=vddq prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 -60 0 0 {name=l60 lab=magb0}
C {lab_pin.sym} 340 -60 0 1 {name=l61 lab=magq0}
C {sky130_stdcells/buf_4.sym} 500 -60 0 0 {name=xmagq1 VGND=vss VNB=vss VPB=vddq VPWR=vddq prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 -60 0 0 {name=l62 lab=magb1}
C {lab_pin.sym} 540 -60 0 1 {name=l63 lab=magq1}
C {sky130_stdcells/buf_4.sym} 700 -60 0 0 {name=xmagq2 VGND=vss VNB=vss VPB=vddq VPWR=vddq prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 -60 0 0 {name=l64 lab=magb2}
C {lab_pin.sym} 740 -60 0 1 {name=l65 lab=magq2}
C {sky130_stdcells/buf_4.sym} 900 -60 0 0 {name=xmagq3 VGND=vss VNB=vss VPB=vddq VPWR=vddq prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 -60 0 0 {name=l66 lab=magb3}
C {lab_pin.sym} 940 -60 0 1 {name=l67 lab=magq3}
C {sky130_stdcells/buf_4.sym} 1100 -60 0 0 {name=xmagq4 VGND=vss VNB=vss VPB=vddq VPWR=vddq prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1060 -60 0 0 {name=l68 lab=magb4}
C {lab_pin.sym} 1140 -60 0 1 {name=l69 lab=magq4}
C {sky130_stdcells/buf_4.sym} 1300 -60 0 0 {name=xmagq5 VGND=vss VNB=vss VPB=vddq VPWR=vddq prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1260 -60 0 0 {name=l70 lab=magb5}
C {lab_pin.sym} 1340 -60 0 1 {name=l71 lab=magq5}
