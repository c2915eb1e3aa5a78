alfbiasref supplystep: 0.18 V supply step in 1 ns, up and back down

.include ../netlist/alfbiasref.spice
.include fixture.spice

* the step rides on the corner supply; the operating point sees it at rest
vsupply quiet 0 dc {vdd}
vstep src quiet dc 0 pwl(0 0 2u 0 2.001u 0.18 22u 0.18 22.001u 0)
xsupply src vdd supply_rc

* nominal codes: bank 1, mag 41
vhigh high 0 dc {vdd}
vlow low 0 dc 0
xpb0 high bank0 pin_drive
xpb1 low bank1 pin_drive
xpm0 high mag0 pin_drive
xpm1 low mag1 pin_drive
xpm2 low mag2 pin_drive
xpm3 high mag3 pin_drive
xpm4 low mag4 pin_drive
xpm5 high mag5 pin_drive
xpd low pd pin_drive

vmeas1 iout1 load1 dc 0
xload1 load1 0 load_mirror
vmeas2 iout2 load2 dc 0
xload2 load2 0 load_mirror

xdut vdd 0 iout1 iout2 bank0 bank1 mag0 mag1 mag2 mag3 mag4 mag5 pd alfbiasref

.options method=gear

.control
set num_threads=1
set wr_singlescale
save vmeas1#branch vmeas2#branch vdd
tran 5n 42u
wrdata supplystep.dat v(vdd) i(vmeas1) i(vmeas2)
.endc

.end
