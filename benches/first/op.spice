chrel first block: operating point of every device

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref ibias 0 {iref}

* THRESHOLD AND INPUT
Vth vthsrc 0 {vth}
Rth vthsrc vth {rth}
Vin vin 0 {vin}

* BLOCK AND LOAD
Xdut vdd 0 vin vth ibias out trig
Cload out 0 {cload}

.control
op
print v(out) v(xdut.s) v(xdut.a) v(xdut.b) v(xdut.c) v(xdut.d) v(xdut.e) i(vdd)
print @EACH[id] @EACH[vgs] @EACH[vds] @EACH[vdsat] @EACH[vth] @EACH[gm] @EACH[gds]
.endc
.end
