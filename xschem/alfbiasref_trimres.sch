v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname w=@w l=@l wsw=@wsw"
template="w=1.41 l=13.73 wsw=104"
}
V {}
S {.param w=1.41 l=13.73 wsw=104
.param n0=\{max(1,floor(wsw/4+0.5))\}
.param n1=\{max(1,floor(wsw/8+0.5))\}
.param n2=\{max(1,floor(wsw/16+0.5))\}
.param n3=\{max(1,floor(wsw/32+0.5))\}
.param n4=\{max(1,floor(wsw/64+0.5))\}
.param n5=\{max(1,floor(wsw/128+0.5))\}}
E {}
C {devices/iopin.sym} -200 -600 0 0 {name=p100 lab=a}
C {devices/iopin.sym} -200 -570 0 0 {name=p101 lab=b}
C {devices/iopin.sym} -200 -540 0 0 {name=p102 lab=vss}
C {devices/iopin.sym} -200 -510 0 0 {name=p103 lab=mag0}
C {devices/iopin.sym} -200 -480 0 0 {name=p104 lab=mag1}
C {devices/iopin.sym} -200 -450 0 0 {name=p105 lab=mag2}
C {devices/iopin.sym} -200 -420 0 0 {name=p106 lab=mag3}
C {devices/iopin.sym} -200 -390 0 0 {name=p107 lab=mag4}
C {devices/iopin.sym} -200 -360 0 0 {name=p108 lab=mag5}
T {written by xschem/alfbiasref_trimres.py, do not edit} -200 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=RF[76:0]
W=w
L=l
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=p1 sig_type=std_logic lab=a,f[75:0]}
C {devices/lab_pin.sym} 0 -270 0 0 {name=p2 sig_type=std_logic lab=f[75:0],h}
C {devices/lab_pin.sym} -20 -300 0 0 {name=p3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 150 -300 0 0 {name=RH[3:0]
W=w
L=l
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 150 -330 0 0 {name=p4 sig_type=std_logic lab=h*4}
C {devices/lab_pin.sym} 150 -270 0 0 {name=p5 sig_type=std_logic lab=s5*4}
C {devices/lab_pin.sym} 130 -300 0 0 {name=p6 sig_type=std_logic lab=vss}
T {fixed part, 77 units and four in parallel: R(code) = (140.25 - code) units} 30 -360 0 0 0.2 0.2 {}
T {one unit throughout so segment ratios hold} 30 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=R5[31:0]
W=w
L=l
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -330 0 0 {name=p7 sig_type=std_logic lab=s5,t5[30:0]}
C {devices/lab_pin.sym} 300 -270 0 0 {name=p8 sig_type=std_logic lab=t5[30:0],s4}
C {devices/lab_pin.sym} 280 -300 0 0 {name=p9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M5
L=0.2
W="'wsw/32'"
nf="'n5'"
mult=1
ad="'int((n5+1)/2)*wsw/32/n5*0.29'"
pd="'2*int((n5+1)/2)*(wsw/32/n5+0.29)'"
as="'int((n5+2)/2)*wsw/32/n5*0.29'"
ps="'2*int((n5+2)/2)*(wsw/32/n5+0.29)'"
nrd="'0.29/(wsw/32)'" nrs="'0.29/(wsw/32)'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=p10 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 420 -70 0 1 {name=p11 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 380 -100 0 0 {name=p12 sig_type=std_logic lab=mag5}
C {devices/lab_pin.sym} 420 -100 0 1 {name=p13 sig_type=std_logic lab=vss}
T {w = wsw/32 so ron/r matches every segment} 430 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=R4[15:0]
W=w
L=l
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=p14 sig_type=std_logic lab=s4,t4[14:0]}
C {devices/lab_pin.sym} 600 -270 0 0 {name=p15 sig_type=std_logic lab=t4[14:0],s3}
C {devices/lab_pin.sym} 580 -300 0 0 {name=p16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M4
L=0.2
W="'wsw/16'"
nf="'n4'"
mult=1
ad="'int((n4+1)/2)*wsw/16/n4*0.29'"
pd="'2*int((n4+1)/2)*(wsw/16/n4+0.29)'"
as="'int((n4+2)/2)*wsw/16/n4*0.29'"
ps="'2*int((n4+2)/2)*(wsw/16/n4+0.29)'"
nrd="'0.29/(wsw/16)'" nrs="'0.29/(wsw/16)'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=p17 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 720 -70 0 1 {name=p18 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 680 -100 0 0 {name=p19 sig_type=std_logic lab=mag4}
C {devices/lab_pin.sym} 720 -100 0 1 {name=p20 sig_type=std_logic lab=vss}
T {w = wsw/16 so ron/r matches every segment} 730 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -300 0 0 {name=R3[7:0]
W=w
L=l
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -330 0 0 {name=p21 sig_type=std_logic lab=s3,t3[6:0]}
C {devices/lab_pin.sym} 900 -270 0 0 {name=p22 sig_type=std_logic lab=t3[6:0],s2}
C {devices/lab_pin.sym} 880 -300 0 0 {name=p23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M3
L=0.2
W="'wsw/8'"
nf="'n3'"
mult=1
ad="'int((n3+1)/2)*wsw/8/n3*0.29'"
pd="'2*int((n3+1)/2)*(wsw/8/n3+0.29)'"
as="'int((n3+2)/2)*wsw/8/n3*0.29'"
ps="'2*int((n3+2)/2)*(wsw/8/n3+0.29)'"
nrd="'0.29/(wsw/8)'" nrs="'0.29/(wsw/8)'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=p24 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=p25 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 980 -100 0 0 {name=p26 sig_type=std_logic lab=mag3}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=p27 sig_type=std_logic lab=vss}
T {w = wsw/8 so ron/r matches every segment} 1030 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -300 0 0 {name=R2[3:0]
W=w
L=l
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -330 0 0 {name=p28 sig_type=std_logic lab=s2,t2[2:0]}
C {devices/lab_pin.sym} 1200 -270 0 0 {name=p29 sig_type=std_logic lab=t2[2:0],s1}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=p30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=M2
L=0.2
W="'wsw/4'"
nf="'n2'"
mult=1
ad="'int((n2+1)/2)*wsw/4/n2*0.29'"
pd="'2*int((n2+1)/2)*(wsw/4/n2+0.29)'"
as="'int((n2+2)/2)*wsw/4/n2*0.29'"
ps="'2*int((n2+2)/2)*(wsw/4/n2+0.29)'"
nrd="'0.29/(wsw/4)'" nrs="'0.29/(wsw/4)'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=p31 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=p32 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=p33 sig_type=std_logic lab=mag2}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=p34 sig_type=std_logic lab=vss}
T {w = wsw/4 so ron/r matches every segment} 1330 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -300 0 0 {name=R1X[3:0]
W=w
L=l
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -330 0 0 {name=p35 sig_type=std_logic lab=s1,u1[2:0]}
C {devices/lab_pin.sym} 1500 -270 0 0 {name=p36 sig_type=std_logic lab=u1[2:0],s0}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=p37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 -300 0 0 {name=R1Y[3:0]
W=w
L=l
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -330 0 0 {name=p38 sig_type=std_logic lab=s1,v1[2:0]}
C {devices/lab_pin.sym} 1560 -270 0 0 {name=p39 sig_type=std_logic lab=v1[2:0],s0}
C {devices/lab_pin.sym} 1540 -300 0 0 {name=p40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M1
L=0.2
W="'wsw/2'"
nf="'n1'"
mult=1
ad="'int((n1+1)/2)*wsw/2/n1*0.29'"
pd="'2*int((n1+1)/2)*(wsw/2/n1+0.29)'"
as="'int((n1+2)/2)*wsw/2/n1*0.29'"
ps="'2*int((n1+2)/2)*(wsw/2/n1+0.29)'"
nrd="'0.29/(wsw/2)'" nrs="'0.29/(wsw/2)'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=p41 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=p42 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=p43 sig_type=std_logic lab=mag1}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=p44 sig_type=std_logic lab=vss}
T {w = wsw/2 so ron/r matches every segment} 1630 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -300 0 0 {name=R0X[1:0]
W=w
L=l
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -330 0 0 {name=p45 sig_type=std_logic lab=s0,u0[0:0]}
C {devices/lab_pin.sym} 1800 -270 0 0 {name=p46 sig_type=std_logic lab=u0[0:0],b}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=p47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1860 -300 0 0 {name=R0Y[1:0]
W=w
L=l
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1860 -330 0 0 {name=p48 sig_type=std_logic lab=s0,v0[0:0]}
C {devices/lab_pin.sym} 1860 -270 0 0 {name=p49 sig_type=std_logic lab=v0[0:0],b}
C {devices/lab_pin.sym} 1840 -300 0 0 {name=p50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -100 0 0 {name=M0
L=0.2
W="'wsw'"
nf="'n0'"
mult=1
ad="'int((n0+1)/2)*wsw/n0*0.29'"
pd="'2*int((n0+1)/2)*(wsw/n0+0.29)'"
as="'int((n0+2)/2)*wsw/n0*0.29'"
ps="'2*int((n0+2)/2)*(wsw/n0+0.29)'"
nrd="'0.29/(wsw)'" nrs="'0.29/(wsw)'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=p51 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=p52 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=p53 sig_type=std_logic lab=mag0}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=p54 sig_type=std_logic lab=vss}
T {w = wsw, widest switch on the lsb} 1930 -60 0 0 0.2 0.2 {}
