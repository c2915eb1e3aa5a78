alfbiasref function_open: power-up with every trim pin left open

.include ../netlist/alfbiasref.spice
.include fixture.spice

vsupply src 0 dc 0 pwl(0 0 10u {vdd})
xsupply src vdd supply_rc

vmeas1 iout1 load1 dc 0
xload1 load1 0 load_mirror
vmeas2 iout2 load2 dc 0
xload2 load2 0 load_mirror

* pins open: only the pulls inside the IP set the code
xdut vdd 0 iout1 iout2 bank0 bank1 mag0 mag1 mag2 mag3 mag4 mag5 alfbiasref

* gear: trapezoidal integration rings in the source currents of this quiet circuit
.options method=gear

.control
set num_threads=1
save vmeas1#branch vmeas2#branch vsupply#branch
tran 50n 80u
meas tran iout1 avg i(vmeas1) from=70u to=80u
meas tran iout2 avg i(vmeas2) from=70u to=80u
meas tran isupply avg i(vsupply) from=70u to=80u
let iout_ua1 = iout1*1e6
let iout_ua2 = iout2*1e6
let idd = -isupply*1e6
echo "iout_ua = $&iout_ua1"
echo "iout_ua = $&iout_ua2"
echo "idd_ua = $&idd"
.endc

.end
