* node A and node B capacitors of both channels with the node B segment switches
* node B is the bottom plate of every unit: node A 16, base 24, segments 9 12 14 17 19 25 31
* switches 0.25 um for each unit, a 0.42 um keeper pfet from each segment to its channel's keep line

.subckt tadet_mim_array b_r b_f a_r a_f sel0 sel1 sel2 sel3 sel4 sel5 sel6 keep_r keep_f vdd vss
xcar a_r b_r sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=16
xcbr vss b_r sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=24
xcr0 sr0 b_r sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=10
xcr1 sr1 b_r sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=12
xcr2 sr2 b_r sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=15
xcr3 sr3 b_r sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=16
xcr4 sr4 b_r sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=21
xcr5 sr5 b_r sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=24
xcr6 sr6 b_r sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=30
xsr0 sr0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsr1 sr1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsr2 sr2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xsr3 sr3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsr4 sr4 sel4 vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=0.15 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xsr5 sr5 sel5 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsr6 sr6 sel6 vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xkr0 sr0 sel0 keep_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkr1 sr1 sel1 keep_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkr2 sr2 sel2 keep_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkr3 sr3 sel3 keep_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkr4 sr4 sel4 keep_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkr5 sr5 sel5 keep_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkr6 sr6 sel6 keep_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xcaf a_f b_f sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=16
xcbf vss b_f sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=24
xcf0 sf0 b_f sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=10
xcf1 sf1 b_f sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=12
xcf2 sf2 b_f sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=15
xcf3 sf3 b_f sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=16
xcf4 sf4 b_f sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=21
xcf5 sf5 b_f sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=24
xcf6 sf6 b_f sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=30
xsf0 sf0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsf1 sf1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsf2 sf2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xsf3 sf3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf4 sf4 sel4 vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=0.15 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xsf5 sf5 sel5 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsf6 sf6 sel6 vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xkf0 sf0 sel0 keep_f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkf1 sf1 sel1 keep_f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkf2 sf2 sel2 keep_f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkf3 sf3 sel3 keep_f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkf4 sf4 sel4 keep_f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkf5 sf5 sel5 keep_f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkf6 sf6 sel6 keep_f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends tadet_mim_array
