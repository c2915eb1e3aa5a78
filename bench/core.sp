alfbiasref core: PTAT voltage of the core alone at each bank count

.include fixture.spice

vsupply src 0 dc {vdd}
xsupply src vdd supply_rc

* gate line from a bench reference of P1's size
xref vg vg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
iref vg 0 dc 1u

* cascode bias as in the output mirror: weak diode at a quarter of the branch current
xcas vcas vcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
icas vcas 0 dc 0.25u

* keys from static levels through 1 kohm
.param key0=0 key1=0 key2=0
vlevel0 level0 0 dc {key0*vdd}
vlevel1 level1 0 dc {key1*vdd}
vlevel2 level2 0 dc {key2*vdd}
xpin0 level0 key0 pin_drive
xpin1 level1 key1 pin_drive
xpin2 level2 key2 pin_drive

* vd tied to vn: DT0 carries P1's current, the keyed bank P2's
xcore vdd 0 vg vcas vp vn vn key0 key1 key2 alfbiasref_core

* deep n-well junctions of the drawn units, kept out of the core: 11.91 um x 9.6 um for DT0
* and the full units, 9.33 um x 9.6 um for the keyed two-thirds units
xps0 0 vp sky130_fd_pr__model__parasitic__diode_ps2dn area=114.3 perim=43.0
xps1 0 vn sky130_fd_pr__model__parasitic__diode_ps2dn area=114.3 perim=43.0
xps2 0 vn sky130_fd_pr__model__parasitic__diode_ps2dn area=114.3 perim=43.0
xps3 0 vn sky130_fd_pr__model__parasitic__diode_ps2dn area=114.3 perim=43.0
xps4 0 vn sky130_fd_pr__model__parasitic__diode_ps2dn area=114.3 perim=43.0
xps5 0 vn sky130_fd_pr__model__parasitic__diode_ps2dn area=114.3 perim=43.0
xps6 0 vn sky130_fd_pr__model__parasitic__diode_ps2dn area=114.3 perim=43.0
xps7 0 vn sky130_fd_pr__model__parasitic__diode_ps2dn area=114.3 perim=43.0
xps8 0 vn sky130_fd_pr__model__parasitic__diode_ps2dn area=114.3 perim=43.0
xps9 0 vn sky130_fd_pr__model__parasitic__diode_ps2dn area=89.57 perim=37.86
xps10 0 vn sky130_fd_pr__model__parasitic__diode_ps2dn area=89.57 perim=37.86
xps11 0 vn sky130_fd_pr__model__parasitic__diode_ps2dn area=89.57 perim=37.86

* thermometer: 1 mA into 1 kohm at 1 %/C reads 1 V at 27 C
.model thermometer_res r (tc1=0.01 tnom=27)
ithermometer 0 nthermometer dc 1m
rthermometer nthermometer 0 1k thermometer_res

.control
set num_threads=1
foreach count 8 8.66667 9.33333 10
  if $count = 8.66667
    alterparam key0 = 1
  end
  if $count = 9.33333
    alterparam key1 = 1
  end
  if $count = 10
    alterparam key2 = 1
  end
  reset
  op
  let celsius = 27 + (v(nthermometer) - 1)*100
  let vt = 8.617333e-5*(celsius + 273.15)
  let dv = v(vp) - v(vn)
  let dv_ratio = dv/(vt*ln($count))
  let dv_mv = dv*1e3
  let vp_mv = v(vp)*1e3
  let headroom_mv = (v(vcas) - v(vp))*1e3
  echo "dv_ratio = $&dv_ratio"
  echo "dv_mv = $&dv_mv"
  echo "vp_mv = $&vp_mv"
  echo "vcas_over_vp_mv = $&headroom_mv"
end
.endc

.end
