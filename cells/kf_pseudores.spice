.subckt kf_pseudores sum fb vss
Xm1 n1 fb sum fb sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
Xm2 fb fb n1 fb sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
.ends kf_pseudores
