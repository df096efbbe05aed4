trig window: VIN and VTH swept together, from the pair's saturation up to where the tail current has fallen by 10 %

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref ibias 0 {iref}

* VIN AND VTH TOGETHER
* VTH follows VIN through the DAC resistance, which carries no current at DC.
Vin vin 0 {vbase}
Rth vin vth {rth}

* BLOCK AND LOAD
Xdut vdd 0 vin vth ibias out trig
Cload out 0 {cload}

.param wstart=-0.3 wstop={vdd} wstep=1m
.csparam wstart={wstart}
.csparam wstop={wstop}
.csparam wstep={wstep}
.csparam drop=0.9

* The pair and the tail are read as devices of the schematic, so the deck runs on the schematic alone and
* needs M1, M2 and M5 as pfet_01v8_lvt. A lower edge below the second point of the sweep (ngspice's meas finds
* no crossing in the first step), or an upper edge above its end, fails its measure and with it the run.
.control
save @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xm5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xm5.msky130_fd_pr__pfet_01v8_lvt[id]
dc vin $&wstart $&wstop $&wstep

* LOWER EDGE, WHERE THE PAIR AND THE TAIL ARE FIRST SATURATED TOGETHER
let pair1 = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) ge abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair2 = abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) ge abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail5 = abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) ge abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let saturated = pair1*pair2*tail5
let start = saturated[0]
let tail = abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8_lvt[id])
meas dc low when saturated=0.5 rise=1
meas dc tail_low find tail when saturated=0.5 rise=1

* UPPER EDGE, WHERE THE TAIL CURRENT FALLS BELOW drop TIMES ITS VALUE AT THE LOWER EDGE
let level = drop*tail_low
meas dc high when tail=$&level fall=1 from=$&low
let tail_ua = tail_low*1e6
if start eq 0
  echo "window_low_v = $&low"
  echo "window_high_v = $&high"
  echo "window_tail_ua = $&tail_ua"
else
  echo "window: the pair and the tail are saturated from the start of the sweep"
end
.endc
.end
