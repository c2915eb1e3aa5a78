* behavioural stand-ins for the function decks: output 1 steps between two levels at 50 % duty,
* output 2 holds one level; the levels are parameters of the test

.subckt supply_rc src vdd
rseries src vdd 10
.ends supply_rc

.subckt pin_drive level pin
rsource level pin 1k
.ends pin_drive

.subckt load_mirror in vss
rload in vss 450k
.ends load_mirror

.subckt alfbiasref vdd vss iout1 iout2 bank0 bank1 mag0 mag1 mag2 mag3 mag4 mag5 pd
vclock clock 0 pulse(0 1 0 1n 1n 0.5u 1u)
bout1 vdd iout1 i = 1e-6 * (low_ua + (high_ua - low_ua) * (v(clock) > 0.5))
bout2 vdd iout2 i = 1e-6 * steady_ua
rquiescent vdd vss 200k
.ends alfbiasref
