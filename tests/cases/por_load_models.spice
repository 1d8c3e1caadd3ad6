* Level-1 stand-ins for the two kit devices of the por_cell load inverter
.subckt sky130_fd_pr__nfet_01v8 d g s b L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0
+ sb=0 sd=0 mult=1
m1 d g s b nload L={L*1e-6} W={W*1e-6}
.model nload nmos level=1 vto=0.45 kp=200u
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0
+ sb=0 sd=0 mult=1
m1 d g s b pload L={L*1e-6} W={W*1e-6}
.model pload pmos level=1 vto=-0.8 kp=80u
.ends
