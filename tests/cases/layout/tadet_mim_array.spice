* node A and node B capacitors of both channels with the node B segment switches
* base 16, segments 5 6 8 9 11 13 17, node A 8 units; switches 1 um for each unit

.subckt tadet_mim_array b_r b_f a_r a_f sel0 sel1 sel2 sel3 sel4 sel5 sel6 vss
xcbr b_r vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=16
xcr0 b_r sr0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=5
xcr1 b_r sr1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=6
xcr2 b_r sr2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=8
xcr3 b_r sr3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=9
xcr4 b_r sr4 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=11
xcr5 b_r sr5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=13
xcr6 b_r sr6 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=17
xcar a_r vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=8
xsr0 sr0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xsr1 sr1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
xsr2 sr2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
xsr3 sr3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15
xsr4 sr4 sel4 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15
xsr5 sr5 sel5 vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.15
xsr6 sr6 sel6 vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.15

xcbf b_f vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=16
xcf0 b_f sf0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=5
xcf1 b_f sf1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=6
xcf2 b_f sf2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=8
xcf3 b_f sf3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=9
xcf4 b_f sf4 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=11
xcf5 b_f sf5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=13
xcf6 b_f sf6 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=17
xcaf a_f vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=8
xsf0 sf0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xsf1 sf1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
xsf2 sf2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
xsf3 sf3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15
xsf4 sf4 sel4 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15
xsf5 sf5 sel5 vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.15
xsf6 sf6 sel6 vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.15
.ends tadet_mim_array
