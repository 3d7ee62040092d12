fujel_clkgen phases, gating and rest state

* supply held from the start, because during a ramp from 0 V the generator's outputs bump to
* 0.3 to 0.4 V, which the boost check takes for a window
xdut vddclk 0 clk clk_en above p1 p2 b1 b2 fujel_clkgen
vvdd vdd 0 {vdd}
vsclk vdd vddclk 0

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

* pump core as in the top cell, its well junctions on its well ports
xpump vdd 0 p1 p2 b1 b2 vout n1 n2 n3 n4 pw0 pw1 pw2 pw3 pw4 pa0 pa1 pa2 pa3 pa4 fujel_pump
xpump_wells vdd 0 n1 n2 n3 n4 pw0 pw1 pw2 pw3 pw4 pa0 pa1 pa2 pa3 pa4 fujel_pump_wells

* VOUT held at the 5.0 V regulation point, where the clock runs in every skip burst of the
* macro, and ramped from 0 V so that the pump starts from its idle operating point
vhold vouts 0 pwl(0 0 20n 5.0)
rhold vouts vout 1

.control
save v(vdd) v(p1) v(p2) v(b1) v(b2) v(above) i(vsclk)
tran 20p 2300n
let vh = v(vdd)[0] / 2
let v90 = v(vdd)[0] * 0.9
let v10 = v(vdd)[0] * 0.1

* trip time of above
let ta = -1
let tafall = -1
meas tran ta when v(above)=$&vh rise=1
meas tran tafall when v(above)=$&vh fall=1

* edge counts at the 90% points of the main phases and the 10% points of the boosts
let npt = length(v(p1))
let hi1 = v(p1) gt v90
let hi2 = v(p2) gt v90
let on1 = v(b1) gt v10
let on2 = v(b2) gt v10
let e1 = hi1[1,npt-1] - hi1[0,npt-2]
let e2 = hi2[1,npt-1] - hi2[0,npt-2]
let eb1 = on1[1,npt-1] - on1[0,npt-2]
let eb2 = on2[1,npt-1] - on2[0,npt-2]
let n1 = mean(e1 gt 0) * (npt - 1)
let n2 = mean(e2 gt 0) * (npt - 1)
let nb1 = mean(eb1 gt 0) * (npt - 1)
let nb2 = mean(eb2 gt 0) * (npt - 1)

* p1 rises through half, counted apart from those through 90%, which the pump's kicks repeat
let mid1 = v(p1) gt vh
let em1 = mid1[1,npt-1] - mid1[0,npt-2]
let nm1 = mean(em1 gt 0) * (npt - 1)

* last edges, so that every search below is bounded by an edge that exists
let lf1 = 0
let lf2 = 0
let lh1 = 0
let lh2 = 0
let lf1l = 0
let lf2l = 0
let lr1l = 0
let lr2l = 0
let lfb1 = 0
let lfb2 = 0
if n1 > 0
  meas tran lf1 when v(p1)=$&v90 fall=last
  meas tran lf1l when v(p1)=$&v10 fall=last
  meas tran lr1l when v(p1)=$&v10 rise=last
  meas tran lh1 when v(p1)=$&vh fall=last
end
if n2 > 0
  meas tran lf2 when v(p2)=$&v90 fall=last
  meas tran lf2l when v(p2)=$&v10 fall=last
  meas tran lr2l when v(p2)=$&v10 rise=last
  meas tran lh2 when v(p2)=$&vh fall=last
end
if nb1 > 0
  meas tran lfb1 when v(b1)=$&v10 fall=last
end
if nb2 > 0
  meas tran lfb2 when v(b2)=$&v10 fall=last
end

* overlap at each swap: the rising phase above 90% against the falling one below 90%;
* a fall more than 10 ns from the rise is a start or a stop, not a swap
let ov = 1
let nswap = 0
let k = 1
while k <= n1
  meas tran tr when v(p1)=$&v90 rise=$&k
  let t0 = tr - 10n
  if t0 < lf2
    meas tran tf when v(p2)=$&v90 fall=1 td=$&t0
    if tf < tr + 10n
      let ov = min(ov, tf - tr)
      let nswap = nswap + 1
    end
  end
  let k = k + 1
end
let k = 1
while k <= n2
  meas tran tr when v(p2)=$&v90 rise=$&k
  let t0 = tr - 10n
  if t0 < lf1
    meas tran tf when v(p1)=$&v90 fall=1 td=$&t0
    if tf < tr + 10n
      let ov = min(ov, tf - tr)
      let nswap = nswap + 1
    end
  end
  let k = k + 1
end

* boost margins at 10% points: b1 rises after p2 has fallen and falls before p2 rises,
* and it falls before p1 falls to half (b2 likewise against p1 and p2)
let mb = 1
let nwin = 0
let k = 1
while k <= nb1
  meas tran tbr when v(b1)=$&v10 rise=$&k
  if tbr < lfb1
    meas tran tbf when v(b1)=$&v10 fall=1 td=$&tbr
    meas tran vown find v(p1) at=$&tbr
    meas tran voth find v(p2) at=$&tbr
    if vown < vh
      let mb = -1
    end
    if voth > v10
      let mb = -1
    end
    let t0 = tbr - 20n
    if t0 < lf2l
      meas tran tpf when v(p2)=$&v10 fall=1 td=$&t0
      if tpf < tbr + 20n
        let mb = min(mb, tbr - tpf)
      end
    end
    if tbr < lr2l
      meas tran tpr when v(p2)=$&v10 rise=1 td=$&tbr
      if tpr < tbf + 20n
        let mb = min(mb, tpr - tbf)
      end
    end
    if tbr < lh1
      meas tran tof when v(p1)=$&vh fall=1 td=$&tbr
      let mb = min(mb, tof - tbf)
    end
    let nwin = nwin + 1
  end
  let k = k + 1
end
let k = 1
while k <= nb2
  meas tran tbr when v(b2)=$&v10 rise=$&k
  if tbr < lfb2
    meas tran tbf when v(b2)=$&v10 fall=1 td=$&tbr
    meas tran vown find v(p2) at=$&tbr
    meas tran voth find v(p1) at=$&tbr
    if vown < vh
      let mb = -1
    end
    if voth > v10
      let mb = -1
    end
    let t0 = tbr - 20n
    if t0 < lf1l
      meas tran tpf when v(p1)=$&v10 fall=1 td=$&t0
      if tpf < tbr + 20n
        let mb = min(mb, tbr - tpf)
      end
    end
    if tbr < lr1l
      meas tran tpr when v(p1)=$&v10 rise=1 td=$&tbr
      if tpr < tbf + 20n
        let mb = min(mb, tpr - tbf)
      end
    end
    if tbr < lh2
      meas tran tof when v(p2)=$&vh fall=1 td=$&tbr
      let mb = min(mb, tof - tbf)
    end
    let nwin = nwin + 1
  end
  let k = k + 1
end

* p1 pulses that start between the trip and the release of above
let nafter = 0
let k = 1
while k <= nm1
  meas tran tr when v(p1)=$&vh rise=$&k
  if tr > ta
    if tr < tafall
      let nafter = nafter + 1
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

* clock generator's own supply current, running and stopped. The running figure keeps the
* charge into the pump, because the pump hands charge back through the drivers and the load's
* share can no longer be told apart.
let irun = -1
let istop = -1
meas tran irun avg i(vsclk) from=580n to=900n
meas tran istop avg i(vsclk) from=1900n to=2300n

if nswap > 20
  let fig = ov * 1e9
  echo "overlap_ns = $&fig"
end
if nwin > 20
  let fig = mb * 1e9
  echo "boost_margin_ns = $&fig"
end
if nrest = 12
  echo "rest_max_v = $&rest"
end
if ta > 0
  if tafall > ta
    echo "pulses_after_trip = $&nafter"
  end
end
if irun > 0
  let fig = irun * 1e6
  echo "idd_drive_ua = $&fig"
end
if istop > 0
  let fig = istop * 1e6
  echo "idd_stop_ua = $&fig"
end
.endc
.end
