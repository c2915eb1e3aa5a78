alfbiasref function: power-up at nominal codes

.include ../netlist/alfbiasref.spice
.include fixture.spice

* supply ramps up in 10 us through the decoupling
vsupply src 0 dc 0 pwl(0 0 10u {vdd})
xsupply src vdd supply_rc

* nominal codes: bank 1, mag 41
vhigh high 0 dc 0 pwl(0 0 10u {vdd})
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

* gear: trapezoidal integration rings in the source currents of this quiet circuit
.options method=gear

.control
set num_threads=1
save vmeas1#branch vmeas2#branch vsupply#branch
tran 50n 80u
* extremes over the last 10 us, so a ripple or a limit cycle fails
meas tran low1 min i(vmeas1) from=70u to=80u
meas tran high1 max i(vmeas1) from=70u to=80u
meas tran low2 min i(vmeas2) from=70u to=80u
meas tran high2 max i(vmeas2) from=70u to=80u
meas tran isupply avg i(vsupply) from=70u to=80u
let low_ua1 = low1*1e6
let high_ua1 = high1*1e6
let low_ua2 = low2*1e6
let high_ua2 = high2*1e6
let idd = -isupply*1e6
echo "iout_ua = $&low_ua1"
echo "iout_ua = $&high_ua1"
echo "iout_ua = $&low_ua2"
echo "iout_ua = $&high_ua2"

* one value a sample for the spread statistic: the extreme farther from 2.00 uA
if abs(low_ua1 - 2) > abs(high_ua1 - 2)
  let spread_ua = low_ua1
else
  let spread_ua = high_ua1
end
echo "iout1_ua = $&spread_ua"
echo "idd_ua = $&idd"
.endc

.end
