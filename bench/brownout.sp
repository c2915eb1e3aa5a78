alfbiasref brownout: supply dip to 0.5 V after power-up, and the restart

.include ../netlist/alfbiasref.spice
.include fixture.spice

* up in 1 us, settled by 40 us, down to 0.5 V for 10 us with 1 us edges, back at 52 us
.param dip=0.5
vsupply src 0 dc {vdd} pwl(0 0 1u {vdd} 40u {vdd} 41u {dip} 51u {dip} 52u {vdd})
xsupply src vdd supply_rc

* trim pins at a code, the open-pin code (bank 1, magnitude 41) unless a run sets another
.param bank=1 mag=41
.csparam mag_code={mag}

* the pins follow the supply, as the logic that drives them would
vhigh high 0 dc {vdd} pwl(0 0 1u {vdd} 40u {vdd} 41u {dip} 51u {dip} 52u {vdd})
vlow low 0 dc 0
xtrim high bank0 bank1 mag0 mag1 mag2 mag3 mag4 mag5 trim_pins bank={bank} mag={mag}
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
save vmeas1#branch vdd xdut.xopen.active
set wr_singlescale
op
let ifinal = i(vmeas1)
echo "i_final_op = $&ifinal"
echo "mag_code = $&mag_code"

* settling counts from the start of the return edge, releases from the start of the dip
echo "t_start = 51e-6"
echo "t_watch = 40e-6"
tran 20n 100u
wrdata startup.dat i(vmeas1)
wrdata active.dat v(vdd) v(xdut.xopen.active)
.endc

.end
