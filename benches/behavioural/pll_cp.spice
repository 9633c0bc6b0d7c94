* behavioural pump for loop bring-up; gain folds in the detector gain
.subckt pll_cp vdd vss up upb dn dnb icp0 icp1 icp2 icp3 ib vctrl
.param gain=6
bpump vdd vctrl i = {gain*1.25e-6}*(v(icp0)+2*v(icp1)+4*v(icp2)+8*v(icp3))/1.8*(v(up)-v(dn))/1.8
rib vdd ib 100k
.ends pll_cp
