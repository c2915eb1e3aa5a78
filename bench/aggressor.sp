alfbiasref aggressor: 100 mV, 20 MHz square wave with 1 ns edges on the supply

.include ../netlist/alfbiasref.spice
.include fixture.spice

* a 0 to 100 mV pulse and a -50 mV offset that arrive together at 3 us, so the square wave
* is centred on the corner supply and the circuit is quiet before it
vsupply quiet 0 dc {vdd}
voffset shifted quiet dc 0 pwl(0 0 3u 0 3.001u -50m)
vaggressor src shifted dc 0 pulse(0 100m 3u 1n 1n 24n 50n)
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
save vmeas1#branch vmeas2#branch
tran 5n 23u
* quiet before 3 us, the aggressor after; its average over the last 5 us, a whole number of periods
meas tran quiet1 avg i(vmeas1) from=1u to=3u
meas tran quiet2 avg i(vmeas2) from=1u to=3u
meas tran noisy1 avg i(vmeas1) from=18u to=23u
meas tran noisy2 avg i(vmeas2) from=18u to=23u
meas tran high1 max i(vmeas1) from=3u to=23u
meas tran low1 min i(vmeas1) from=3u to=23u
meas tran high2 max i(vmeas2) from=3u to=23u
meas tran low2 min i(vmeas2) from=3u to=23u
let shift1 = 100*abs(noisy1 - quiet1)/quiet1
let shift2 = 100*abs(noisy2 - quiet2)/quiet2
let ripple1 = 100*(high1 - quiet1)/quiet1
if 100*(quiet1 - low1)/quiet1 > ripple1
  let ripple1 = 100*(quiet1 - low1)/quiet1
end
let ripple2 = 100*(high2 - quiet2)/quiet2
if 100*(quiet2 - low2)/quiet2 > ripple2
  let ripple2 = 100*(quiet2 - low2)/quiet2
end
echo "shift_pct = $&shift1"
echo "shift_pct = $&shift2"
echo "ripple_pct = $&ripple1"
echo "ripple_pct = $&ripple2"
.endc

.end
