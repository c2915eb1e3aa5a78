alfbiasref psr: supply sensitivity at dc and 1 MHz, and a 1 ns aggressor

.include ../netlist/alfbiasref.spice
.include fixture.spice

vsupply quiet 0 dc {vdd} ac 1
* aggressor: 50 mV square wave with 1 ns edges, quiet through op and ac
vaggressor src quiet dc 0 pulse(0 50m 5u 1n 1n 2u 4u)
xsupply src vdd supply_rc

* trim pins, one source each so the codes can be altered
vb0 lb0 0 dc {vdd}
vb1 lb1 0 dc 0
vm0 lm0 0 dc 0
vm1 lm1 0 dc 0
vm2 lm2 0 dc 0
vm3 lm3 0 dc 0
vm4 lm4 0 dc 0
vm5 lm5 0 dc 0
xpb0 lb0 bank0 pin_drive
xpb1 lb1 bank1 pin_drive
xpm0 lm0 mag0 pin_drive
xpm1 lm1 mag1 pin_drive
xpm2 lm2 mag2 pin_drive
xpm3 lm3 mag3 pin_drive
xpm4 lm4 mag4 pin_drive
xpm5 lm5 mag5 pin_drive
xpd 0 pd pin_drive

vmeas1 iout1 load1 dc 0
xload1 load1 0 load_mirror
vmeas2 iout2 load2 dc 0
xload2 load2 0 load_mirror

xdut vdd 0 iout1 iout2 bank0 bank1 mag0 mag1 mag2 mag3 mag4 mag5 pd alfbiasref

* gear: trapezoidal integration rings in the source currents of this quiet circuit
.options method=gear

.control
set num_threads=1
set wr_singlescale
let vnom = @vsupply[dc]
let vstep = 0.05
let code = 0

* codes 0, 41 and 63
while code < 3
  if code = 0
    alter vm0 dc=0
    alter vm1 dc=0
    alter vm2 dc=0
    alter vm3 dc=0
    alter vm4 dc=0
    alter vm5 dc=0
    set label = 0
  end
  if code = 1
    alter vm0 dc=$&vnom
    alter vm3 dc=$&vnom
    alter vm5 dc=$&vnom
    set label = 41
  end
  if code = 2
    alter vm0 dc=$&vnom
    alter vm1 dc=$&vnom
    alter vm2 dc=$&vnom
    alter vm4 dc=$&vnom
    set label = 63
  end

  * dc: two-sided difference about the corner supply
  let vlo = vnom - vstep
  let vhi = vnom + vstep
  dc vsupply $&vlo $&vhi $&vstep
  let inom = i(vmeas1)[1]
  let dcs = abs(i(vmeas1)[2] - i(vmeas1)[0])/(inom*2*vstep)
  set dc_run = $curplot
  let inom_ua = inom*1e6
  echo "iout_code_ua = $&inom_ua"
  if code <> 1
    echo "dc_per_v = $&dcs"
  end

  * 1 MHz, ac magnitude against the dc current
  ac lin 1 1meg 1meg
  let acs = mag(i(vmeas1))/{$dc_run}.inom
  echo "ac_per_v = $&acs"

  * the same ratio swept for the datasheet, kept out of the figures
  ac dec 20 10 1g
  let psr_per_v = mag(i(vmeas1))/{$dc_run}.inom
  wrdata psr_{$label}.dat psr_per_v
  let code = code + 1
end

* aggressor at code 63 and the corner supply
tran 2n 21u
meas tran iquiet avg i(vmeas1) from=3u to=5u
meas tran ipeak max i(vmeas1) from=5u to=21u
meas tran ivalley min i(vmeas1) from=5u to=21u
let aggressor = 100*abs(ipeak - iquiet)/iquiet
let aggressor_down = 100*abs(iquiet - ivalley)/iquiet
if aggressor_down > aggressor
  let aggressor = aggressor_down
end
echo "aggressor_pk_pct = $&aggressor"
.endc

.end
