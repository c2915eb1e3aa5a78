alfbiasref_erramp open-loop gain, supply current and unity-gain frequency, loaded as in the whole circuit

.include fixture.spice

vsupply vdd 0 {vdd}
vsense vdd vdd_amp 0
xamp vdd_amp 0 inp inn out vg x nbias xd alfbiasref_erramp

* the bias copies' gate line, from a main device
xmain vg vg vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
imain vg 0 2u

* loads on out as in the top: the core pair with its cascodes and wire, the output mirror
* into the next stage's inputs, and the start-up. its replica is held at 0.45 V, near the cold branch
* level: at 0.4 V the start-up engages at ss, -20 C and 1.98 V and pulls out to ground
xp1 c1 out vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xp2 c2 out vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xc1 branch c1_cas c1 vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xc2 branch c2_cas c2 vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
vc1 c1_cas vcas 0
vc2 c2_cas vcas 0
vbranch branch 0 0.4
cwire out 0 40f
xout vdd 0 out vcas iout1 iout2 acting activeb alfbiasref_outmirror
xload1 iout1 0 load_mirror
xload2 iout2 0 load_mirror
xstart vdd 0 out x replica nbias xd active activeb 0 vdd acting alfbiasref_startup
vreplica replica 0 0.45

* input common mode
vcm cm 0 0.4
vinn inn cm 0

* Hold out at the gate line through a servo that opens above a few uHz, so the AC run sees the open loop.
* Its capacitor goes to ground, because across the stimulus it left ngspice a pivot order from the
* first frequency that gave nonsense gain above 100 kHz.
eservo servo 0 vol='v(cm) - (v(out) - v(vg))'
lservo servo hold 1e6
chold hold 0 1
vstim inp hold dc 0 ac 1

.control
set num_threads=1

* current sources judged for headroom, as the kit's inner device of each instance
set pfet = msky130_fd_pr__pfet_01v8_lvt
set nfet = msky130_fd_pr__nfet_01v8
set sources = ( xmc.$pfet xmkp.$pfet xmb1.$nfet xmb2.$nfet xmk.$nfet xmtd.$pfet xmt.$pfet xmtc1.$pfet )
set sources = ( $sources xmtc2.$pfet xmtb.$nfet xmtn.$nfet xmsa1.$nfet xmsa2.$nfet xmsa3.$nfet xmsa4.$nfet xmsb1.$nfet )
set sources = ( $sources xmsb2.$nfet xmsb3.$nfet xmsb4.$nfet xmn1.$nfet xmn2.$nfet xmn3.$nfet xmn4.$nfet xmca.$nfet )
set sources = ( $sources xmcb.$nfet xmla.$pfet xmlb.$pfet )

let headroom = 1e3
let read = 0
let expected = 3 * $#sources
set worst = none

foreach level 0.27 0.4 0.6
  alter vcm dc = $level
  op
  let idd = i(vsense) * 1e6
  let offset = (v(inp) - v(inn)) * 1e3
  let active = v(active)
  echo "startup_active_v = $&active"
  if $level = 0.4
    echo "idd_ua = $&idd"
    echo "offset_nominal_mv = $&offset"
  end
  echo "offset_mv = $&offset"

  * a pfet may report its vds and vdsat with either sign, so magnitudes are compared
  foreach device $sources
    unlet margin
    let margin = (abs(@m.xamp.{$device}[vds]) - abs(@m.xamp.{$device}[vdsat])) * 1e3
    let read = read + 1 + 0 * margin
    if margin < headroom
      let headroom = margin
      set worst = "$device at $level V"
    end
  end

  ac dec 20 1m 100meg
  let gain = db(v(out) / v(inp))
  let phase = 180 / pi * cph(v(out) / v(inp))
  let gain_dc = gain[0]
  echo "gain_db = $&gain_dc"
  meas ac ugf when gain = 0
  meas ac phase_ugf find phase at = ugf
  let ugf_khz = ugf / 1e3
  let pm = 180 + phase_ugf
  echo "ugf_khz = $&ugf_khz"
  echo "pm_deg_open = $&pm"
end

* an unread device leaves no figure, so the row fails rather than skipping it
if read = expected
  echo "headroom_mv = $&headroom"
  echo "headroom limited by $worst"
else
  echo "headroom error: read $&read of $&expected device operating points"
end
.endc

.end
