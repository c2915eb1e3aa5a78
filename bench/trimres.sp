trim chain resistance over all 64 magnitude codes

* chain unit sizes of the product
.include ../netlist/alfbiasref.spice

* tight tolerances, because the on switch drops only tens of microvolts
.option reltol=1e-7 vntol=1e-12 abstol=1e-18

* r1 type, from a branch node to ground
va1 a1 0 0.4
xr1 a1 0 0 m0 m1 m2 m3 m4 m5 alfbiasref_trimres w={r1_w} l={r1_l} wsw={r1_wsw}

* r2 type, between vn and vd
va2 a2 0 0.4
vb2 b2 0 0.33
xr2 a2 b2 0 m0 m1 m2 m3 m4 m5 alfbiasref_trimres w={r2_w} l={r2_l} wsw={r2_wsw}

* code pins through 1k
vsup sup 0 {vdd}
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
vg4 g4 0 0
vg5 g5 0 0
rg0 g0 m0 1k
rg1 g1 m1 1k
rg2 g2 m2 1k
rg3 g3 m3 1k
rg4 g4 m4 1k
rg5 g5 m5 1k

.control
set num_threads=1
op
let supply = v(sup)
set supply = $&supply

* loop vectors live in the const plot, since every op makes a new current plot
setplot const
let high = $supply
let conductance1 = vector(64)
let conductance2 = vector(64)
let fixed1 = vector(64)
let fixed2 = vector(64)
let lsb1 = vector(64)
let lsb2 = vector(64)
let msb1 = vector(64)
let msb2 = vector(64)

* step the code
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let level = high * (rest - 2 * floor(rest / 2))
    alter vg$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  op
  let conductance1[code] = -i(va1) / 0.4
  let conductance2[code] = -i(va2) / 0.07
  let fixed1[code] = v(a1) - v(xr1.s5)
  let fixed2[code] = v(a2) - v(xr2.s5)
  let lsb1[code] = v(xr1.s0)
  let lsb2[code] = v(xr2.s0) - v(b2)
  let msb1[code] = v(xr1.s5) - v(xr1.s4)
  let msb2[code] = v(xr2.s5) - v(xr2.s4)
  setplot const
  let code = code + 1
end

* figures for each chain
let chain = 1
while chain < 3
  if chain = 1
    let g = conductance1
    let fixed = fixed1
    let lsb = lsb1
    let msb = msb1
    let drop = 0.4
  else
    let g = conductance2
    let fixed = fixed2
    let lsb = lsb2
    let msb = msb2
    let drop = 0.07
  end
  let rise = g[1,63] - g[0,62]
  let step = 100 * vecmax(abs(rise / g[0,62]))
  let up = 100 * (g[63] / g[41] - 1)
  let down = 100 * (1 - g[0] / g[41])
  let monotonic = 0
  if vecmin(rise) gt 0
    let monotonic = 1
  end

* switch on-resistance against its own segment, with the unit taken from the fixed part
  let current = drop * g
  let unit = fixed / (78 * current)
  let ronlsb = 100 * lsb[1] / (current[1] - lsb[1] / unit[1]) / unit[1]
  let ronmsb = 100 * msb[32] / (current[32] - msb[32] / (32 * unit[32])) / (32 * unit[32])
  let ron = ronlsb
  if ronmsb gt ronlsb
    let ron = ronmsb
  end
  let unit = unit[41]
  echo chain r$&chain unit $&unit ron lsb $&ronlsb msb $&ronmsb 
  echo step_max_pct = $&step
  echo range_up_pct = $&up
  echo range_down_pct = $&down
  echo ron_ratio_pct = $&ron
  echo monotonic = $&monotonic
  let chain = chain + 1
end
.endc

.end
