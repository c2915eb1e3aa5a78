.subckt small vdd vss a0 a1 y0 y1
+ z

* gates
xor a0 a1 vss vss vdd vdd y0 sky130_fd_sc_hd__or2_2
xbuf a1 vss vss vdd vdd mid sky130_fd_sc_hd__buf_4
xand mid vdd vss vss vdd vdd y1 sky130_fd_sc_hd__and2_2
xlast mid vss vss vdd vdd z sky130_fd_sc_hd__buf_2

rload y0 vss 10k
xpull_a0_0 a0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
