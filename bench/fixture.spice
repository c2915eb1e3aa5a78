* bench fixture pieces shared by the alfbiasref testbenches

* supply through the on-die decoupling: 10 ohm series, 100 pF to ground
.subckt supply_rc src vdd
rseries src vdd 10
cdecouple vdd 0 100p
.ends supply_rc

* trim pin driven from a static level through 1 kohm
.subckt pin_drive level pin
rsource level pin 1k
.ends pin_drive

* next stage: nmos mirror input sitting near 0.9 V at 2 uA (typical)
.subckt load_mirror in vss
xdiode in in vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends load_mirror
