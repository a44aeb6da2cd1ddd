Output buffer loop gain and step settling in unity gain

.param load_cap=20p

vdd vdd 0 {vdd}
vss vss 0 0

* reference current
iref vdd iref 1u
rref vdd iref 100meg
cref vdd iref 1p
xbias iref vbn vbc vbp vdd vss bias

* loop gain copy, broken at the inverting input
vlevel level 0 1.25
rlevel level inp 1k
xbuf inp inn out vbp vdd vss buffer
lbreak out inn 1e6
cbreak inn probe 1
vprobe probe 0 dc 0 ac 1
rpkg out pad 50
cload pad 0 {load_cap}

* step copy, driven like the bus with real edges
vstep src 0 pulse(0.8 1.8 1u 20n 20n 6u 20u)
rstep src stepin 1k
cstep stepin 0 0.5p
xbufstep stepin stepout stepout vbp vdd vss buffer
rpkgstep stepout steppad 50
cloadstep steppad 0 {load_cap}

.control
save v(out) v(inn) v(steppad)

* loop gain at the bottom, middle and top of the input range
let pm_worst = 360
let ugf_worst = 1e12
let follow_worst = 0
foreach level 0.6 1.25 1.9
  alter vlevel dc = $level

  * the loop is closed at DC, so the output must sit on the input
  op
  let follow = abs(v(out) - $level)
  if follow gt follow_worst
    let follow_worst = follow
  end
  destroy

  ac dec 40 100 100meg
  let loopgain = -v(out)/v(inn)
  let mag = abs(loopgain)
  let phase = 180/pi*cph(loopgain)
  let npoints = length(mag)
  let above = mag gt 1
  let i0 = floor(mean(above)*npoints - 0.5)

  * The gain must start above one and cross it exactly once.
  if (mag[0] le 1) or (mag[npoints-1] ge 1)
    echo "error: loop gain never crosses unity at $level V"
    quit 1
  end
  let flips = abs(above[1,npoints-1] - above[0,npoints-2])
  if mean(flips)*(npoints-1) gt 1.5
    echo "error: loop gain crosses unity more than once at $level V"
    quit 1
  end

  * interpolate the crossing on log scales
  let m0 = mag[i0]
  let m1 = mag[i0+1]
  let share = ln(m0)/(ln(m0) - ln(m1))
  let f0 = real(frequency[i0])
  let f1 = real(frequency[i0+1])
  let fu = f0*exp(share*ln(f1/f0))
  let pm = 180 + phase[i0] + share*(phase[i0+1] - phase[i0])
  echo "at $level V: pm $&pm deg, ugf $&fu Hz"
  if pm lt pm_worst
    let pm_worst = pm
  end
  if fu lt ugf_worst
    let ugf_worst = fu
  end
  destroy
end

* 1 V step up at 1 us and down at 7 us
tran 2n 13u 0 5n
let error_band = 1e-4
let settle_worst = 0
foreach edge 1u 7u
  let start = $edge
  let stop = start + 6u
  let tail = (time gt (stop - 0.3u)) and (time lt stop)
  let final = mean(v(steppad)*tail)/mean(tail)
  let window = (time gt start) and (time lt stop)
  let outside = abs(v(steppad) - final) gt error_band
  let settle = vecmax(time*window*outside) - start
  echo "edge at $edge: final $&final V, settles in $&settle s"
  if settle gt settle_worst
    let settle_worst = settle
  end
end

let ugf_mhz = ugf_worst/1e6
let follow_error_mv = follow_worst*1e3
let settle_us = settle_worst*1e6
echo "phase_margin_deg = $&pm_worst"
echo "ugf_mhz = $&ugf_mhz"
echo "settle_us = $&settle_us"
echo "follow_error_mv = $&follow_error_mv"
.endc
.end
