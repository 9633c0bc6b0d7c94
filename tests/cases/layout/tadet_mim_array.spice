* node A and node B capacitors of both channels with the node B segment switches
* node B is the bottom plate of every unit: node A 16, base 24, segments 9 12 14 17 19 25 31
* switches 0.25 um for each unit, a 0.42 um keeper pfet from each segment to its channel's keep line

.subckt tadet_mim_array b_r b_f a_r a_f sel0 sel1 sel2 sel3 sel4 sel5 sel6 keep_r keep_f vdd vss
xcar a_r b_r sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=16
xcbr vss b_r sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=24
xcr0 sr0 b_r sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=9
xcr1 sr1 b_r sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=11
xcr2 sr2 b_r sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=14
xcr3 sr3 b_r sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=17
xcr4 sr4 b_r sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=19
xcr5 sr5 b_r sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=25
xcr6 sr6 b_r sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=31
xsr0 sr0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.65 as=0.65 pd=5.08 ps=5.08
xsr1 sr1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.15 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
xsr2 sr2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58
xsr3 sr3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=4.25 l=0.15 ad=1.23 as=1.23 pd=9.08 ps=9.08
xsr4 sr4 sel4 vss vss sky130_fd_pr__nfet_01v8 w=4.75 l=0.15 ad=1.38 as=1.38 pd=10.08 ps=10.08
xsr5 sr5 sel5 vss vss sky130_fd_pr__nfet_01v8 w=6.25 l=0.15 ad=1.81 as=1.81 pd=13.08 ps=13.08
xsr6 sr6 sel6 vss vss sky130_fd_pr__nfet_01v8 w=7.75 l=0.15 ad=2.25 as=2.25 pd=16.08 ps=16.08
xkr0 sr0 sel0 keep_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkr1 sr1 sel1 keep_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkr2 sr2 sel2 keep_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkr3 sr3 sel3 keep_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkr4 sr4 sel4 keep_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkr5 sr5 sel5 keep_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkr6 sr6 sel6 keep_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xcaf a_f b_f sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=16
xcbf vss b_f sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=24
xcf0 sf0 b_f sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=9
xcf1 sf1 b_f sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=11
xcf2 sf2 b_f sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=14
xcf3 sf3 b_f sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=17
xcf4 sf4 b_f sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=19
xcf5 sf5 b_f sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=25
xcf6 sf6 b_f sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=31
xsf0 sf0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.65 as=0.65 pd=5.08 ps=5.08
xsf1 sf1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.15 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
xsf2 sf2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58
xsf3 sf3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=4.25 l=0.15 ad=1.23 as=1.23 pd=9.08 ps=9.08
xsf4 sf4 sel4 vss vss sky130_fd_pr__nfet_01v8 w=4.75 l=0.15 ad=1.38 as=1.38 pd=10.08 ps=10.08
xsf5 sf5 sel5 vss vss sky130_fd_pr__nfet_01v8 w=6.25 l=0.15 ad=1.81 as=1.81 pd=13.08 ps=13.08
xsf6 sf6 sel6 vss vss sky130_fd_pr__nfet_01v8 w=7.75 l=0.15 ad=2.25 as=2.25 pd=16.08 ps=16.08
xkf0 sf0 sel0 keep_f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkf1 sf1 sel1 keep_f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkf2 sf2 sel2 keep_f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkf3 sf3 sel3 keep_f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkf4 sf4 sel4 keep_f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkf5 sf5 sel5 keep_f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkf6 sf6 sel6 keep_f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends tadet_mim_array
