alfbiasref stb: error-loop margins by Tian's method at the vga/vg break

.include ../netlist/alfbiasref.spice
.include fixture.spice

vsupply src 0 dc {vdd}
xsupply src vdd supply_rc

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

xload1 iout1 0 load_mirror
xload2 iout2 0 load_mirror

* probe: series voltage and shunt current injection at the amplifier output
vprobe vga vg dc 0 ac 1
iprobe 0 vga dc 0 ac 0

xdut vdd 0 iout1 iout2 bank0 bank1 mag0 mag1 mag2 mag3 mag4 mag5 vga vg vg alfbiasref_open

.control
set num_threads=1
let vnom = @vsupply[dc]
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
  end
  if code = 1
    alter vm0 dc=$&vnom
    alter vm3 dc=$&vnom
    alter vm5 dc=$&vnom
  end
  if code = 2
    alter vm0 dc=$&vnom
    alter vm1 dc=$&vnom
    alter vm2 dc=$&vnom
    alter vm4 dc=$&vnom
  end

  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 40 10 1g
  let vv = v(vga)
  let iv = i(vprobe)
  set voltage_run = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 10 1g
  set current_run = $curplot

  * Tian: T = -1/(1 - 1/(2(Iv Vi - Vv Ii) + Vv + Ii)), v at vga, i through the probe
  let vv = {$voltage_run}.vv
  let iv = {$voltage_run}.iv
  let vi = v(vga)
  let ii = i(vprobe)
  let loop = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
  let loop_db = db(loop)
  let loop_deg = 180*cph(loop)/pi
  meas ac crossover when loop_db=0 fall=1
  meas ac phase_at_cross find loop_deg at=crossover
  let margin = 180 + phase_at_cross
  let gain_dc = loop_db[0]
  echo "pm_deg = $&margin"
  let cross_khz = crossover/1e3
  echo "crossover_khz = $&cross_khz"
  echo "loop_gain_db = $&gain_dc"
  let code = code + 1
end
.endc

.end
