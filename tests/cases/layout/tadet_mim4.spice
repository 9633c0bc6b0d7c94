* four MIM units on one top plate, the last switched to vss

.subckt tadet_mim4 top b0 b1 b2 sel vss
xc0 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc1 top b1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc2 top b2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc3 top b3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xsw b3 sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tadet_mim4
