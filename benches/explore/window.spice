chrel explore: input window from the tail current

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref ibias 0 {iref}

* VIN AND VTH SWEPT TOGETHER
Vin vin 0 {vbase}
Rth vin vth {rth}

* BLOCK AND LOAD
Xdut vdd 0 vin vth ibias out block
Cload out 0 {cload}

.dc Vin {vstart} {vdd} {vstep}
.save v(xdut.s) v(xdut.a) @M5[id] @M5[vds] @M5[vdsat] @M1[vds] @M1[vdsat] @M2[vds] @M2[vdsat]

.control
set wr_singlescale
set wr_vecnames
run
wrdata window.dat @M5[id] @M5[vds] @M5[vdsat] @M1[vds] @M1[vdsat] @M2[vds] @M2[vdsat] v(xdut.s) v(xdut.a)
.endc
.end
