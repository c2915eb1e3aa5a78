alfbiasref dtmos: one DTMOS unit against current, inversion coefficient and PTAT ratio

* the unit as drawn in the core: nfet_01v8 W 20 L 1, four fingers, gate, drain and p-well tied.
* x1 to x4 keep the body at the source: the DTMOS slope also moves with the body bias,
* so only the plain device gives the channel's inversion level
.param iunit=1.5u
.param kratio=8
i1 0 d1 dc {iunit*1.41421}
x1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=1.45 as=2.9 pd=12.9 ps=17.2
i2 0 d2 dc {iunit/1.41421}
x2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=1.45 as=2.9 pd=12.9 ps=17.2
i3 0 d3 dc {iunit*1.41421/1000}
x3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=1.45 as=2.9 pd=12.9 ps=17.2
i4 0 d4 dc {iunit/1.41421/1000}
x4 d4 d4 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=1.45 as=2.9 pd=12.9 ps=17.2
i5 0 d5 dc {iunit}
x5 d5 d5 0 d5 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=1.45 as=2.9 pd=12.9 ps=17.2
i6 0 d6 dc {iunit/kratio}
x6 d6 d6 0 d6 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=1.45 as=2.9 pd=12.9 ps=17.2

* thermometer: 1 mA into 1 kohm at 1 %/C reads 1 V at 27 C
.model thermometer_res r (tc1=0.01 tnom=27)
ithermometer 0 nthermometer dc 1m
rthermometer nthermometer 0 1k thermometer_res

.control
set num_threads=1
op

* slope ratio of the plain device against deep weak inversion gives the EKV inversion coefficient:
* dV/dlnI = n VT (1 + sqrt(1 + 4 IC)) / 2
let slope_high = (v(d1) - v(d2))/ln(2)
let slope_low = (v(d3) - v(d4))/ln(2)
let ratio = slope_high/slope_low
let ic = ((2*ratio - 1)^2 - 1)/4
echo "ic = $&ic"

* PTAT voltage of a K = 8 pair against VT ln K, so the ratio is the pair's slope factor
let dv = v(d5) - v(d6)
let celsius = 27 + (v(nthermometer) - 1)*100
let vt = 8.617e-5*(celsius + 273.15)
let dv_ratio = dv/(vt*ln(8))
let v_mv = v(d5)*1e3
let dv_mv = dv*1e3
echo "dv_ratio = $&dv_ratio"
echo "v_mv = $&v_mv"
echo "dv_mv = $&dv_mv"
.endc

.end
