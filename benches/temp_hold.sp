* pll_vco band picked at one temperature and held at the others

* supply and controls
vsup vdd 0 {vdd}
vpd pd 0 0
ven en_src 0 {vdd}
ren en_src en 1k

* bias and regulator
xbias vdd 0 pd ib_ldo ib_cp ib_lpf ib_vco vref vlo vmid vhi pll_bias
xldo vdd 0 en vref ib_ldo vreg pll_ldo
xrcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrlpf ib_lpf ib_lpf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
clo vlo 0 20f
cmid vmid 0 20f
chi vhi 0 20f

* band code and vctrl, both set for each run
vband0 band0_src 0 0
vband1 band1_src 0 0
vband2 band2_src 0 0
vband3 band3_src 0 0
vband4 band4_src 0 0
rband0 band0_src band0 1k
rband1 band1_src band1 1k
rband2 band2_src band2 1k
rband3 band3_src band3 1k
rband4 band4_src band4 1k
vtune tune 0 pwl(0 0.9 24n 0.9 24.1n 0.5 44n 0.5 44.1n 1.3)
rtune tune vctrl 1k
ctune vctrl 0 0.7p

* kick held for 2 ns
vkick kick_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rkick kick_src kick 1k

* ring, phase buffers and their loads
xvco vdd vreg 0 vctrl band0 band1 band2 band3 band4 kick ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 pll_vco
xphbuf vdd 0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk_q0 clk_q90 clk_q180 clk_q270 divtap pll_phbuf
cq0 clk_q0 0 100f
cq90 clk_q90 0 100f
cq180 clk_q180 0 100f
cq270 clk_q270 0 100f
cdivtap divtap 0 5f

* start from p = n with kick held
.ic v(ck0)=0.7 v(ck1)=0.7 v(ck2)=0.7 v(ck3)=0.7 v(ck4)=0.7 v(ck5)=0.7 v(ck6)=0.7 v(ck7)=0.7
.options method=trap

.control
set num_threads=1
set noprintscale
set width=200

* Every analysis opens a new plot and hides the vectors of the one before, so
* all that outlives a run is made in the const plot first.
setplot const
compose temps values -40 27 125
compose ratios values 8 12 16

* frequencies by temperature and band, index temp * 32 + band, 0 until run
let f_mid = vector(96) * 0
let f_low = vector(96) * 0
let f_high = vector(96) * 0
let vmid_at = vector(3) * 0

* bracketing pairs and picks by temperature and ratio, index temp * 3 + ratio
let pair_low = vector(9) * 0 - 1
let pair_high = vector(9) * 0 - 1
let pick = vector(9) * 0 - 1

* table rows in run order
let row_temp = vector(96) * 0
let row_band = vector(96) * 0
let row_vmid = vector(96) * 0
let row_f_mid = vector(96) * 0
let row_f_low = vector(96) * 0
let row_f_high = vector(96) * 0
let rows = 0
let band_runs = 0

* search state and scratch
let search_temp = 0
let search_ratio = 0
let finished = 0
let run_temp = 0
let run_band = 0
let slow_factor = 1
let vsupply = 0
let vhalf = 0
let tc = 0
let base = 0
let index = 0
let cell = 0
let ni = 0
let tj = 0
let c = 0
let f = 0
let target = 0
let low = 0
let high = 0
let below = 0
let above = 0
let grid = 0
let grid_target = 0
let grid_low = 0
let grid_high = 0
let near = 0
let shared = 0
let anchor = 0
let other = 0
let slope = 0
let guess = 0
let f_expected = 0
let level = 0
let code = 0
let half = 0
let t_step_low = 0
let t_step_high = 0
let t_edge_low = 0
let t_edge_high = 0
let t_stop = 0
let t_from_low = 0
let t_from_high = 0

* ring start, then settling after each vctrl step
* The regulator takes tens of ns to recover from the ring's start and from each
* step, and the frequency with it. At these settings the vmid and 0.5 V readings
* lie up to 0.2% above those taken 40 ns later at tt and up to 0.4% at ss -40 C.
let settle_mid = 14n
let settle_low = 20n
let settle_high = 10n

* first guesses: period per code as a share of band 0's, band 0 at vmid
let step_share = 0.075
let f_band0_guess = 700e6

* supply
op
let vsupply = v(vdd)
let vhalf = vsupply / 2
destroy all

while finished = 0
  let run_band = -1

  * search at vmid: bracket N*50 MHz at each ratio, then the next temperature
  if search_temp < 3
    let base = search_temp * 32
    let ni = 0
    while ni < 3
      let cell = search_temp * 3 + ni
      if pick[cell] < 0 & run_band = -1
        let target = ratios[ni] * 50e6
        let low = -1
        let high = 32
                let c = 0
        while c < 32
          let f = f_mid[base + c]
          if f > 0
            if f >= target
              let low = c
            end
            if f < target & high = 32
              let high = c
            end
          end
          let c = c + 1
        end
        if low >= high
          let tc = temps[search_temp]
          echo "temp_hold: the frequency at vmid does not fall as the band code rises at $&tc C"
          quit 1
        end
        if high = 0
          let pair_low[cell] = 0
          let pair_high[cell] = 0
          let pick[cell] = 0
        else
          if low = 31
            let pair_low[cell] = 31
            let pair_high[cell] = 31
            let pick[cell] = 31
          else
            if high = low + 1
              let pair_low[cell] = low
              let pair_high[cell] = high
              let pick[cell] = low
              if abs(f_mid[base + high] - target) < abs(f_mid[base + low] - target)
                let pick[cell] = high
              end
            else
              let run_band = -2
              let search_ratio = ni
            end
          end
        end
      end
      let ni = ni + 1
    end

    * next band: 1/f linear in the code between the runs around the target,
    * or, until runs here bound it, between those one temperature colder scaled
    * by a band run at both; beyond the runs, through the farthest one
    if run_band = -2
      let grid = base
      let grid_target = target
      if search_temp > 0 & (low < 0 | high > 31)
        let near = low
        if low < 0
          let near = high
        end
        let shared = -1
        let c = 0
        while c < 32
          if f_mid[base + c] > 0 & f_mid[base - 32 + c] > 0
            if shared < 0
              let shared = c
            end
            if abs(c - near) < abs(shared - near)
              let shared = c
            end
          end
          let c = c + 1
        end
        if shared >= 0
          let grid = base - 32
          let grid_target = target * f_mid[grid + shared] / f_mid[base + shared]
        end
      end
      let grid_low = -1
      let grid_high = 32
      let c = 0
      while c < 32
        let f = f_mid[grid + c]
        if f > 0
          if f >= grid_target
            let grid_low = c
          end
          if f < grid_target & grid_high = 32
            let grid_high = c
          end
        end
        let c = c + 1
      end
      if grid_low < 0 & grid_high > 31
        let guess = (f_band0_guess / target - 1) / step_share
        if search_temp > 0
          let guess = pick[(search_temp - 1) * 3 + search_ratio]
        end
      else
        let slope = 0
        let other = -1
        if grid_low >= 0
          let anchor = grid_low
          if grid_high <= 31
            let other = grid_high
          else
            let c = 0
            while c < grid_low
              if f_mid[grid + c] > 0 & other < 0
                let other = c
              end
              let c = c + 1
            end
          end
        else
          let anchor = grid_high
          let c = 31
          while c > grid_high
            if f_mid[grid + c] > 0 & other < 0
              let other = c
            end
            let c = c - 1
          end
        end
        if other >= 0
          let slope = (1 / f_mid[grid + other] - 1 / f_mid[grid + anchor]) / (other - anchor)
        end
        if slope <= 0
          let slope = step_share / (1 + step_share * anchor) / f_mid[grid + anchor]
        end
        let guess = anchor + (1 / grid_target - 1 / f_mid[grid + anchor]) / slope
      end
      let run_band = floor(guess)
      if run_band < low + 1
        let run_band = low + 1
      end
      if run_band > high - 1
        let run_band = high - 1
      end
      let run_temp = search_temp
    else
      let search_temp = search_temp + 1
    end
  else

    * every picked band at every temperature
    let cell = 0
    while cell < 9
      let tj = 0
      while tj < 3
        if f_mid[tj * 32 + pick[cell]] = 0 & run_band < 0
          let run_band = pick[cell]
          let run_temp = tj
        end
        let tj = tj + 1
      end
      let cell = cell + 1
    end
    if run_band < 0
      let finished = 1
    end
  end

  if run_band >= 0

    * expected frequency at vmid, from the nearest runs at this temperature,
    * else from the band one temperature colder, which runs slower
    let base = run_temp * 32
    let below = -1
    let above = 32
    let c = 0
    while c < 32
      if f_mid[base + c] > 0
        if c < run_band
          let below = c
        end
        if c > run_band & above = 32
          let above = c
        end
      end
      let c = c + 1
    end
    let anchor = -1
    let other = -1
    if below >= 0
      let anchor = below
      if above <= 31
        let other = above
      else
        let c = 0
        while c < below
          if f_mid[base + c] > 0
            let other = c
          end
          let c = c + 1
        end
      end
    else
      if above <= 31
        let anchor = above
        let c = 31
        while c > above
          if f_mid[base + c] > 0
            let other = c
          end
          let c = c - 1
        end
      end
    end
    if anchor >= 0
      let slope = 0
      if other >= 0
        let slope = (1 / f_mid[base + other] - 1 / f_mid[base + anchor]) / (other - anchor)
      end
      if slope <= 0
        let slope = step_share / (1 + step_share * anchor) / f_mid[base + anchor]
      end
      let f_expected = 1 / (1 / f_mid[base + anchor] + slope * (run_band - anchor))
    else
      let f_expected = f_band0_guess / (1 + step_share * run_band)
      if run_temp > 0
        if f_mid[base - 32 + run_band] > 0
          let f_expected = f_mid[base - 32 + run_band]
        end
      end
    end
    let f_expected = f_expected * slow_factor

    * band run: vmid, 0.5 V, 1.3 V, each window four periods of a slow guess
    let t_step_low = settle_mid + 4 / (0.85 * f_expected)
    let t_from_low = t_step_low + settle_low
    let t_step_high = t_from_low + 4 / (0.75 * f_expected)
    let t_from_high = t_step_high + settle_high
    let t_stop = t_from_high + 4 / (0.85 * f_expected)
    * The deck sets each run's temperature itself; option temp overrides the
    * corner's.
    let tc = temps[run_temp]
    option temp=$&tc
    if vmid_at[run_temp] = 0
      op
      let vmid_at[run_temp] = v(vmid)
      destroy all
    end
    let level = vmid_at[run_temp]
    let t_edge_low = t_step_low + 0.1n
    let t_edge_high = t_step_high + 0.1n
    alter @vtune[pwl] = [ 0 $&level $&t_step_low $&level $&t_edge_low 0.5 $&t_step_high 0.5 $&t_edge_high 1.3 ]
    let code = run_band
    let half = floor(code / 2)
    let level = (code - 2 * half) * vsupply
    alter @vband0[dc] = $&level
    let code = half
    let half = floor(code / 2)
    let level = (code - 2 * half) * vsupply
    alter @vband1[dc] = $&level
    let code = half
    let half = floor(code / 2)
    let level = (code - 2 * half) * vsupply
    alter @vband2[dc] = $&level
    let code = half
    let half = floor(code / 2)
    let level = (code - 2 * half) * vsupply
    alter @vband3[dc] = $&level
    let code = half
    let half = floor(code / 2)
    let level = (code - 2 * half) * vsupply
    alter @vband4[dc] = $&level
    echo "temp_hold: band $&run_band at $&tc C"
    tran 20p $&t_stop 0 20p
    let band_runs = band_runs + 1

    * three periods on clk_q0 at each level
    * A failed measure leaves its vector as it was, so each starts at -1.
    let t_mid_a = -1
    let t_mid_b = -1
    let t_low_a = -1
    let t_low_b = -1
    let t_high_a = -1
    let t_high_b = -1
    meas tran t_mid_a when v(clk_q0)=$&vhalf rise=1 from=$&settle_mid > meas.log
    meas tran t_mid_b when v(clk_q0)=$&vhalf rise=4 from=$&settle_mid > meas.log
    meas tran t_low_a when v(clk_q0)=$&vhalf rise=1 from=$&t_from_low > meas.log
    meas tran t_low_b when v(clk_q0)=$&vhalf rise=4 from=$&t_from_low > meas.log
    meas tran t_high_a when v(clk_q0)=$&vhalf rise=1 from=$&t_from_high > meas.log
    meas tran t_high_b when v(clk_q0)=$&vhalf rise=4 from=$&t_from_high > meas.log

    * A band slower than its guess gets one more run with windows twice as long.
    if t_mid_a < 0 | t_mid_b < 0 | t_low_a < 0 | t_low_b < 0 | t_high_a < 0 | t_high_b < 0 | t_mid_b > t_step_low | t_low_b > t_step_high
      if slow_factor < 1
        echo "temp_hold: no three periods in a window at band $&run_band, $&tc C"
        quit 1
      end
      echo "temp_hold: band $&run_band at $&tc C ran slower than its guess"
      let slow_factor = 0.5
    else
      let slow_factor = 1
      let index = run_temp * 32 + run_band
      let f_mid[index] = 3 / (t_mid_b - t_mid_a)
      let f_low[index] = 3 / (t_low_b - t_low_a)
      let f_high[index] = 3 / (t_high_b - t_high_a)
      let row_temp[rows] = tc
      let row_band[rows] = run_band
      let row_vmid[rows] = vmid_at[run_temp]
      let row_f_mid[rows] = f_mid[index]
      let row_f_low[rows] = f_low[index]
      let row_f_high[rows] = f_high[index]
      let rows = rows + 1
    end
    destroy all
  end
end

* one row a run, for benches/temp_hold.py
let temp_c = row_temp[0,rows - 1]
let band = row_band[0,rows - 1]
let vmid_v = row_vmid[0,rows - 1]
let f_vmid_hz = row_f_mid[0,rows - 1]
let f_0v5_hz = row_f_low[0,rows - 1]
let f_1v3_hz = row_f_high[0,rows - 1]
print temp_c band vmid_v f_vmid_hz f_0v5_hz f_1v3_hz > temp_hold_table.txt
print band_runs
.endc
.end
