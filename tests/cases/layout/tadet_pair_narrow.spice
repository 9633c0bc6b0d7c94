* comparator pair, 4 fingers of 0.75 um each, drains strapped beside the diffusion

.subckt tadet_pair_narrow da db ga gb s vss
xa da ga s vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
xb db gb s vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
.ends tadet_pair_narrow
