chrel first block: delay on a shaped SiPM pulse

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref ibias 0 {iref}

* THRESHOLD THROUGH THE DAC RESISTANCE
Vth vthsrc 0 {vth}
Rth vthsrc vth {rth}

* SIPM PULSE AND FAST SHAPER
Bsipm sipm 0 V = {vbase} - {amp}*(exp(-max(time-{tpulse},0)/{tfall}) - exp(-max(time-{tpulse},0)/{trise}))
Rs sipm ns {rs}
Cs ns ninv {cs}
Rf ninv vin {rf}
Cf ninv vin {cf}
* A bare high-gain VCVS lets the timestep collapse at the start of some runs. A pole at 1 MHz
* (1 THz gain-bandwidth) keeps the loop solvable and leaves the 10.6 MHz band-pass untouched.
Eshaper namp 0 nbase ninv {gain}
Rpole namp npole 1k
Cpole npole 0 {cpole}
Ebuffer vin 0 npole 0 1
Vbase nbase 0 {vbase}

* BLOCK AND LOAD
Xdut vdd 0 vin vth ibias out trig
Cload out 0 {cload}

.options method=gear
.tran {tstep} {tstop} 0 {tmax}
.save v(vin) v(vth) v(out) v(xdut.c) v(xdut.d) v(xdut.a) v(xdut.b) v(xdut.e) v(xdut.s)

.control
set wr_singlescale
set wr_vecnames
run
wrdata delay.dat v(vin) v(vth) v(out) v(xdut.c) v(xdut.d)
wrdata probe.dat v(xdut.a) v(xdut.b) v(xdut.e) v(xdut.s)
.endc
.end
