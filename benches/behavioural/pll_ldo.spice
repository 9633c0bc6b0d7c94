* behavioural regulator for loop bring-up
.subckt pll_ldo vdd vss en vref ib vreg
ereg vreg vss vref vss 2
.ends pll_ldo
