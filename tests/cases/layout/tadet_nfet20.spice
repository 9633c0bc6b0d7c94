* 20 um nfet in four fingers inside a substrate ring

.subckt tadet_nfet20 d g s vss
xm d g s vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends tadet_nfet20
