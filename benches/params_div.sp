* pll_div feedback delay from the ring tap and first edge after release, N = 16 at 800 MHz

vdd vdd 0 {vdd}

* ring tap swinging 0.2 V to vreg, through the phase buffer's divider chain and its dummy load
vtap tap_src 0 pulse(0.2 1.4 0.5n 120p 120p 505p 1.25n)
rtap tap_src tap 1k
xchain tap divtap vdd 0 pll_phbuf_chain
xcd divtap 0 sky130_fd_pr__cap_mim_m3_1 w=6.74 l=6.74

* controls through 1 kOhm: N = 16, count gate closed and cleared, reset released mid-cycle
vn0 n0 0 0
vn1 n1 0 0
vn2 n2 0 0
vn3 n3 0 0
vn4 n4_src 0 {vdd}
rn4 n4_src n4 1k
ven cnt_en 0 0
vclr clr_src 0 {vdd}
rclr clr_src cnt_clr 1k
vrst rst_src 0 pwl(0 {vdd} 5.8n {vdd} 5.9n 0)
rrst rst_src div_rst 1k

xdut vdd 0 divtap div_rst n0 n1 n2 n3 n4 cnt_en cnt_clr fb cnt_ck cnt_lsb0 cnt_lsb1 cnt_lsb2 pll_div

* next-stage loads: detector input, counter and its state inputs
cfb fb 0 5f
cck cnt_ck 0 2f
cl0 cnt_lsb0 0 2f
cl1 cnt_lsb1 0 2f
cl2 cnt_lsb2 0 2f

.options method=trap klu

.control
set num_threads=1
let period = 1.25n
let release = 5.85n
tran 25p 31n 0 25p

* Tap edges come every period from the first, so each fb edge finds the tap edge that
* launched it. The release count is that edge less the whole ring cycles before release, less N.
let tapmid = 0.8
let half = @vdd[dc] / 2
meas tran tapfirst when v(tap)=$&tapmid rise=1 > meas.log
meas tran fbfirst when v(fb)=$&half rise=1 td=$&release > meas.log
let launch = floor((fbfirst - tapfirst) / period)
let div_delay_s = fbfirst - tapfirst - launch * period
let div_release_cycles = launch - floor((release - tapfirst) / period) - 16
print div_delay_s div_release_cycles
.endc
.end
