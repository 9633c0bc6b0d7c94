* behavioural filter for loop bring-up
.subckt pll_lpf vdd vss vctrl pre_en pre_sel0 pre_sel1 vlo vmid vhi ib
rz vctrl c1n 20k
c1 c1n vss 32p
c2 vctrl vss 0.7p
rib vdd ib 100k
.ends pll_lpf
