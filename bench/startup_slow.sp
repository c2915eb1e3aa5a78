alfbiasref startup_slow: 1 ms supply ramp

.include ../netlist/alfbiasref.spice
.include fixture.spice

* the dc value serves the operating point, the pwl the power-up
vsupply src 0 dc {vdd} pwl(0 0 1m {vdd})
xsupply src vdd supply_rc

* trim pins at a code, the open-pin code (bank 1, magnitude 41) unless a run sets another
.param bank=1 mag=41
.csparam mag_code={mag}

vhigh high 0 dc {vdd} pwl(0 0 1m {vdd})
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
echo "t_start = 1e-3"
echo "t_watch = 0"
tran 200n 1.06m
wrdata startup.dat i(vmeas1)
wrdata active.dat v(vdd) v(xdut.xopen.active)

* input pair skewed by 3 mV each way, so a wrong-sign offset cannot park the loop.
* the corner's own threshold shift lives in the same delvto, so the skew is added to it
let shift = @m.xdut.xopen.xamp.xmi1.msky130_fd_pr__pfet_01v8_lvt[delvto]
set shift_held = $&shift
let skewed = $shift_held + 0.003
alter @m.xdut.xopen.xamp.xmi1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&skewed
op
let ifinal = i(vmeas1)
echo "i_final_op_pos = $&ifinal"
tran 200n 1.06m
wrdata startup_pos.dat i(vmeas1)
wrdata active_pos.dat v(vdd) v(xdut.xopen.active)
let skewed = $shift_held - 0.003
alter @m.xdut.xopen.xamp.xmi1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&skewed
op
let ifinal = i(vmeas1)
echo "i_final_op_neg = $&ifinal"
tran 200n 1.06m
wrdata startup_neg.dat i(vmeas1)
wrdata active_neg.dat v(vdd) v(xdut.xopen.active)
.endc

.end
