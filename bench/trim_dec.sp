trim decoder truth table, open-pin code and idle current

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include netlist/alfbiasref_trim_dec.spice

* driven decoder, pins through 1k, and the quiet rail's R2 buffers with the rail's switch closed
vdrive sup 0 {vdd}
xdriven sup 0 b0 b1 m0 m1 m2 m3 m4 m5 k0 k1 k2 q0 q1 q2 q3 q4 q5 p0 px pxb alfbiasref_trim_dec
vrail suprail 0 {vdd}
xrail suprail 0 supq 0 q0 q1 q2 q3 q4 q5 r0 r1 r2 r3 r4 r5 alfbiasref_quietrail
vb0 gb0 0 0
vb1 gb1 0 0
vm0 gm0 0 0
vm1 gm1 0 0
vm2 gm2 0 0
vm3 gm3 0 0
vm4 gm4 0 0
vm5 gm5 0 0
rb0 gb0 b0 1k
rb1 gb1 b1 1k
rm0 gm0 m0 1k
rm1 gm1 m1 1k
rm2 gm2 m2 1k
rm3 gm3 m3 1k
rm4 gm4 m4 1k
rm5 gm5 m5 1k
vp0 gp0 0 0
rp0 gp0 p0 1k

* decoder with every input left open
vopen supopen 0 {vdd}
xopen supopen 0 ob0 ob1 om0 om1 om2 om3 om4 om5 ok0 ok1 ok2 oq0 oq1 oq2 oq3 oq4 oq5 op opx opxb alfbiasref_trim_dec

.control
set num_threads=1
op
let supply = v(sup)
set supply = $&supply

* open-pin readback
let bankopen = (v(ok0) gt supply / 2) + (v(ok1) gt supply / 2) + (v(ok2) gt supply / 2)
let magopen = 0
let bit = 0
while bit < 6
  let magopen = magopen + (v(oq$&bit) gt supply / 2) * 2 ^ bit
  let bit = bit + 1
end
* pd level, -1 where pdx and pdxb do not disagree
let pdopen = v(opx) gt supply / 2
let pdbopen = v(opxb) gt supply / 2
let pdlevel = (pdopen ne pdbopen) * pdopen - (pdopen eq pdbopen)
let idd = -i(vopen) * 1e6
echo open_bank_code = $&bankopen
echo open_mag_code = $&magopen
echo open_pd_level = $&pdlevel
echo dec_idd_ua = $&idd

* loop state lives in the const plot, since every op makes a new current plot
setplot const
let high = $supply
* walking ones and walking zeros, so every magnitude bit has its own pattern over the set
let codes = vector(14)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 4
let codes[4] = 8
let codes[5] = 16
let codes[6] = 32
let codes[7] = 62
let codes[8] = 61
let codes[9] = 59
let codes[10] = 55
let codes[11] = 47
let codes[12] = 31
let codes[13] = 63
let errors = 0
let worst = 0
let bank = 0
while bank < 4
  let bank0 = bank - 2 * floor(bank / 2)
  let bank1 = floor(bank / 2)
  let level = high * bank0
  alter vb0 dc = $&level
  let level = high * bank1
  alter vb1 dc = $&level
  let expect = vector(17)
  let expect[0] = (bank0 + bank1) gt 0
  let expect[1] = bank1
  let expect[2] = bank0 * bank1
  let index = 0
  while index < 14
    let pdlevel = index - 2 * floor(index / 2)
    let level = high * pdlevel
    alter vp0 dc = $&level
    let expect[15] = pdlevel
    let expect[16] = 1 - pdlevel
    let rest = codes[index]
    let bit = 0
    while bit < 6
      let expect[bit + 3] = rest - 2 * floor(rest / 2)
      let expect[bit + 9] = expect[bit + 3]
      let level = high * expect[bit + 3]
      alter vm$&bit dc = $&level
      let rest = floor(rest / 2)
      let bit = bit + 1
    end
    op
    let out = vector(17)
    let out[0] = v(k0)
    let out[1] = v(k1)
    let out[2] = v(k2)
    let out[3] = v(q0)
    let out[4] = v(q1)
    let out[5] = v(q2)
    let out[6] = v(q3)
    let out[7] = v(q4)
    let out[8] = v(q5)
    let out[9] = v(r0)
    let out[10] = v(r1)
    let out[11] = v(r2)
    let out[12] = v(r3)
    let out[13] = v(r4)
    let out[14] = v(r5)
    let out[15] = v(px)
    let out[16] = v(pxb)
    let miss = abs(out / const.high - expect)
    let failed = mean(miss gt 0.1) * 17
    set failed = $&failed
    setplot const
    let errors = errors + $failed
    let index = index + 1
  end
  let bank = bank + 1
end
echo dec_errors = $&errors

* every pin driven against its pull
alter vb0 dc = 0
alter vb1 dc = $&high
alter vp0 dc = $&high
let rest = 23
let bit = 0
while bit < 6
  let level = high * (rest - 2 * floor(rest / 2))
  alter vm$&bit dc = $&level
  let rest = floor(rest / 2)
  let bit = bit + 1
end
op
let pins = abs(vector(9))
let pins[0] = i(vb0)
let pins[1] = i(vb1)
let pins[2] = i(vm0)
let pins[3] = i(vm1)
let pins[4] = i(vm2)
let pins[5] = i(vm3)
let pins[6] = i(vm4)
let pins[7] = i(vm5)
let pins[8] = i(vp0)
let pullmax = vecmax(abs(pins)) * 1e6
let against = -i(vdrive) * 1e6
echo pull_max_ua = $&pullmax
echo dec_idd_against_ua = $&against
.endc

.end
