v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vg}
C {iopin.sym} -400 120 0 0 {name=p4 lab=x}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vp}
C {iopin.sym} -400 200 0 0 {name=p6 lab=nbias}
C {iopin.sym} -400 240 0 0 {name=p7 lab=xd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=active}
C {iopin.sym} -400 320 0 0 {name=p9 lab=activeb}
C {iopin.sym} -400 360 0 0 {name=p10 lab=pdx}
C {iopin.sym} -400 400 0 0 {name=p11 lab=pdxb}
C {iopin.sym} -400 440 0 0 {name=p12 lab=acting}
T {release sense} -40 -200 0 0 0.3 0.3 {}
T {a 0.16 uA pull-up, with 0.31 uA more while active (tt), against an lvt replica on vp.} -40 -170 0 0 0.2 0.2 {}
T {The replica path also waits for nbias, so the amplifier is biased before it takes over.} -40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=ULO[3:0] L=20 W=0.5 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=lo[2:0],active}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd,lo[2:0]}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {stacked so each device stays in its bins} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=UHI[1:0] L=20 W=0.5 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 sig_type=std_logic lab=hi1,hi}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -30 0 1 {name=l7 sig_type=std_logic lab=vdd,hi1}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=MHS L=0.5 W=0.5 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 320 180 0 1 {name=l9 sig_type=std_logic lab=active}
C {lab_pin.sym} 280 150 0 0 {name=l10 sig_type=std_logic lab=activeb}
C {lab_pin.sym} 320 120 0 1 {name=l11 sig_type=std_logic lab=hi}
C {lab_pin.sym} 320 150 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {hysteresis: release 3x above re-arm} 360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CA model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 30 0 1 {name=l14 sig_type=std_logic lab=active}
T {sets active during a fast supply ramp} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MR L=0.6 W=80 nf=16 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l15 sig_type=std_logic lab=active}
C {lab_pin.sym} -20 300 0 0 {name=l16 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 20 330 0 1 {name=l17 sig_type=std_logic lab=rg}
C {lab_pin.sym} 20 300 0 1 {name=l18 sig_type=std_logic lab=vss}
T {replica, gate on vp only} 60 290 0 0 0.2 0.2 {}
T {gate through 0.93 Mohm: active carries the supply's fast edges from CA, and in triode the replica's
channel couples them into vp, where DT0 rectifies them. The gate draws nothing at dc} -300 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 620 0 0 {name=RR[2:0] W=0.35 L=333 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 590 0 1 {name=l17 lab=vp,r[1:0]}
C {lab_pin.sym} -200 650 0 1 {name=l18 lab=r[1:0],vpr}
C {lab_pin.sym} -220 620 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MRG L=0.5 W=8 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l19 sig_type=std_logic lab=rg}
C {lab_pin.sym} -20 450 0 0 {name=l20 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 480 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MIP L=1 W=0.5 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l23 sig_type=std_logic lab=activeb}
C {lab_pin.sym} 280 300 0 0 {name=l24 sig_type=std_logic lab=active}
C {lab_pin.sym} 320 270 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 300 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=MIN L=2 W=0.5 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l27 sig_type=std_logic lab=activeb}
C {lab_pin.sym} 280 450 0 0 {name=l28 sig_type=std_logic lab=active}
C {lab_pin.sym} 320 480 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 450 0 1 {name=l30 sig_type=std_logic lab=vss}
T {vg pull-down} 900 -200 0 0 0.3 0.3 {}
T {six L 1 um copies of the L 4 um diode under an L 8 um pull-up, so vg crosses the range where no main device conducts within about 1 us (ss_cold). A copy of the main device subtracts from it, so the} 900 -170 0 0 0.2 0.2 {}
T {pull-down fades as the branch current comes up. A small floor stays on until release.} 900 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=UT L=8 W=0.5 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l31 sig_type=std_logic lab=tsw}
C {lab_pin.sym} 880 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 150 0 0 {name=MTS L=0.5 W=0.5 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 920 180 0 1 {name=l35 sig_type=std_logic lab=tap}
C {lab_pin.sym} 880 150 0 0 {name=l36 sig_type=std_logic lab=activeb}
C {lab_pin.sym} 920 120 0 1 {name=l37 sig_type=std_logic lab=tsq}
C {lab_pin.sym} 920 150 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MD L=4 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l39 sig_type=std_logic lab=tap}
C {lab_pin.sym} 880 300 0 0 {name=l40 sig_type=std_logic lab=tap}
C {lab_pin.sym} 920 330 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MPD[5:0] L=1 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l43 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1180 300 0 0 {name=l44 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1220 330 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MBK L=8 W=4 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l47 sig_type=std_logic lab=bk}
C {lab_pin.sym} 1480 0 0 0 {name=l48 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1520 -30 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {one finger of P1} 1560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=MBD L=4 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l51 sig_type=std_logic lab=bk}
C {lab_pin.sym} 1480 150 0 0 {name=l52 sig_type=std_logic lab=bk}
C {lab_pin.sym} 1520 180 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 150 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MBS[4:0] L=4 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l55 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1480 300 0 0 {name=l56 sig_type=std_logic lab=bk}
C {lab_pin.sym} 1520 330 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=l58 sig_type=std_logic lab=vss}
T {brake} 1560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 450 0 0 {name=MBH[9:0] L=1 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1820 420 0 1 {name=l59 sig_type=std_logic lab=bh[9:0]}
C {lab_pin.sym} 1780 450 0 0 {name=l60 sig_type=std_logic lab=bk}
C {lab_pin.sym} 1820 480 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 450 0 1 {name=l62 sig_type=std_logic lab=vss}
T {once faded, short units add about five times the fading brake, so the charge that the output gates
give back to vg cannot start the pull-down again. A brown-out takes the branch current away and re-arms it} 1860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MBW[9:0] L=1 W=0.5 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l63 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1780 300 0 0 {name=l64 sig_type=std_logic lab=faded}
C {lab_pin.sym} 1820 330 0 1 {name=l65 sig_type=std_logic lab=bh[9:0]}
C {lab_pin.sym} 1820 300 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MFP L=1 W=0.5 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l67 sig_type=std_logic lab=faded}
C {lab_pin.sym} 1780 0 0 0 {name=l68 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1820 -30 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=MFN L=1 W=2 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1820 120 0 1 {name=l71 sig_type=std_logic lab=faded}
C {lab_pin.sym} 1780 150 0 0 {name=l72 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1820 180 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 150 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=UF L=6 W=6 nf=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l75 sig_type=std_logic lab=fl}
C {lab_pin.sym} 2080 0 0 0 {name=l76 sig_type=std_logic lab=fg}
C {lab_pin.sym} 2120 -30 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {floor: half a copy of the amplifier's load diode, so it follows the amplifier's bias and not the
supply. A floor from vdd overshot before the release at 1.98 V and the loop relaxed} 2160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 150 0 0 {name=MFS L=0.5 W=0.5 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2120 180 0 1 {name=l79 sig_type=std_logic lab=tapf}
C {lab_pin.sym} 2080 150 0 0 {name=l80 sig_type=std_logic lab=activeb}
C {lab_pin.sym} 2120 120 0 1 {name=l81 sig_type=std_logic lab=fsq}
C {lab_pin.sym} 2120 150 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MFD L=4 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l83 sig_type=std_logic lab=tapf}
C {lab_pin.sym} 2080 300 0 0 {name=l84 sig_type=std_logic lab=tapf}
C {lab_pin.sym} 2120 330 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 300 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 450 0 0 {name=MFM[1:0] L=4 W=1 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2120 420 0 1 {name=l87 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2080 450 0 0 {name=l88 sig_type=std_logic lab=tapf}
C {lab_pin.sym} 2120 480 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 450 0 1 {name=l90 sig_type=std_logic lab=vss}
T {x hold} 2500 -200 0 0 0.3 0.3 {}
T {x sits at the load-diode level while active, so the output balances its sink} 2500 -170 0 0 0.2 0.2 {}
T {at release and vg does not run past the working point.} 2500 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 0 0 0 {name=MHX L=0.5 W=0.5 nf=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2520 30 0 1 {name=l91 sig_type=std_logic lab=x}
C {lab_pin.sym} 2480 0 0 0 {name=l92 sig_type=std_logic lab=activeb}
C {lab_pin.sym} 2520 -30 0 1 {name=l93 sig_type=std_logic lab=xd}
C {lab_pin.sym} 2520 0 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {estimated wire loads} -40 700 0 0 0.3 0.3 {}
C {capa.sym} 0 800 0 0 {name=CW1 value=10f m=1 device="wire load"}
C {lab_pin.sym} 0 770 0 1 {name=l900 sig_type=std_logic lab=active}
C {lab_pin.sym} 0 830 0 1 {name=l901 sig_type=std_logic lab=vss}
C {capa.sym} 100 800 0 0 {name=CW2 value=5f m=1 device="wire load"}
C {lab_pin.sym} 100 770 0 1 {name=l902 sig_type=std_logic lab=activeb}
C {lab_pin.sym} 100 830 0 1 {name=l903 sig_type=std_logic lab=vss}
C {capa.sym} 200 800 0 0 {name=CW3 value=10f m=1 device="wire load"}
C {lab_pin.sym} 200 770 0 1 {name=l904 sig_type=std_logic lab=tap}
C {lab_pin.sym} 200 830 0 1 {name=l905 sig_type=std_logic lab=vss}
C {capa.sym} 300 800 0 0 {name=CW4 value=5f m=1 device="wire load"}
C {lab_pin.sym} 300 770 0 1 {name=l906 sig_type=std_logic lab=tapf}
C {lab_pin.sym} 300 830 0 1 {name=l907 sig_type=std_logic lab=vss}
C {capa.sym} 400 800 0 0 {name=CW5 value=5f m=1 device="wire load"}
C {lab_pin.sym} 400 770 0 1 {name=l908 sig_type=std_logic lab=bk}
C {lab_pin.sym} 400 830 0 1 {name=l909 sig_type=std_logic lab=vss}
C {capa.sym} 500 800 0 0 {name=CW6 value=5f m=1 device="wire load"}
C {lab_pin.sym} 500 770 0 1 {name=l910 sig_type=std_logic lab=faded}
C {lab_pin.sym} 500 830 0 1 {name=l911 sig_type=std_logic lab=vss}
T {floor gate: xd while active, vdd once released, so the floor leaves the amplifier alone in operation and
the operating point has no loop through it} 2300 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 300 0 0 {name=MFG L=0.5 W=0.5 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=l920 sig_type=std_logic lab=fg}
C {lab_pin.sym} 2280 300 0 0 {name=l921 sig_type=std_logic lab=activeb}
C {lab_pin.sym} 2320 330 0 1 {name=l922 sig_type=std_logic lab=xd}
C {lab_pin.sym} 2320 300 0 1 {name=l923 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 450 0 0 {name=MFU L=0.5 W=0.5 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2320 420 0 1 {name=l924 sig_type=std_logic lab=fg}
C {lab_pin.sym} 2280 450 0 0 {name=l925 sig_type=std_logic lab=active}
C {lab_pin.sym} 2320 480 0 1 {name=l926 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 450 0 1 {name=l927 sig_type=std_logic lab=vdd}
T {floor limit: four L 4 um units from the supply in series, so the floor cannot hold vg at ground
while the supply is still low. Without it the slow ramp released near 1 V and again near 1.08 V} 2500 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 450 0 0 {name=UL[3:0] L=4 W=0.5 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2520 420 0 1 {name=l928 sig_type=std_logic lab=fl,fu[2:0]}
C {lab_pin.sym} 2480 450 0 0 {name=l929 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 480 0 1 {name=l930 sig_type=std_logic lab=fu[2:0],fsw}
C {lab_pin.sym} 2520 450 0 1 {name=l931 sig_type=std_logic lab=vdd}
T {power-down} 600 1000 0 0 0.3 0.3 {}
T {Every device here that holds a node is off in operation. Leaks at ff_hot from the operating point, and the output's shift per nA into each node from a 1 nA source at ff_hot (commit 60dd4b7).} 600 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=MPA L=0.5 W=0.5 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=lpa1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1100 0 0 {name=lpa2 sig_type=std_logic lab=pdxb}
C {lab_pin.sym} 620 1130 0 1 {name=lpa3 sig_type=std_logic lab=active}
C {lab_pin.sym} 620 1100 0 1 {name=lpa4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 1100 0 0 {name=MTQ L=0.5 W=4 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 920 1070 0 1 {name=lpt1 sig_type=std_logic lab=tsw}
C {lab_pin.sym} 880 1100 0 0 {name=lpt2 sig_type=std_logic lab=pdslow}
C {lab_pin.sym} 920 1130 0 1 {name=lpt3 sig_type=std_logic lab=tsq}
C {lab_pin.sym} 920 1100 0 1 {name=lpt4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=MFQ L=0.5 W=0.5 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=lpf1 sig_type=std_logic lab=fsw}
C {lab_pin.sym} 1180 1100 0 0 {name=lpf2 sig_type=std_logic lab=pdx}
C {lab_pin.sym} 1220 1130 0 1 {name=lpf3 sig_type=std_logic lab=fsq}
C {lab_pin.sym} 1220 1100 0 1 {name=lpf4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=MPN L=1 W=0.5 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 1 {name=lpn1 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1480 1100 0 0 {name=lpn2 sig_type=std_logic lab=pdx}
C {lab_pin.sym} 1520 1130 0 1 {name=lpn3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1100 0 1 {name=lpn4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1100 0 0 {name=MPG L=0.5 W=2 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=lpg1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1100 0 0 {name=lpg2 sig_type=std_logic lab=pdxb}
C {lab_pin.sym} 1820 1130 0 1 {name=lpg3 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1820 1100 0 1 {name=lpg4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1100 0 0 {name=MPX L=0.5 W=0.5 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 1 {name=lpx1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1100 0 0 {name=lpx2 sig_type=std_logic lab=pdxb}
C {lab_pin.sym} 2120 1130 0 1 {name=lpx3 sig_type=std_logic lab=xd}
C {lab_pin.sym} 2120 1100 0 1 {name=lpx4 sig_type=std_logic lab=vdd}
T {active held high: the start-up stays armed, so pd's release starts it as a supply ramp does.
leak 0.25 pA, and 1 nA into active moves the output 1e-8 %} 660 1160 0 0 0.2 0.2 {}
T {pull-down cut. in series with MTS,
which is off in operation. Its gate
falls slowly on release (below).
W 4 um, because at W 0.5 um the switch
slowed the ramp's first rise at ss_cold
by 0.1 us. An lvt switch leaked 2.2 uA
in power-down at ff_hot through MPD} 960 1160 0 0 0.2 0.2 {}
T {floor cut, in series with MFS} 1260 1160 0 0 0.2 0.2 {}
T {leak 7.0 pA, 8.4e-4 % per nA
of output: 6e-6 %} 1560 1160 0 0 0.2 0.2 {}
T {vg to vdd. leak 0.08 pA, 3.7e-4 % per nA of
output with the loop closed: 3e-8 %} 1860 1160 0 0 0.2 0.2 {}
T {xd, and x through MHX, held at vdd. Without it vg's rise lifts x 0.47 V above vdd
through the miller capacitor, and the release overshot to 1.7 times the final current.
leak 0.19 pA, 0.12 % per nA of output: 2e-5 %} 2160 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=MTN L=1 W=0.5 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=ltn1 sig_type=std_logic lab=acting}
C {lab_pin.sym} 580 1400 0 0 {name=ltn2 sig_type=std_logic lab=pdxb}
C {lab_pin.sym} 620 1430 0 1 {name=ltn3 sig_type=std_logic lab=active}
C {lab_pin.sym} 620 1400 0 1 {name=ltn4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1400 0 0 {name=MTP L=0.5 W=0.5 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=ltp1 sig_type=std_logic lab=active}
C {lab_pin.sym} 880 1400 0 0 {name=ltp2 sig_type=std_logic lab=pdx}
C {lab_pin.sym} 920 1430 0 1 {name=ltp3 sig_type=std_logic lab=acting}
C {lab_pin.sym} 920 1400 0 1 {name=ltp4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MAD L=1 W=0.5 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=lad1 sig_type=std_logic lab=acting}
C {lab_pin.sym} 1180 1400 0 0 {name=lad2 sig_type=std_logic lab=pdx}
C {lab_pin.sym} 1220 1430 0 1 {name=lad3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1400 0 1 {name=lad4 sig_type=std_logic lab=vss}
T {acting follows active through a transmission gate, and drives MBN and MCS. In power-down it is
held low, so the cascode hold opens and MW draws nothing, and MBP alone closes the bypass near vdd.
A NOR gate here regenerated active's slow rise during the ramp, held vcas down earlier and released twice at ff_hot} 600 1300 0 0 0.2 0.2 {}
T {slow release of the pull-down: 1.24 Mohm and 1.8 pF, so after pd falls the pull-down current
rises over about a microsecond, as it does with the supply on a ramp. At the full supply it slewed vg past
its working point before the amplifier was biased: 1.6 to 1.8 times the final current and two
releases at ff_hot. MSU lifts the gate at once when pd rises. With pd low the gate sits at vss} 1500 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1700 0 0 {name=RS[3:0] W=0.35 L=333 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1670 0 1 {name=lrs1 lab=pdx,rs[2:0]}
C {lab_pin.sym} 1500 1730 0 1 {name=lrs2 lab=rs[2:0],pdslow}
C {lab_pin.sym} 1480 1700 0 0 {name=lrs3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1700 0 0 {name=CS model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1670 0 1 {name=lcs1 sig_type=std_logic lab=pdslow}
C {lab_pin.sym} 1800 1730 0 1 {name=lcs2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1700 0 0 {name=MSU L=0.5 W=0.5 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2120 1670 0 1 {name=lsu1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1700 0 0 {name=lsu2 sig_type=std_logic lab=pdxb}
C {lab_pin.sym} 2120 1730 0 1 {name=lsu3 sig_type=std_logic lab=pdslow}
C {lab_pin.sym} 2120 1700 0 1 {name=lsu4 sig_type=std_logic lab=vdd}
