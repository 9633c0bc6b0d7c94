* pll_tadet time amplifier and PFD

* gates

.subckt pll_tadet_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
* pfet twice the nfet for even edges unless sized otherwise
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends pll_tadet_inv

.subckt pll_tadet_nand2 a b y vdd vss wn=0.84 wp=0.84
* stacked nfets doubled to match the single pfet
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends pll_tadet_nand2

.subckt pll_tadet_nand3 a b c y vdd vss
* static decode and set gating, three stacked nfets at 1.5x
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmnc n2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
.ends pll_tadet_nand3

.subckt pll_tadet_nor2 a b y vdd vss
* static decode, two stacked pfets at twice the single-pfet width
xmpa y a p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmpb p1 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends pll_tadet_nor2

.subckt pll_tadet_nor3 a b c y vdd vss
* three stacked pfets at 3 um to keep the reset release fast
xmpa y a p1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpb p1 b p2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpc p2 c vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends pll_tadet_nor3

* edge capture, set once per rising edge and held until reset
* The set pulse is gated by rstb, so an edge inside reset is dropped rather than
* left half-latched when reset ends.

.subckt pll_tadet_edge clk rstb q vdd vss
xd1 clk d1 vdd vss pll_tadet_inv wn=0.42 wp=0.84 l=0.3  ; long l stretches the set pulse
xd2 d1 d2 vdd vss pll_tadet_inv wn=0.42 wp=0.84 l=0.3
xd3 d2 d3 vdd vss pll_tadet_inv wn=0.42 wp=0.84 l=0.3
xset clk d3 rstb setb vdd vss pll_tadet_nand3  ; no set while in reset
xlq setb qn q vdd vss pll_tadet_nand2  ; default sizes, light loads
xlqn q rstb qn vdd vss pll_tadet_nand2
.ends pll_tadet_edge

* node-B segment, a group of unit capacitors chosen by the gain code
* The top plate is grounded by the switch when chosen. Otherwise it is held at vdd while
* the channel is idle and floats with node B once armed, so an open segment adds almost no
* load and its plate never falls below vss to turn its own switch on.

.subckt pll_tadet_seg b sel keep vdd vss units=1
xc x b sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m={units}  ; unit C_A/16, 6.25 fF
xsw x sel vss vss sky130_fd_pr__nfet_01v8 w={0.25*units} l=0.15 ad={0.0725*units} as={0.0725*units} pd={0.5*units+0.58} ps={0.5*units+0.58}  ; 0.25 um a unit, 6 ps
xkp x sel keep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; keeper, static
.ends pll_tadet_seg

* phase-1 stretch load, chosen by the gain code
* bd idles high, so an open plate is held near vdd by its pfet's junction and falls with bd,
* and its switch stays off.

.subckt pll_tadet_trim node selb vdd vss
xc node x sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; 2.6 fF
xsw x selb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  ; on when chosen, 5 ps
.ends pll_tadet_trim

* one half of the time amplifier
* M1 draws its current from node A through C_A and C_B in series while ph1 is high, and
* from node B once ph2 takes over, so node A falls at I(1/C_A + 1/C_B) and then at I/C_B.
* The switches stay saturated and hold t at one voltage in both phases, so M1 sees the
* same drain voltage and the gain is 1 + C_B/C_A.

.subckt pll_tadet_half arm armb ph1 ph2 vbn vbc vthr s1 s2 s3 s4 s5 s6 s7 out vdd vss

* input device and its gate drive
* The gate charges from vbh, a hold capacitor refreshed from vbn while the channel is idle
* and cut off from it one gate delay before the gate rises. Each half's step is then its
* own and stays flat through the ramp, while a shared bias node would dip again at the
* other channel's edge and lower the early channel's current.
xm1 t g vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; width barely moves the noise (ta_noise_sweep), long for mismatch
xgp g arm vbh vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; weak at ss (vgs near 0.85 V), 20 um brings the ss code-0 gain within 2% of ff
xgn g armb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; holds M1 off in reset
xrf vbh armb vbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; refresh while idle, 10 ns at ss
xrd vbn arm vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; half-size dummy takes back the switch charge
xch vbh vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; 1 pF, gate step near 50 mV

* steering switches
xsa a ph1 t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; saturated down to 1.05 V on node A
xsb b ph2 t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; same as xsa for one t voltage

* transfer capacitors
xca a b sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=16  ; C_A, 100 fF
xcb vss b sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=24  ; base of C_B, gain 3 with parasitics
xk1 b s1 keep vdd vss pll_tadet_seg units=10  ; segments fitted to the steps at tt, ss and ff
xk2 b s2 keep vdd vss pll_tadet_seg units=12
xk3 b s3 keep vdd vss pll_tadet_seg units=15
xk4 b s4 keep vdd vss pll_tadet_seg units=16
xk5 b s5 keep vdd vss pll_tadet_seg units=21
xk6 b s6 keep vdd vss pll_tadet_seg units=24
xk7 b s7 keep vdd vss pll_tadet_seg units=30
xkeep keep arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  ; releases the open plates at the edge

* precharge
* Nodes A and B are held at vdd whenever the channel is not armed, not only in reset, so a
* gain code that changes between edges can't kick them toward the threshold.
xpa a arm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; small, keeps node A light
xpb b arm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; recharges 1.2 pF in 0.5 ns

* comparator
* The node-A device drains straight to vdd, and a fixed pfet load sets the trip about
* 50 mV above vthr. A diode-loaded pair left the node-A device in triode at idle, because
* a pfet needs about 1.1 V of vsg here, and its output drooped long before the crossing.
xcia vdd a tl vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; 12 fF on node A, long for matching
xcit co vthr tl vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; matches xcia
xcl co vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.5 ad=0.32 as=0.32 pd=2.78 ps=2.78  ; weak load, trip just above vthr
xct tl vbc ts vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail near 180 uA while armed
xcs ts arm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; tail on only while armed
xcr co arm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; output back high within 100 ps of reset

* output
xo1 co out vdd vss pll_tadet_inv wn=0.84 wp=3.36  ; trips below mid-rail, the output low sits near 0.2 V
.ends pll_tadet_half

.subckt pll_tadet vdd vss ref fb ta_en ta_gain0 ta_gain1 ta_gain2 pfd_rst up upb dn dnb

* input buffers
xbr1 ref refb vdd vss pll_tadet_inv wn=1 wp=2      ; light load on the source impedance
xbr2 refb ckr vdd vss pll_tadet_inv wn=2 wp=4      ; sharp edge into the set pulse
xbf1 fb fbb vdd vss pll_tadet_inv wn=1 wp=2      ; same as the ref side for matched delay
xbf2 fbb ckf vdd vss pll_tadet_inv wn=2 wp=4

* edge capture
xer ckr rstb qr vdd vss pll_tadet_edge
xef ckf rstb qf vdd vss pll_tadet_edge

* arm drivers
xar1 qr armbr vdd vss pll_tadet_inv wn=1 wp=2
xar2 armbr armr vdd vss pll_tadet_inv wn=2 wp=4
xaf1 qf armbf vdd vss pll_tadet_inv wn=1 wp=2
xaf2 armbf armf vdd vss pll_tadet_inv wn=2 wp=4

* phase lines
* ph2 takes over once the later channel's M1 current has settled, so both halves run
* phase 2 on the same current. The wait is a starved stage whose sink mirrors M1 and whose
* load is MIM, so it scales with C/I like the ramp and the drop before phase 2 holds over
* corners. The higher codes lower s1, so code-selected load stretches their phase 1 to keep
* the late channel's node A about 100 ps of ramp above the threshold, which shortens their
* reset.
xbo0 qr qf bo0 vdd vss pll_tadet_nand2
xbo1 bo0 bo1 vdd vss pll_tadet_inv wn=0.84 wp=1.68  ; drives the starved stage
xbsp bd bo1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; restores bd in reset
xbsi bd vbn bs vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; sink near I of M1
xbsn bs bo1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; switch below the sink, so bd sees no charge sharing
xcbd bd vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1  ; 10 fF, about 130 ps with the node
xu1 bd n1 vdd vss pll_tadet_trim  ; one 2.6 fF unit is about 17 ps, fitted to 270 ps * (1/f - 1)
xu2 bd n2 vdd vss pll_tadet_trim
xu3 bd n3 vdd vss pll_tadet_trim
xu4 bd gb2 vdd vss pll_tadet_trim
xu5 bd n5 vdd vss pll_tadet_trim
xu7 bd n7 vdd vss pll_tadet_trim
xbo3 bd bo3 vdd vss pll_tadet_inv wn=0.84 wp=1.68  ; squares the slow bd edge
xph1 bo3 ph1 vdd vss pll_tadet_inv wn=1 wp=2  ; two switch gates
xbo4 bo3 bo4 vdd vss pll_tadet_inv wn=0.84 wp=1.68
xph2 bo4 ph2 vdd vss pll_tadet_inv wn=1 wp=2

* bias
xrbias vdd vbn vss sky130_fd_pr__res_high_po w=0.35 l=28  ; about 28 kOhm, M1 near 200 uA
xmr vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.36 as=0.36 pd=3.08 ps=3.08  ; M1/8 replica
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; 1 pF, shares the refresh charge
xrbc vbn vbc vss sky130_fd_pr__res_high_po w=0.35 l=50  ; comparator tails kept off vbn
xcbc vbc vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6  ; 0.5 pF
xrt1 vdd vthr vss sky130_fd_pr__res_high_po w=0.35 l=65  ; threshold 0.41 vdd below vdd, room for a 100 ps lead in phase 1 at ff
xrt2 vthr rt vss sky130_fd_pr__res_high_po w=0.35 l=47
xrt3 rt vss vss sky130_fd_pr__res_high_po w=0.35 l=47
xcth vthr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; 1 pF, holds vthr against kickback

* gain decoder, thermometer code >= k for k = 1 to 7
xgi0 ta_gain0 gb0 vdd vss pll_tadet_inv  ; static, minimum size
xgi1 ta_gain1 gb1 vdd vss pll_tadet_inv
xgi2 ta_gain2 gb2 vdd vss pll_tadet_inv
xgc0 gb0 c0 vdd vss pll_tadet_inv
xgc1 gb1 c1 vdd vss pll_tadet_inv
xgc2 gb2 c2 vdd vss pll_tadet_inv
xdc1 c0 c1 c2 n1 vdd vss pll_tadet_nor3
xsl1 n1 s1 vdd vss pll_tadet_inv
xdc2 c1 c2 n2 vdd vss pll_tadet_nor2
xsl2 n2 s2 vdd vss pll_tadet_inv
xdc10 c1 c0 a10 vdd vss pll_tadet_nand2
xdc3 a10 gb2 s3 vdd vss pll_tadet_nand2
xsl3 s3 n3 vdd vss pll_tadet_inv
xsl4 gb2 s4 vdd vss pll_tadet_inv
xdc01 c1 c0 o10b vdd vss pll_tadet_nor2
xdc02 o10b o10 vdd vss pll_tadet_inv
xdc5 c2 o10 n5 vdd vss pll_tadet_nand2
xsl5 n5 s5 vdd vss pll_tadet_inv
xdc6 c2 c1 n6 vdd vss pll_tadet_nand2
xsl6 n6 s6 vdd vss pll_tadet_inv
xdc7 c2 c1 c0 n7 vdd vss pll_tadet_nand3
xsl7 n7 s7 vdd vss pll_tadet_inv

* time amplifier halves
xhr armr armbr ph1 ph2 vbn vbc vthr s1 s2 s3 s4 s5 s6 s7 tr vdd vss pll_tadet_half
xhf armf armbf ph1 ph2 vbn vbc vthr s1 s2 s3 s4 s5 s6 s7 tf vdd vss pll_tadet_half

* bypass select
xen ta_en enb vdd vss pll_tadet_inv  ; static, minimum size
xmr1 tr ta_en mr1 vdd vss pll_tadet_nand2  ; same gates on both sides for matched delay
xmr2 qr enb mr2 vdd vss pll_tadet_nand2
xmr3 mr1 mr2 cr vdd vss pll_tadet_nand2
xmf1 tf ta_en mf1 vdd vss pll_tadet_nand2
xmf2 qf enb mf2 vdd vss pll_tadet_nand2
xmf3 mf1 mf2 cf vdd vss pll_tadet_nand2

* reset
* r1 is the PFD reset delay that sets the minimum pulse on both outputs. It falls only once
* both comparators have cleared, and r2 holds reset four stages longer. Nodes A and B need
* no stretch, because they are precharged whenever a channel is idle.
xra cr cf rs0 vdd vss pll_tadet_nand2  ; default sizes, the MIM load sets the delay
xrb rs0 rs1 vdd vss pll_tadet_inv
xrc rs1 rs2 vdd vss pll_tadet_inv
xrd rs2 r1 vdd vss pll_tadet_inv wn=0.84 wp=1.68
xcr1 rs1 vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  ; about 3.6 fF, sets the reset delay
xst1 r1 st1 vdd vss pll_tadet_inv wn=0.42 wp=0.84  ; four stages of hold
xst2 st1 st2 vdd vss pll_tadet_inv wn=0.42 wp=0.84
xst3 st2 st3 vdd vss pll_tadet_inv wn=0.42 wp=0.84
xst4 st3 r2 vdd vss pll_tadet_inv wn=0.42 wp=0.84
xrn r1 r2 pfd_rst rn vdd vss pll_tadet_nor3
xrp1 rn rp1 vdd vss pll_tadet_inv wn=1 wp=2      ; taper to the rstb driver
xrp2 rp1 rstb vdd vss pll_tadet_inv wn=6 wp=12    ; precharge gates and latches

* outputs to the pump switches
* rn ends both pulses one reset delay after the later one starts and holds them
* low through the stretch, so the pump sees a short overlap and not the whole
* recharge of nodes A and B.
xou1 cr rn u1 vdd vss pll_tadet_nand2  ; up and dn paths identical
xou2 u1 up vdd vss pll_tadet_inv wn=1.68 wp=3.36  ; 5 fF pump gate and wire in about 30 ps
xou3 u1 u2 vdd vss pll_tadet_inv wn=0.84 wp=1.68  ; complement one stage later
xou4 u2 upb vdd vss pll_tadet_inv wn=1.68 wp=3.36
xod1 cf rn d1 vdd vss pll_tadet_nand2
xod2 d1 dn vdd vss pll_tadet_inv wn=1.68 wp=3.36
xod3 d1 d2 vdd vss pll_tadet_inv wn=0.84 wp=1.68
xod4 d2 dnb vdd vss pll_tadet_inv wn=1.68 wp=3.36
.ends pll_tadet
