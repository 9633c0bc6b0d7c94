* matched pair, 4 fingers of 2.5 um each, placed A B B A on one source with a dummy at each end

.subckt tadet_pair da db ga gb s vss
xa da ga s vss sky130_fd_pr__nfet_01v8 w=10 l=0.3
xb db gb s vss sky130_fd_pr__nfet_01v8 w=10 l=0.3
.ends tadet_pair
