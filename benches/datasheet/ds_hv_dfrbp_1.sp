hv_dfrbp_1 datasheet bench: CLK to Q delay, internal energy and toggle rate at 10 fF
* energy_fj is the internal energy per output toggle, taken in copy clk, where Q toggles on every CLK
* rise. Over two CLK cycles, in which Q and Q_N each rise and fall once, it is
* (energy drawn from the copy's own supply - 2*cload*vdd^2)/2, the energy of one CLK cycle.
* both copies start cleared by RESET_B and every output carries cload
.param cload=10f
.param per_t=4n active=1
.csparam supply={vdd}
.csparam load={cload}
vreset reset 0 pwl(0 0 0.4n 0 0.525n {vdd})

* copy clk: D from a source, 1 ns ahead of each CLK rise, so that Q rises at 6 ns and falls at 10 ns
vdd_clk dd_clk 0 {vdd}
vclk_clk clk_clk 0 pulse(0 {vdd*active} 2n 125p 125p 1.875n 4n)
vd_clk d_clk 0 pulse(0 {vdd*active} 5n 125p 125p 3.875n 8n)
x_clk clk_clk d_clk q_clk qn_clk reset dd_clk 0 hv_dfrbp_1
c_clk_q q_clk 0 {cload}
c_clk_qn qn_clk 0 {cload}

* copy t: D from Q_N, so that Q toggles on every CLK rise, the first of which comes half a period after 1 ns
vdd_t dd_t 0 {vdd}
vclk_t clk_t 0 pulse(0 {vdd} {1n+per_t/2} 125p 125p {per_t/2-125p} {per_t})
x_t clk_t qn_t q_t qn_t reset dd_t 0 hv_dfrbp_1
c_t_q q_t 0 {cload}
c_t_qn qn_t 0 {cload}

.control
* vectors made before the first transient live in the const plot, so they outlast every run
* the search keeps below 4 GHz, where the 125 ps ramps still fit in every half period, and 9 halvings
* of its 8:1 range on a log scale leave a bracket of 0.41%. It starts at 400 MHz, which keeps the
* failing steps short.
let fmin = 400e6
let fmax = 3.2e9
let steps = 9
let step = 0
let half = supply/2
let low = fmin
let high = fmax
let rate = fmin
let period = 1/fmin
let first = 0
let start = 0
let stop = 0
let pace = 0
let count = 0
let index = 0
let level = 0
let now = 0
let state = 0
let flips = 0
let last = 0
let opening = 0
let shortest = 0
let longest = 0
let trace = 0
let times = 0

* delay and energy over the CLK rises at 6 ns and 10 ns
* the step is 5 ps, because with 2 ps ngspice aborts at edges on round times (timestep too small)
tran 5p 14n
let rise_clk = -1
let fall_clk = -1
meas tran rise_clk trig v(clk_clk) val=$&half rise=1 td=5.5n targ v(q_clk) val=$&half rise=1 td=5.5n >> measures.log
meas tran fall_clk trig v(clk_clk) val=$&half rise=1 td=9.5n targ v(q_clk) val=$&half fall=1 td=9.5n >> measures.log
meas tran charge_clk integ i(vdd_clk) from=5.9n to=13.9n >> measures.log
let rise_ps = rise_clk*1e12
let fall_ps = fall_clk*1e12

* an edge of Q that comes later than half a CLK period was launched by another CLK rise
if rise_ps le 0 or fall_ps le 0 or rise_ps ge 2000 or fall_ps ge 2000
  echo "error: Q of copy clk did not follow D at the CLK rises at 6 ns and 10 ns"
  quit 1
end
let energy = (-charge_clk*supply - 2*load*supply^2)/2*1e15
let delay = max(rise_ps, fall_ps)
echo "delay_clk_rise_ps = $&rise_ps"
echo "delay_clk_fall_ps = $&fall_ps"
echo "delay_ps = $&delay"
echo "energy_fj = $&energy"

* toggle rate, by bisection, while copy clk rests. CLK rise n of copy t starts its ramp at
* 1 ns + (n + 1/2) periods. Over cycles 2 to 7 the level of Q drives a trigger that flips at 10% and
* 90% of VDD, so that each flip is a full output edge. A rate passes with at least 5 flips, every gap
* between two of them within half a period of one period, at most 2 periods from the start to the
* first flip and at most 1.5 from the last flip to the end. A missed capture leaves a gap of two
* periods, and a stuck Q or an edge that falls short of 10% or 90% gives no flip.
* The step is 5 ps, or a 200th of the period where that is longer, to keep the slow steps short.
alterparam active=0
while step lt steps
  let rate = sqrt(low*high)
  let period = 1/rate
  alterparam per_t = $&period
  reset
  let first = 1e-9 + period/2
  let start = first + 2*period
  let stop = first + 8*period
  let pace = max(5e-12, period/200)
  tran $&pace $&stop $&start
  * trigger, in the const plot, where a name is found far sooner than among the transient's vectors
  let trace = v(q_t)
  let times = time
  setplot const
  let count = length(times)
  let index = 0
  let state = 0
  let flips = 0
  let last = start
  let opening = stop - start
  let shortest = stop - start
  let longest = 0
  while index lt count
    let level = trace[index]
    let now = times[index]
    if level lt 0.1*supply and state ge 0
      if state gt 0
        let flips = flips + 1
        if flips eq 1
          let opening = now - start
        else
          let shortest = min(shortest, now - last)
          let longest = max(longest, now - last)
        end
        let last = now
      end
      let state = -1
    end
    if level gt 0.9*supply and state le 0
      if state lt 0
        let flips = flips + 1
        if flips eq 1
          let opening = now - start
        else
          let shortest = min(shortest, now - last)
          let longest = max(longest, now - last)
        end
        let last = now
      end
      let state = 1
    end
    let index = index + 1
  end
  if flips ge 5 and shortest gt 0.5*period and longest lt 1.5*period and opening lt 2*period and stop - last lt 1.5*period
    let low = rate
  else
    let high = rate
  end
  destroy all
  let step = step + 1
end

* a search that never passed or never failed ended at a bound
let mhz = low/1e6
if low le fmin or high ge fmax
  echo "error: the toggle search of copy t ended at a bound, at $&mhz MHz"
  quit 1
end
echo "toggle_mhz = $&mhz"
quit 0
.endc
.end
