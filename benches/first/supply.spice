chrel first block: supply current in both output states

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref ibias 0 {iref}

* THRESHOLD AND INPUT
Vth vthsrc 0 {vth}
Rth vthsrc vth {rth}
Vin vin 0 {vlow}

* BLOCK AND LOAD
Xdut vdd 0 vin vth ibias out trig
Cload out 0 {cload}

.csparam vlow={vlow}
.csparam vhigh={vhigh}
.csparam vfarlow={vfarlow}
.csparam vfarhigh={vfarhigh}

.control
* LOW
alter vin dc = $&vlow
op
let idd = -i(vdd)*1e6
let vout = v(out)
let vc = v(xdut.c)
let vd = v(xdut.d)
echo "idd_low_ua = $&idd"
echo "out_low_v = $&vout"
echo "c_low_v = $&vc"
echo "d_low_v = $&vd"

* HIGH
alter vin dc = $&vhigh
op
let idd = -i(vdd)*1e6
let vout = v(out)
let vc = v(xdut.c)
let vd = v(xdut.d)
echo "idd_high_ua = $&idd"
echo "out_high_v = $&vout"
echo "c_high_v = $&vc"
echo "d_high_v = $&vd"

* FAR LOW
alter vin dc = $&vfarlow
op
let idd = -i(vdd)*1e6
let vout = v(out)
let vc = v(xdut.c)
let vd = v(xdut.d)
echo "idd_farlow_ua = $&idd"
echo "out_farlow_v = $&vout"
echo "c_farlow_v = $&vc"
echo "d_farlow_v = $&vd"

* FAR HIGH
alter vin dc = $&vfarhigh
op
let idd = -i(vdd)*1e6
let vout = v(out)
let vc = v(xdut.c)
let vd = v(xdut.d)
echo "idd_farhigh_ua = $&idd"
echo "out_farhigh_v = $&vout"
echo "c_farhigh_v = $&vc"
echo "d_farhigh_v = $&vd"
.endc
.end
