fujel_clkgen phases, gating and rest state

xdut vdd 0 clk clk_en above p1o p2o b1o b2o fujel_clkgen
vvdd vdd 0 {vdd}

* 25 MHz, rising edges at 20n + k*40n; five pulses are cancelled from 940n (CLK held low)
* and five gaps filled from 1440n (CLK held high), edge on edge so the sum stays flat
vclkr clkr 0 pulse(0 {vdd} 20n 0.2n 0.2n 19.8n 40n)
vstoplow clka clkr pulse(0 {-vdd} 940n 0.2n 0.2n 19.8n 40n 5)
vstophigh clks clka pulse(0 {vdd} 1440n 0.2n 0.2n 19.8n 40n 5)
rclk clks clk 50

ven ens 0 pwl(0 0 50n 0 50.2n {vdd} 1810n {vdd} 1810.2n 0)
ren ens clk_en 1k
* above rises while CLK is high and falls 5 periods later
vabove aboves 0 pwl(0 0 267n 0 267.2n {vdd} 473n {vdd} 473.2n 0)
rabove aboves above 1k

* pump load stand-in
vsp1 p1o p1 0
vsp2 p2o p2 0
vsb1 b1o b1 0
vsb2 b2o b2 0
xcp1 p1 0 sky130_fd_pr__cap_mim_m3_1 w=55.08 l=55.08
xcp2 p2 0 sky130_fd_pr__cap_mim_m3_1 w=55.08 l=55.08
xcb1 b1 0 sky130_fd_pr__cap_mim_m3_1 w=15.97 l=15.97
xcb2 b2 0 sky130_fd_pr__cap_mim_m3_1 w=19.6 l=19.6

.control
save v(vdd) v(p1) v(p2) v(b1) v(b2) v(above) i(vvdd) i(vsp1) i(vsp2) i(vsb1) i(vsb2)
tran 20p 2300n
let vh = v(vdd)[0] / 2

* trip time of above
let ta = -1
let tafall = -1
meas tran ta when v(above)=$&vh rise=1
meas tran tafall when v(above)=$&vh fall=1

* pulse timing, both orders, with every search bounded by the last edge that exists
let hi1 = v(p1) gt vh
let hi2 = v(p2) gt vh
let npt = length(hi1)
let d1 = hi1[1,npt-1] - hi1[0,npt-2]
let d2 = hi2[1,npt-1] - hi2[0,npt-2]
let n1 = mean(d1 gt 0) * (npt - 1)
let n2 = mean(d2 gt 0) * (npt - 1)
let lr1 = 0
let lr2 = 0
let lf1 = 0
let lf2 = 0
let lrb1 = 0
let lrb2 = 0
let lfb1 = 0
let lfb2 = 0
if n1 > 0
  meas tran lr1 when v(p1)=$&vh rise=last
  meas tran lf1 when v(p1)=$&vh fall=last
  meas tran lrb1 when v(b1)=$&vh rise=last
  meas tran lfb1 when v(b1)=$&vh fall=last
end
if n2 > 0
  meas tran lr2 when v(p2)=$&vh rise=last
  meas tran lf2 when v(p2)=$&vh fall=last
  meas tran lrb2 when v(b2)=$&vh rise=last
  meas tran lfb2 when v(b2)=$&vh fall=last
end

let gap = 1
let mb = 1
let w1 = 1
let w2 = 1
let ngap = 0
let nafter = 0
let k = 1
while k <= n1
  meas tran tr when v(p1)=$&vh rise=$&k
  if tr > ta
    if tr < tafall
      let nafter = nafter + 1
    end
  end
  if tr < lf1
    meas tran tf when v(p1)=$&vh fall=1 td=$&tr
    let w1 = min(w1, tf - tr)
    if tr < lr2
      meas tran to when v(p2)=$&vh rise=1 td=$&tr
      let gap = min(gap, to - tf)
      let ngap = ngap + 1
    end
    if tr < lrb1
      meas tran tbr when v(b1)=$&vh rise=1 td=$&tr
      if tbr < lfb1
        meas tran tbf when v(b1)=$&vh fall=1 td=$&tbr
        let mb = min(mb, tbr - tr)
        let mb = min(mb, tf - tbf)
      end
    end
  end
  let k = k + 1
end
let k = 1
while k <= n2
  meas tran tr when v(p2)=$&vh rise=$&k
  if tr < lf2
    meas tran tf when v(p2)=$&vh fall=1 td=$&tr
    let w2 = min(w2, tf - tr)
    if tr < lr1
      meas tran to when v(p1)=$&vh rise=1 td=$&tr
      let gap = min(gap, to - tf)
      let ngap = ngap + 1
    end
    if tr < lrb2
      meas tran tbr when v(b2)=$&vh rise=1 td=$&tr
      if tbr < lfb2
        meas tran tbf when v(b2)=$&vh fall=1 td=$&tbr
        let mb = min(mb, tbr - tr)
        let mb = min(mb, tf - tbf)
      end
    end
  end
  let k = k + 1
end

* rest state, one period after each stop to its end
let rest = -1
let nrest = 0
foreach node p1 p2 b1 b2
  let r1 = -1
  let r2 = -1
  let r3 = -1
  meas tran r1 max v($node) from=307n to=470n
  meas tran r2 max v($node) from=980n to=1120n
  meas tran r3 max v($node) from=1480n to=1620n
  if r1 > -1
    let rest = max(rest, r1)
    let nrest = nrest + 1
  end
  if r2 > -1
    let rest = max(rest, r2)
    let nrest = nrest + 1
  end
  if r3 > -1
    let rest = max(rest, r3)
    let nrest = nrest + 1
  end
end

* supply current, with the charge into the load taken out
let iload = (i(vsp1) + abs(i(vsp1)) + i(vsp2) + abs(i(vsp2)) + i(vsb1) + abs(i(vsb1)) + i(vsb2) + abs(i(vsb2))) / 2
let irun = 1
let iout = -1
let istop = 1
meas tran irun avg i(vvdd) from=580n to=900n
meas tran iout avg iload from=580n to=900n
meas tran istop avg i(vvdd) from=1900n to=2300n

if ngap > 10
  let fig = gap * 1e9
  echo "nonoverlap_ns = $&fig"
end
if mb < 1
  let fig = mb * 1e9
  echo "boost_margin_ns = $&fig"
end
if w1 < 1
  let fig = w1 * 1e9
  echo "p1_width_ns = $&fig"
end
if w2 < 1
  let fig = w2 * 1e9
  echo "p2_width_ns = $&fig"
end
if nrest = 12
  echo "rest_max_v = $&rest"
end
if ta > 0
  if tafall > ta
    echo "pulses_after_trip = $&nafter"
  end
end
if irun < 0
  if iout > 0
    let fig = (-irun - iout) * 1e6
    echo "idd_run_ua = $&fig"
  end
end
if istop < 0
  let fig = -istop * 1e6
  echo "idd_stop_ua = $&fig"
end
.endc
.end
