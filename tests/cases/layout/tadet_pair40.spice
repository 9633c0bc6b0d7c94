* matched pair of 40 um input current sources, 8 fingers of 5 um each with l=0.5

.subckt tadet_pair40 da db ga gb s vss
xa da ga s vss sky130_fd_pr__nfet_01v8 w=40 l=0.5
xb db gb s vss sky130_fd_pr__nfet_01v8 w=40 l=0.5
.ends tadet_pair40
