alfbiasref stb: error-loop margins by Tian's method, at the vga/vg break and at the copies' gate line

.include ../netlist/alfbiasref.spice
.include fixture.spice

* trim levels, shared by both circuits; each circuit has its own supply and pin resistors
vsupply src 0 dc {vdd}
vb0 lb0 0 dc {vdd}
vb1 lb1 0 dc 0
vm0 lm0 0 dc 0
vm1 lm1 0 dc 0
vm2 lm2 0 dc 0
vm3 lm3 0 dc 0
vm4 lm4 0 dc 0
vm5 lm5 0 dc 0

* main loop: probe between the amplifier output and the gate line, the copies on vg
xsupply src vdd supply_rc
xpb0 lb0 bank0 pin_drive
xpb1 lb1 bank1 pin_drive
xpm0 lm0 mag0 pin_drive
xpm1 lm1 mag1 pin_drive
xpm2 lm2 mag2 pin_drive
xpm3 lm3 mag3 pin_drive
xpm4 lm4 mag4 pin_drive
xpm5 lm5 mag5 pin_drive
xpd 0 pd pin_drive
xload1 iout1 0 load_mirror
xload2 iout2 0 load_mirror
vprobe vga vg dc 0 ac 1
iprobe 0 vga dc 0 ac 0
xdut vdd 0 iout1 iout2 bank0 bank1 mag0 mag1 mag2 mag3 mag4 mag5 pd vga vg vg alfbiasref_open

* copy loop: probe between the joined gate line and the amplifier's own bias copies
xcsupply src cvdd supply_rc
xcpb0 lb0 cbank0 pin_drive
xcpb1 lb1 cbank1 pin_drive
xcpm0 lm0 cmag0 pin_drive
xcpm1 lm1 cmag1 pin_drive
xcpm2 lm2 cmag2 pin_drive
xcpm3 lm3 cmag3 pin_drive
xcpm4 lm4 cmag4 pin_drive
xcpm5 lm5 cmag5 pin_drive
xcpd 0 cpd pin_drive
xcload1 ciout1 0 load_mirror
xcload2 ciout2 0 load_mirror
vcprobe cvg cvgc dc 0 ac 1
icprobe 0 cvg dc 0 ac 0
xcopy cvdd 0 ciout1 ciout2 cbank0 cbank1 cmag0 cmag1 cmag2 cmag3 cmag4 cmag5 cpd cvg cvg cvgc alfbiasref_open

.control
set num_threads=1
set wr_singlescale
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

  * the two circuits share only ideal sources, so both breaks are driven in the same runs
  alter vprobe acmag=1
  alter iprobe acmag=0
  alter vcprobe acmag=1
  alter icprobe acmag=0
  ac dec 40 10 1g
  set voltage_run = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  alter vcprobe acmag=0
  alter icprobe acmag=1
  ac dec 40 10 1g

  * Tian: T = -1/(1 - 1/(2(Iv Vi - Vv Ii) + Vv + Ii)), v at the driving side, i through the probe
  let vv = {$voltage_run}.v(vga)
  let iv = {$voltage_run}.i(vprobe)
  let vi = v(vga)
  let ii = i(vprobe)
  let loop = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
  let cvv = {$voltage_run}.v(cvg)
  let civ = {$voltage_run}.i(vcprobe)
  let cvi = v(cvg)
  let cii = i(vcprobe)
  let copy = -1/(1 - 1/(2*(civ*cvi - cvv*cii) + cvv + cii))

  let loop_db = db(loop)
  let loop_deg = 180*cph(loop)/pi
  let copy_mag = mag(copy)
  wrdata loop_{$label}.dat loop_db loop_deg copy_mag
  let gain_dc = loop_db[0]
  echo "loop_gain_db = $&gain_dc"
  let code = code + 1
end
.endc

.end
