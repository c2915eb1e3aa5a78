alfbiasref dtmos: one DTMOS unit, its inversion coefficient and PTAT voltage

* the unit as drawn in the core: nfet_01v8 W 30 L 1, six fingers, gate, drain and p-well tied
.param iunit=1.5u
.param kratio=8
i5 0 d5 dc {iunit}
x5 d5 d5 0 d5 sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=2.61 as=3.48 pd=18.5 ps=24.6
i6 0 d6 dc {iunit/kratio}
x6 d6 d6 0 d6 sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=2.61 as=3.48 pd=18.5 ps=24.6

* the channel alone, body on the source, for the specific current: the DTMOS slope also
* moves with its body bias, so the inversion level is read off the plain device
i1 0 d1 dc {iunit}
x1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=2.61 as=3.48 pd=18.5 ps=24.6
i3 0 d3 dc {iunit*1.41421/100}
x3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=2.61 as=3.48 pd=18.5 ps=24.6
i4 0 d4 dc {iunit/1.41421/100}
x4 d4 d4 0 0 sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=2.61 as=3.48 pd=18.5 ps=24.6
vgate gate 0 dc 0.8
vdrain drain 0 dc 1.0
x7 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=2.61 as=3.48 pd=18.5 ps=24.6

* thermometer: 1 mA into 1 kohm at 1 %/C reads 1 V at 27 C
.model thermometer_res r (tc1=0.01 tnom=27)
ithermometer 0 nthermometer dc 1m
rthermometer nthermometer 0 1k thermometer_res

.control
set num_threads=1
op
let celsius = 27 + (v(nthermometer) - 1)*100
let vt = 8.617e-5*(celsius + 273.15)

* PTAT voltage of a K = 8 pair against VT ln K, so the ratio is the pair's slope factor
let dv = v(d5) - v(d6)
let dv_ratio = dv/(vt*ln(8))
let v_mv = v(d5)*1e3
let dv_mv = dv*1e3
echo "dv_ratio = $&dv_ratio"
echo "v_mv = $&v_mv"
echo "dv_mv = $&dv_mv"

* slope factor n from weak inversion, then IC = I/Ispec with Ispec = 4 n^2 VT^2 (dsqrt(Id)/dVg)^2,
* the square-law slope taken 0.2 to 0.3 V above the unit's own gate voltage
let n = (v(d3) - v(d4))/ln(2)/vt
set n_held = $&n
set vt_held = $&vt
let low = v(d1) + 0.2
let high = v(d1) + 0.3
dc vgate $&low $&high 0.1
let root = sqrt(abs(i(vdrain)))
let slope = (root[1] - root[0])/0.1
let ispec_ua = 4*$n_held^2*$vt_held^2*slope^2*1e6
let ic = 1.5/ispec_ua
echo "n = $n_held"
echo "ispec_ua = $&ispec_ua"
echo "ic = $&ic"
.endc

.end
