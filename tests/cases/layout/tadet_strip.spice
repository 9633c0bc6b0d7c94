* one input's logic strip: buffer pair, edge capture and arm drivers

.subckt tadet_strip ref rstb qr armr vdd vss
xbr1 ref refb vdd vss pll_tadet_inv wn=1 wp=2
xbr2 refb ckr vdd vss pll_tadet_inv wn=2 wp=4
xer ckr rstb qr vdd vss pll_tadet_edge
xar1 qr ar1 vdd vss pll_tadet_inv wn=1 wp=2
xar2 ar1 armr vdd vss pll_tadet_inv wn=2 wp=4
.ends tadet_strip
