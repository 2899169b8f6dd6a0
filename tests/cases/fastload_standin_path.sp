* stand-in path for the fastload stand-ins, the hierarchy and device names of ldo_slew's pull-up and pull-down
.subckt standin_reg GATE VSS
xdrive GATE VSS standin_drive
.ends standin_reg

.subckt standin_drive GATE VSS
xcore GATE VSS standin_core
.ends standin_drive

.subckt standin_core GATE VSS
xslew GATE VSS standin_slew
.ends standin_core

* the pull-down sinks 100 uA from 12.01 to 12.05 us and the pull-up sources 40 uA from 20.02 to 20.08 us
.subckt standin_slew GATE VSS
vps PS VSS 1.8
vgd GD VSS pwl(0 0 12.01u 0 12.0101u 1.3 12.05u 1.3 12.0501u 0)
vgu GU VSS pwl(0 1.8 20.02u 1.8 20.0201u 0.5 20.08u 0.5 20.0801u 1.8)
xmqa GATE GD VSS VSS sky130_fd_pr__nfet_01v8
xmpu GATE GU PS PS sky130_fd_pr__pfet_01v8
.ends standin_slew

.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b standin_nfet w=1u l=1u
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b
msky130_fd_pr__pfet_01v8 d g s b standin_pfet w=1u l=1u
.ends
.model standin_nfet nmos level=1 vto=0.8 kp=800u
.model standin_pfet pmos level=1 vto=-0.8 kp=320u
