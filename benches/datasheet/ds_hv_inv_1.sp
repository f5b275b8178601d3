hv_inv_1 datasheet bench: delay, internal energy and toggle rate at 10 fF
* energy_fj is the internal energy per output toggle. Over one input cycle, in which the
* output falls and rises once, it is (energy drawn from the copy's own supply - cload*vdd^2)/2.
.param cload=10f
.param per_a=4n
.csparam supply={vdd}
.csparam load={cload}

* arc A
vdd_a dd_a 0 {vdd}
vin_a in_a 0 pulse(0 {vdd} {per_a/2} 125p 125p {per_a/2-125p} {per_a})
x_a in_a y_a dd_a 0 hv_inv_1
c_a y_a 0 {cload}

.control
* vectors made before the first transient live in the const plot, so they outlast every run
* the search keeps below 4 GHz, where the 125 ps ramps still fit in every half period,
* and 9 halvings of its 16:1 range on a log scale leave a bracket of 0.54%
let fmin = 200e6
let fmax = 3.2e9
let steps = 9
let step = 0
let half = supply/2
let delay_worst = 0
let energy_worst = 0
let toggle_least = fmax
let broken = 0
foreach tag a
  let low_{$tag} = fmin
  let high_{$tag} = fmax
  let f_{$tag} = fmin
end

* delay and energy in the second 4 ns cycle
* the step is 5 ps, because with 2 ps ngspice aborts at edges on round times (timestep too small)
tran 5p 10n
foreach tag a
  let fall_{$tag} = -1
  let rise_{$tag} = -1
  meas tran fall_{$tag} trig v(in_{$tag}) val=$&half rise=1 td=5n targ v(y_{$tag}) val=$&half fall=1 td=5n >> measures.log
  meas tran rise_{$tag} trig v(in_{$tag}) val=$&half fall=1 td=5n targ v(y_{$tag}) val=$&half rise=1 td=5n >> measures.log
  meas tran charge_{$tag} integ i(vdd_{$tag}) from=5n to=9n >> measures.log
  let fall_ps = fall_{$tag}*1e12
  let rise_ps = rise_{$tag}*1e12
  if fall_ps le 0 or rise_ps le 0
    echo "error: copy {$tag} did not switch"
    quit 1
  end
  let energy = (-charge_{$tag}*supply - load*supply^2)/2*1e15
  echo "delay_{$tag}_fall_ps = $&fall_ps"
  echo "delay_{$tag}_rise_ps = $&rise_ps"
  echo "energy_{$tag}_fj = $&energy"
  let delay_worst = max(delay_worst, max(fall_ps, rise_ps))
  let energy_worst = max(energy_worst, energy)
end
echo "delay_ps = $&delay_worst"
echo "energy_fj = $&energy_worst"

* toggle rate, one bisection per copy
while step lt steps
  let longest = 0
  foreach tag a
    let f_{$tag} = sqrt(low_{$tag}*high_{$tag})
    let period = 1/f_{$tag}
    alterparam per_{$tag} = $&period
    let longest = max(longest, period)
  end
  reset
  let stop = 7*longest
  let start = 6*longest
  tran 5p $&stop $&start
  foreach tag a
    let top = vecmax(v(y_{$tag}))
    let bottom = vecmin(v(y_{$tag}))
    if top ge 0.9*supply and bottom le 0.1*supply
      let low_{$tag} = f_{$tag}
    else
      let high_{$tag} = f_{$tag}
    end
  end
  destroy all
  let step = step + 1
end

* a search that never passed or never failed ended at a bound
foreach tag a
  let low = low_{$tag}
  let high = high_{$tag}
  let mhz = low/1e6
  echo "toggle_{$tag}_mhz = $&mhz"
  let toggle_least = min(toggle_least, low)
  if low le fmin or high ge fmax
    echo "error: the toggle search of copy {$tag} ended at a bound"
    let broken = 1
  end
end
if broken
  quit 1
end
let mhz = toggle_least/1e6
echo "toggle_mhz = $&mhz"
quit 0
.endc
.end
