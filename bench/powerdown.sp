alfbiasref powerdown: pd asserted and released after power-up at codes 41, 0 and 63, and pd across a supply ramp

.include ../netlist/alfbiasref.spice
.include fixture.spice

* magnitude bits, the pd state as a fraction of the supply, and its edges
.param bit0=1 bit1=0 bit2=0 bit3=1 bit4=0 bit5=1
.param pd_start=0 pd_rise=40u pd_fall=60u

vsupply src 0 dc {vdd} pwl(0 0 1u {vdd})
xsupply src vdd supply_rc

* the pins follow the supply, as the logic that drives them would
vhigh high 0 dc {vdd} pwl(0 0 1u {vdd})
vlow low 0 dc 0
xpb0 high bank0 pin_drive
xpb1 low bank1 pin_drive

em0 m0 0 high 0 {bit0}
em1 m1 0 high 0 {bit1}
em2 m2 0 high 0 {bit2}
em3 m3 0 high 0 {bit3}
em4 m4 0 high 0 {bit4}
em5 m5 0 high 0 {bit5}
xpm0 m0 mag0 pin_drive
xpm1 m1 mag1 pin_drive
xpm2 m2 mag2 pin_drive
xpm3 m3 mag3 pin_drive
xpm4 m4 mag4 pin_drive
xpm5 m5 mag5 pin_drive

vpdstate pdstate 0 dc {pd_start} pwl(0 {pd_start} {pd_rise} {pd_start} {pd_rise + 10n} 1 {pd_fall} 1 {pd_fall + 10n} 0)
bpd pdlevel 0 v = v(high) * v(pdstate)
xpd pdlevel pd pin_drive

vmeas1 iout1 load1 dc 0
xload1 load1 0 load_mirror
vmeas2 iout2 load2 dc 0
xload2 load2 0 load_mirror

xdut vdd 0 iout1 iout2 bank0 bank1 mag0 mag1 mag2 mag3 mag4 mag5 pd alfbiasref

* gear: trapezoidal integration rings in the source currents of this quiet circuit
.options method=gear

.control
set num_threads=1
save vmeas1#branch vmeas2#branch vsupply#branch vdd xdut.xopen.active
set wr_singlescale

* mode change at the nominal code, then at the two ends of the magnitude range. pd is held
* 200 us at code 41, because the output capacitors discharge into the loads as C n VT / t
* (about 2 nA after 15 us), and the power-down currents are read over its last 20 us
foreach code 41 0 63
  if $code = 41
    set fall = 240e-6
  else
    set fall = 60e-6
  end
  if $code = 0
    alterparam bit0=0
    alterparam bit3=0
    alterparam bit5=0
  end
  if $code = 63
    alterparam bit0=1
    alterparam bit1=1
    alterparam bit2=1
    alterparam bit3=1
    alterparam bit4=1
    alterparam bit5=1
  end
  alterparam pd_fall=$fall
  reset
  op
  let final1 = i(vmeas1)
  let final2 = i(vmeas2)
  echo "final1_$code = $&final1"
  echo "final2_$code = $&final2"
  echo "rise_$code = 40e-6"
  echo "fall_$code = $fall"
  let stop = $fall + 40e-6
  tran 20n $&stop
  if $code = 41
    let window = $fall - 20e-6
    meas tran isupply avg i(vsupply) from=$&window to=$fall
    meas tran held1 avg i(vmeas1) from=$&window to=$fall
    meas tran held2 avg i(vmeas2) from=$&window to=$fall
    let idd_na = -isupply*1e9
    let held_na1 = held1*1e9
    let held_na2 = held2*1e9
    echo "idd_pd_na = $&idd_na"
    echo "iout_pd_na = $&held_na1"
    echo "iout_pd_na = $&held_na2"
  end
  set datafile = pd_{$code}.dat
  wrdata $datafile v(vdd) v(xdut.xopen.active) i(vmeas1) i(vmeas2)
end

* supply ramp with pd held high, at code 41: nothing may start
alterparam bit0=1
alterparam bit1=0
alterparam bit2=0
alterparam bit3=1
alterparam bit4=0
alterparam bit5=1
alterparam pd_start=1
alterparam pd_rise=1u
alterparam pd_fall=200u
reset
tran 20n 40u
meas tran top1 max i(vmeas1) from=0 to=40u
meas tran top2 max i(vmeas2) from=0 to=40u
let top_na1 = top1*1e9
let top_na2 = top2*1e9
echo "held_iout_na = $&top_na1"
echo "held_iout_na = $&top_na2"

* pd released half way up the ramp, judged against code 41's operating point
alterparam pd_rise=0.2u
alterparam pd_fall=0.5u
reset
echo "rise_ramp = 0"
echo "fall_ramp = 0.5e-6"
tran 20n 60u
wrdata pd_ramp.dat v(vdd) v(xdut.xopen.active) i(vmeas1) i(vmeas2)
.endc

.end
