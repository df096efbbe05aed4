* stand-in kit, a square-law pfet_01v8_lvt with W/L = 10, no body effect and no channel-length modulation
.lib tt
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b
msky130_fd_pr__pfet_01v8_lvt d g s b standin_pmos w=10u l=1u
.ends sky130_fd_pr__pfet_01v8_lvt
.model standin_pmos pmos level=1 vto=-0.4 kp=100u lambda=0 gamma=0
.endl tt
