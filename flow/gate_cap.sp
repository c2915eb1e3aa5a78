switch gate capacitance per um of width for the flow's output loads

* run from anywhere as: ngspice -b flow/gate_cap.sp (PDK_ROOT set)
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.param vgate=1.8

* trim chain switch (L 0.2 um) and keying switch (L 0.5 um), source and drain at ground
vtrim gtrim 0 dc {vgate} ac 1
xtrim 0 gtrim 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.2 nf=1
vkey gkey 0 dc {vgate} ac 1
xkey 0 gkey 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1

* power-down switches of the start-up: nmos at L 1 um, pmos at L 0.5 um on with its gate low
vlong glong 0 dc {vgate} ac 1
xlong 0 glong 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
vsupply sup 0 dc 1.8
vpmos gpmos sup dc {-vgate} ac 1
xpmos sup gpmos sup sup sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1

.control
set num_threads=1
foreach level 0 1.8
  alterparam vgate=$level
  reset
  ac lin 1 1meg 1meg
  let trim_ff_per_um = -imag(i(vtrim)) / (2 * pi * 1e6) / 10 * 1e15
  let key_ff_per_um = -imag(i(vkey)) / (2 * pi * 1e6) / 2 * 1e15
  let long_ff_per_um = -imag(i(vlong)) / (2 * pi * 1e6) / 2 * 1e15
  let pmos_ff_per_um = -imag(i(vpmos)) / (2 * pi * 1e6) / 2 * 1e15
  echo gate at $level V
  print trim_ff_per_um key_ff_per_um long_ff_per_um pmos_ff_per_um
end
.endc
.end
