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
print @MB[id] @MB[vgs] @MB[vds] @MB[vdsat] @MB[vth] @MB[gm] @MB[gds]
print @M5[id] @M5[vgs] @M5[vds] @M5[vdsat] @M5[vth] @M5[gm] @M5[gds]
print @M1[id] @M1[vgs] @M1[vds] @M1[vdsat] @M1[vth] @M1[gm] @M1[gds]
print @M2[id] @M2[vgs] @M2[vds] @M2[vdsat] @M2[vth] @M2[gm] @M2[gds]
print @M3[id] @M3[vgs] @M3[vds] @M3[vdsat] @M3[vth] @M3[gm] @M3[gds]
print @M4[id] @M4[vgs] @M4[vds] @M4[vdsat] @M4[vth] @M4[gm] @M4[gds]
print @M8[id] @M8[vgs] @M8[vds] @M8[vdsat] @M8[vth] @M8[gm] @M8[gds]
print @M9[id] @M9[vgs] @M9[vds] @M9[vdsat] @M9[vth] @M9[gm] @M9[gds]
print @M10[id] @M10[vgs] @M10[vds] @M10[vdsat] @M10[vth] @M10[gm] @M10[gds]
print @M11[id] @M11[vgs] @M11[vds] @M11[vdsat] @M11[vth] @M11[gm] @M11[gds]
print @M12[id] @M12[vgs] @M12[vds] @M12[vdsat] @M12[vth] @M12[gm] @M12[gds]
print @M13[id] @M13[vgs] @M13[vds] @M13[vdsat] @M13[vth] @M13[gm] @M13[gds]
print @M14[id] @M14[vgs] @M14[vds] @M14[vdsat] @M14[vth] @M14[gm] @M14[gds]
print @M15[id] @M15[vgs] @M15[vds] @M15[vdsat] @M15[vth] @M15[gm] @M15[gds]
print @M16[id] @M16[vgs] @M16[vds] @M16[vdsat] @M16[vth] @M16[gm] @M16[gds]
print @M17[id] @M17[vgs] @M17[vds] @M17[vdsat] @M17[vth] @M17[gm] @M17[gds]
.endc
.end
