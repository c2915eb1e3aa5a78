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

* trim pins from a code, each driven from level times its bit through 1 kohm
.subckt trim_pins level bank0 bank1 mag0 mag1 mag2 mag3 mag4 mag5 bank=1 mag=41
eb0 lb0 0 level 0 {bank-2*floor(bank/2)}
eb1 lb1 0 level 0 {floor(bank/2)-2*floor(bank/4)}
em0 lm0 0 level 0 {mag-2*floor(mag/2)}
em1 lm1 0 level 0 {floor(mag/2)-2*floor(mag/4)}
em2 lm2 0 level 0 {floor(mag/4)-2*floor(mag/8)}
em3 lm3 0 level 0 {floor(mag/8)-2*floor(mag/16)}
em4 lm4 0 level 0 {floor(mag/16)-2*floor(mag/32)}
em5 lm5 0 level 0 {floor(mag/32)-2*floor(mag/64)}
xpb0 lb0 bank0 pin_drive
xpb1 lb1 bank1 pin_drive
xpm0 lm0 mag0 pin_drive
xpm1 lm1 mag1 pin_drive
xpm2 lm2 mag2 pin_drive
xpm3 lm3 mag3 pin_drive
xpm4 lm4 mag4 pin_drive
xpm5 lm5 mag5 pin_drive
.ends trim_pins
