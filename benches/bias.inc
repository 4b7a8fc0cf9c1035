* the host's bias sink: a mirror in the host's own domain draws ibias out of the pin
vhost host 0 1.8
ihost host hd {ibias}
xhd hd hd 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
xhm ibias hd 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
