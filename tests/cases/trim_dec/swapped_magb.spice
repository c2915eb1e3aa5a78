.subckt alfbiasref_trim_dec vdd vss bank0 bank1 mag0 mag1 mag2 mag3 mag4 mag5 key0 key1 key2 magb0 magb1 magb2 magb3 magb4 magb5
+ pd pdx pdxb

* bank thermometer
xkey0 bank0 bank1 vss vss vdd vdd key0 sky130_fd_sc_hd__or2_2
xkey1 bank1 vss vss vdd vdd key1 sky130_fd_sc_hd__buf_2
xkey2 bank0 bank1 vss vss vdd vdd key2 sky130_fd_sc_hd__and2_2

* magnitude buffers to the R1 switch gates and the quiet rail's R2 buffers
xmagb0 mag0 vss vss vdd vdd magb0 sky130_fd_sc_hd__buf_4
xmagb1 mag1 vss vss vdd vdd magb1 sky130_fd_sc_hd__buf_4
xmagb2 mag2 vss vss vdd vdd magb2 sky130_fd_sc_hd__buf_4
xmagb3 mag4 vss vss vdd vdd magb3 sky130_fd_sc_hd__buf_4
xmagb4 mag3 vss vss vdd vdd magb4 sky130_fd_sc_hd__buf_4
xmagb5 mag5 vss vss vdd vdd magb5 sky130_fd_sc_hd__buf_4

* power-down, asserted high
xpdx pd vss vss vdd vdd pdx sky130_fd_sc_hd__buf_2
xpdxb pd vss vss vdd vdd pdxb sky130_fd_sc_hd__inv_2

* pin pulls for the open-pin code bank 1, mag 41, and pd released
* l is kept at 10 um per device and stacked, because the ss model fails its parameter check at -20 C with l = 20 um
xpull_bank0_0 bank0_up1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_bank0_1 bank0 vss bank0_up1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_bank1_0 bank1 vdd bank1_down1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_bank1_1 bank1_down1 vdd bank1_down2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_bank1_2 bank1_down2 vdd bank1_down3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_bank1_3 bank1_down3 vdd bank1_down4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_bank1_4 bank1_down4 vdd bank1_down5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_bank1_5 bank1_down5 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_mag0_0 mag0_up1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_mag0_1 mag0 vss mag0_up1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_mag1_0 mag1 vdd mag1_down1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_mag1_1 mag1_down1 vdd mag1_down2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_mag1_2 mag1_down2 vdd mag1_down3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_mag1_3 mag1_down3 vdd mag1_down4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_mag1_4 mag1_down4 vdd mag1_down5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_mag1_5 mag1_down5 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_mag2_0 mag2 vdd mag2_down1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_mag2_1 mag2_down1 vdd mag2_down2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_mag2_2 mag2_down2 vdd mag2_down3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_mag2_3 mag2_down3 vdd mag2_down4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_mag2_4 mag2_down4 vdd mag2_down5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_mag2_5 mag2_down5 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_mag3_0 mag3_up1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_mag3_1 mag3 vss mag3_up1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_mag4_0 mag4 vdd mag4_down1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_mag4_1 mag4_down1 vdd mag4_down2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_mag4_2 mag4_down2 vdd mag4_down3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_mag4_3 mag4_down3 vdd mag4_down4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_mag4_4 mag4_down4 vdd mag4_down5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_mag4_5 mag4_down5 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_mag5_0 mag5_up1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_mag5_1 mag5 vss mag5_up1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_pd_0 pd vdd pd_down1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_pd_1 pd_down1 vdd pd_down2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_pd_2 pd_down2 vdd pd_down3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_pd_3 pd_down3 vdd pd_down4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_pd_4 pd_down4 vdd pd_down5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_pd_5 pd_down5 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
