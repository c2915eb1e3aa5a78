* alfbiasref top level

* trim chain units, shared with the trimres testbench. units of 3.44 kohm (R1) and 771 ohm (R2):
* R1/R2 = 4.47 puts the bank that the trim search picks at ss_cold and ff_hot on the inner codes, and wsw holds every switch under 0.5 %
* of its segment at L 0.2 um (0.48 % at ff, 110 C and 1.62 V), the shortest switch length whose models pass the parameter check at
* ff and 110 C. the R1 unit is 1.41 um wide, four times the area of a 0.69 um unit, because
* R1's mismatch sets the spread of the top current steps. its contact head, which has no
* temperature coefficient, is then a smaller share of the unit, which moves the bank chords
* and is taken up in R2's length
.param r1_w=1.41 r1_l=13.73 r1_wsw=104
.param r2_w=2.85 r2_l=5.49 r2_wsw=672

.subckt alfbiasref_open vdd vss iout1 iout2 bank0 bank1 mag0 mag1 mag2 mag3 mag4 mag5 pd vga vg vgc

* trim decode and pin pulls
xdec vdd vss bank0 bank1 mag0 mag1 mag2 mag3 mag4 mag5 key0 key1 key2
+ magb0 magb1 magb2 magb3 magb4 magb5 pd pdx pdxb alfbiasref_trim_dec
xrail vdd vss vddq activeb magb0 magb1 magb2 magb3 magb4 magb5 magq0 magq1 magq2 magq3 magq4 magq5 alfbiasref_quietrail

* blocks
xcore vdd vss vg vcas vp vn vd key0 key1 key2 alfbiasref_core
xamp vdd vss vn vp vga vgc x nbias xd alfbiasref_erramp
xstart vdd vss vg x vp nbias xd active activeb pdx pdxb acting alfbiasref_startup
xout vdd vss vg vcas iout1 iout2 acting activeb alfbiasref_outmirror

* trim chains, one shared code
xr1a vp vss vss magb0 magb1 magb2 magb3 magb4 magb5 alfbiasref_trimres w={r1_w} l={r1_l} wsw={r1_wsw}
xr1b vn vss vss magb0 magb1 magb2 magb3 magb4 magb5 alfbiasref_trimres w={r1_w} l={r1_l} wsw={r1_wsw}
xr2 vn vd vss magq0 magq1 magq2 magq3 magq4 magq5 alfbiasref_trimres w={r2_w} l={r2_l} wsw={r2_wsw}

* deep n-well junctions of the DTMOS units, which extraction does not give.
* each deep n-well is tied to its own unit's p-well, so only ps2dn is instanced:
* the shorted pw2dn carries nothing and stalls ngspice's transient
xps0 vss vp sky130_fd_pr__model__parasitic__diode_ps2dn area=114.3 perim=43
xps1 vss vd sky130_fd_pr__model__parasitic__diode_ps2dn area=114.3 perim=43
xps2 vss vd sky130_fd_pr__model__parasitic__diode_ps2dn area=114.3 perim=43
xps3 vss vd sky130_fd_pr__model__parasitic__diode_ps2dn area=114.3 perim=43
xps4 vss vd sky130_fd_pr__model__parasitic__diode_ps2dn area=114.3 perim=43
xps5 vss vd sky130_fd_pr__model__parasitic__diode_ps2dn area=114.3 perim=43
xps6 vss vd sky130_fd_pr__model__parasitic__diode_ps2dn area=114.3 perim=43
xps7 vss vd sky130_fd_pr__model__parasitic__diode_ps2dn area=114.3 perim=43
xps8 vss vd sky130_fd_pr__model__parasitic__diode_ps2dn area=114.3 perim=43
xps9 vss vd sky130_fd_pr__model__parasitic__diode_ps2dn area=89.57 perim=37.86
xps10 vss vd sky130_fd_pr__model__parasitic__diode_ps2dn area=89.57 perim=37.86
xps11 vss vd sky130_fd_pr__model__parasitic__diode_ps2dn area=89.57 perim=37.86

.ends alfbiasref_open

.subckt alfbiasref vdd vss iout1 iout2 bank0 bank1 mag0 mag1 mag2 mag3 mag4 mag5 pd
xopen vdd vss iout1 iout2 bank0 bank1 mag0 mag1 mag2 mag3 mag4 mag5 pd vg vg vg alfbiasref_open
.ends alfbiasref
