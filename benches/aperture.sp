* sampling instant against a step on the clock-path supply
.include $ROOT/benches/core_feed.spice

* SCHEDULE
* One transient from the plain operating point. At settle_time the deck halts, reads the thresholds,
* the sampling instants and the STROBE phase, and sets the input phases and the step times. Each
* configuration's input changes 0.3 ns after its base STROBE edge. Cycles 1 and 2 from that edge
* are left out, 3 to 12 are the delay window and 13 to 22 come before the first step, 1 ns after
* cycle 22. A step comes step_gap after the step before it, and its settled value is read 40 to
* 60 ns after it. At typical the supply goes up and comes back in both configurations, and both
* steps are measured. Elsewhere it comes back unmeasured 60 ns after the first configuration's step.
* The second configuration's input changes after the 60 ns that follow the first's last step.
* The front end settles within 40 ns of the operating point, and a step_gap of 110 ns is the least
* that leaves the second configuration its delay window.
.param settle_time = 40n
.param step_gap = 110n
.param window = 60n
.param first = {vddclk > 1.25 ? -0.1 : 0.1}
.param both = {abs(vddclk - 1.2) < 0.05 ? 1 : 0}
.param stop_time = {settle_time + 2n + 45n + (1 + 2 * both) * step_gap + (1 - both) * window + window + 1n}

* SUPPLY STEPS
* Each step is 100 mV toward the middle of the supply range, up at the low end and down at the high
* end. The four step times are set at the first halt, in microseconds as volts, and each change is
* half a cosine of 0.5 ns, so that the supply has no corner for the time steps to meet. The steps
* sit in series with the DC supply, which source stepping then ramps in the operating point.
vfirst_up first_up 0 1
vfirst_back first_back 0 1
vsecond_up second_up 0 1
vsecond_back second_back 0 1
vclock_supply clock_supply 0 {vddclk}
bclock_step vddclk clock_supply v = {first} * 0.5 * (
+ cos(3.14159265358979 * min(max((time * 1e6 - v(first_back)) * 2000, 0), 1))
+ - cos(3.14159265358979 * min(max((time * 1e6 - v(first_up)) * 2000, 0), 1))
+ + cos(3.14159265358979 * min(max((time * 1e6 - v(second_back)) * 2000, 0), 1))
+ - cos(3.14159265358979 * min(max((time * 1e6 - v(second_up)) * 2000, 0), 1)))

* CLOCK
vckp ckp_source 0 sin(0.6 0.5 500meg 0 0 0)
vckn ckn_source 0 sin(0.6 -0.5 500meg 0 0 0)
rckp ckp_source ckp 50
rckn ckn_source ckn 50

* INPUT
* Locked to the clock, level plus 0.15 V times a sine and a cosine weight, so that a halt sets the
* level and phase of each side by altering three DC sources. The 2 ps delay is a fourth source.
* Both sides start at 0.05 V and reach -0.15 and 0.25 V over the first 2 ns. At ss_cold the
* operating point with -0.15 and 0.25 V failed in gmin and source stepping, and with 0.05 V it
* converged.
vlevel_p level_p 0 -0.15
vsine_p sine_p 0 1
vcosine_p cosine_p 0 0
vstart_p start_p 0 pwl(0 0.2 2n 0)
vlevel_n level_n 0 0.25
vsine_n sine_n 0 -1
vcosine_n cosine_n 0 0
vstart_n start_n 0 pwl(0 -0.2 2n 0)
vdelay delay 0 0
binp inp_source 0 v = v(level_p) + v(start_p) + 0.15 * (
+ v(sine_p) * sin(3.14159265358979e9 * (time - 2e-12 * v(delay)))
+ + v(cosine_p) * cos(3.14159265358979e9 * (time - 2e-12 * v(delay))))
binn inn_source 0 v = v(level_n) + v(start_n) + 0.15 * (
+ v(sine_n) * sin(3.14159265358979e9 * (time - 2e-12 * v(delay)))
+ + v(cosine_n) * cos(3.14159265358979e9 * (time - 2e-12 * v(delay))))
rinp inp_source inp 50
rinn inn_source inn 50

* INVERTER-CHAIN CLOCK FOR COMPARISON
* Its own 50 ohm from the bench clock keeps its load off the core's clock input.
rchain_source ckp_source chain_clock 50
xchain_capacitor chain_clock chain_in cap_cmim w=10u l=10u m=1
xchain_bias chain1 chain_in 0 rppd w=0.5u l=100u m=1 b=0
xchain_n1 chain1 chain_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xchain_p1 chain1 chain_in vddclk vddclk sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xchain_n2 chain2 chain1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xchain_p2 chain2 chain1 vddclk vddclk sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xchain_n3 chain3 chain2 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xchain_p3 chain3 chain2 vddclk vddclk sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xchain_n4 chain_out chain3 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xchain_p4 chain_out chain3 vddclk vddclk sg13_lv_pmos w=16u l=0.13u ng=1 m=1
xchain_load chain_out 0 cparasitic C=100f

* THRESHOLD REPLICAS
* One micron of the switch with its source at each level and 0.1 V across it. The gate climbs in
* 10 mV stairs of 80 ps over the first 10 ns, each reached in 10 ps, and the current read 5 ps
* before the next stair is the DC current, as the gate has stood still for 65 ps. Where it passes
* 100 nA times W/L gives the level that the sampling edge crosses. A DC sweep would need its own
* operating point of the whole core, which failed at ss_cold in two of three runs. The gate then
* stays on its last stair.
bsweep sweep_gate 0 v = -0.1 + 0.01 * min(floor(time / 80e-12) - 1
+ + min((time - 80e-12 * floor(time / 80e-12)) / 10e-12, 1), 126)
vsource_low source_low 0 -0.15
vsource_mid source_mid 0 0.05
vsource_high source_high 0 0.25
vdrain_low drain_low_supply source_low 0.1
vdrain_mid drain_mid_supply source_mid 0.1
vdrain_high drain_high_supply source_high 0.1
vmeter_low drain_low_supply drain_low 0
vmeter_mid drain_mid_supply drain_mid 0
vmeter_high drain_high_supply drain_high 0
xreplica_low drain_low sweep_gate source_low 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xreplica_mid drain_mid sweep_gate source_mid 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xreplica_high drain_high sweep_gate source_high 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* At typical this tolerance moved the held values by at most 0.7 mV, the change per ps by 2.3% and
* a shift by 0.3 ps against reltol=1e-4 with a 10 ps step, at less than half the CPU time. The 40 ps
* step limit stays: at 100 ps the held values moved by up to 12 mV.
.options reltol=1e-3 klu

.param icross=0.77e-6
.csparam icross={icross}
.csparam half={vdd/2}
.csparam settle_time={settle_time}
.csparam window={window}
.csparam step_gap={step_gap}
.csparam stop_time={stop_time}
.csparam both={both}

.control
* A halt is a stop on time that is deleted before the next one is set, since a stop on a time
* already passed fires again at every point. It lands a few ps after the time asked for.
save xcore.gate xcore.strobe xcore.holdp xcore.holdn chain_out vddclk delay
save vmeter_low#branch vmeter_mid#branch vmeter_high#branch
let run_end = const.stop_time
let settle = const.settle_time
stop when time gt $&settle
tran 10p $&run_end 0 40p
let reached = time[length(time) - 1]
if reached < settle
  echo "error: the transient ended at $&reached s before the halt at $&settle s"
  quit
end
let failures = 0
let window = const.window
let gap = const.step_gap
let both = const.both
let half = const.half
if gap < 104e-9
  echo "error: step_gap under 104 ns leaves the second configuration no delay window"
  quit
end

* SWITCH THRESHOLDS
* The current is read on a log scale, where it is nearly straight between stairs.
let log_cross = log10(const.icross)
let thresholds = vector(3) * 0 + 1e9
let replica = 0
foreach name low mid high
  let previous = 0
  let k = 0
  while k <= 125
    let read_time = (k + 1) * 80e-12 - 5e-12
    meas tran current find i(vmeter_$name) at=$&read_time
    let present = log10(abs(current) + 1e-15)
    if k > 0
      if previous < log_cross
        if present >= log_cross
          if thresholds[replica] > 1e8
            let thresholds[replica] = -0.1 + 0.01 * (k - 1) + 0.01 * (log_cross - previous) / (present - previous)
          end
        end
      end
    end
    let previous = present
    let k = k + 1
  end
  let replica = replica + 1
end
if vecmax(thresholds) > 1e8
  echo "error: a switch threshold was not found, no figures"
  quit
end
let gate_low = thresholds[0]
let gate_mid = thresholds[1]
let gate_high = thresholds[2]
echo "gate_low = $&gate_low"
echo "gate_mid = $&gate_mid"
echo "gate_high = $&gate_high"

* SAMPLING INSTANTS
* Four falling crossings of the middle level, ending at least 1 ns before the halt, fix the cycles.
* In each the top level is crossed in the nanosecond before, and the bottom level and STROBE after.
* Each instant is the mean of its four times less whole cycles, and its movement over them is printed.
let instants = vector(4)
let movements = vector(4)
let middles = vector(4) * 0 - 1
let from_time = settle - 9e-9
let cycle = 1
while cycle <= 4
  let found = -1
  meas tran found when v(xcore.gate)=$&gate_mid fall=$&cycle from=$&from_time
  let middles[cycle - 1] = found
  let cycle = cycle + 1
end
if vecmin(middles) < 0
  echo "error: fewer than four falls of GATE through $&gate_mid V before $&settle s"
  quit
end
let index = 0
foreach signal top middle bottom strobe
  let times = vector(4) * 0 - 1
  let cycle = 0
  while cycle < 4
    let middle = middles[cycle]
    let before = middle - 1e-9
    let found = -1
    if index eq 0
      meas tran found when v(xcore.gate)=$&gate_high fall=1 from=$&before
    end
    if index eq 1
      let found = middle
    end
    if index eq 2
      meas tran found when v(xcore.gate)=$&gate_low fall=1 from=$&middle
    end
    if index eq 3
      meas tran found when v(xcore.strobe)=$&half rise=1 from=$&middle
    end
    if found > 0
      let times[cycle] = found - 2e-9 * cycle
    end
    let cycle = cycle + 1
  end
  if vecmin(times) < 0
    echo "error: no $signal edge in one of the four cycles before $&settle s"
    quit
  end
  if vecmax(times) - vecmin(times) > 0.1e-9
    echo "error: the $signal edges are not one a cycle before $&settle s"
    quit
  end
  let instants[index] = mean(times)
  let movements[index] = (times[3] - times[0]) / 3 * 1e12
  let index = index + 1
end
let instant_high = instants[0]
let instant_mid = instants[1]
let instant_low = instants[2]
let strobe_reference = instants[3]
let spread = (instant_low - instant_high) * 1e12
let instant_to_strobe = (strobe_reference - instant_mid) * 1e12
let high_movement = movements[0]
let mid_movement = movements[1]
let low_movement = movements[2]
let strobe_movement = movements[3]
echo "instant_spread_ps = $&spread"
echo "strobe_after_mid_ps = $&instant_to_strobe"
echo "instant movement at the halt, ps a cycle: low $&low_movement mid $&mid_movement high $&high_movement strobe $&strobe_movement"

* INPUT SETTINGS
* The positive side rises through its level at its instant and the negative side falls, so that
* level + 0.15 (sine weight sin wt + cosine weight cos wt) = level + 0.15 sin w(t - instant) and
* level - 0.15 sin w(t - instant). The first configuration has the ends of the range, the second
* the middle on both sides.
let omega = 3.14159265358979e9
let levels = vector(4)
let sines = vector(4)
let cosines = vector(4)
let levels[0] = -0.15
let levels[1] = 0.25
let levels[2] = 0.05
let levels[3] = 0.05
let sines[0] = cos(omega * instant_low)
let cosines[0] = -sin(omega * instant_low)
let sines[1] = -cos(omega * instant_high)
let cosines[1] = sin(omega * instant_high)
let sines[2] = cos(omega * instant_mid)
let cosines[2] = -sin(omega * instant_mid)
let sines[3] = -cos(omega * instant_mid)
let cosines[3] = sin(omega * instant_mid)

* HALTS
* The first base edge is the first STROBE edge whose input change comes after the halt. Steps come
* 1 ns after a STROBE edge, and step_gap is rounded to whole cycles.
let next_cycle = floor((settle - strobe_reference - 0.3e-9) / 2e-9) + 1
let gap = 2e-9 * floor(gap / 2e-9 + 0.5)
let steps = vector(4)
let bases = vector(2)
let bases[0] = strobe_reference + 2e-9 * next_cycle
let steps[0] = bases[0] + 45e-9
let steps[1] = steps[0] + gap
if both eq 0
  let steps[1] = steps[0] + window
end
let steps[2] = steps[1] + gap
let steps[3] = steps[2] + gap
let bases[1] = steps[2] - 45e-9
let value = steps[0] * 1e6
alter vfirst_up dc = $&value
let value = steps[1] * 1e6
alter vfirst_back dc = $&value
let value = steps[2] * 1e6
alter vsecond_up dc = $&value
let value = steps[3] * 1e6
alter vsecond_back dc = $&value
* Cycle of each halt from the base edge, and the delay after it (-1 for the input change)
compose halt_cycles values 0 3 5 7 9 11 12
compose halt_delays values -1 1 0 1 0 1 0
let configuration = 0
while configuration < 2
  let halt_index = 0
  while halt_index < 7
    let halt = bases[configuration] + 2e-9 * halt_cycles[halt_index] + 0.3e-9
    delete all
    stop when time gt $&halt
    resume
    let reached = time[length(time) - 1]
    if reached < halt
      echo "error: the transient ended at $&reached s before the halt at $&halt s"
      quit
    end
    if halt_delays[halt_index] < 0
      let side = 2 * configuration
      let value = levels[side]
      alter vlevel_p dc = $&value
      let value = sines[side]
      alter vsine_p dc = $&value
      let value = cosines[side]
      alter vcosine_p dc = $&value
      let side = side + 1
      let value = levels[side]
      alter vlevel_n dc = $&value
      let value = sines[side]
      alter vsine_n dc = $&value
      let value = cosines[side]
      alter vcosine_n dc = $&value
    else
      let value = halt_delays[halt_index]
      alter vdelay dc = $&value
    end
    let halt_index = halt_index + 1
  end
  let configuration = configuration + 1
end
delete all
resume
rusage time
let reached = time[length(time) - 1]
if reached < const.stop_time - 1e-12
  echo "error: the transient ended at $&reached s"
  quit
end

* SAMPLES
* Every STROBE edge from the first base edge on is read at its place on the grid, with the held
* values, the input delay at the edge and 1 ns before it, and the inverter chain's edge in the
* cycle before it.
let last_step = steps[2 + both]
let samples = floor((last_step + window - bases[0]) / 2e-9)
let times = vector(samples)
let held_positive = vector(samples)
let held_negative = vector(samples)
let delayed = vector(samples)
let edges = vector(samples)
let chain_edge = v(chain_out) - 0.5 * v(vddclk)
let sample = 0
while sample < samples
  let expected = bases[0] + 2e-9 * (sample + 1)
  let edge_from = expected - 0.5e-9
  let instant = -1
  meas tran instant when v(xcore.strobe)=$&half rise=1 from=$&edge_from
  if abs(instant - expected) > 0.2e-9
    echo "error: no STROBE edge within 0.2 ns of $&expected s"
    let failures = failures + 1
    let instant = expected
  end
  meas tran held_p find v(xcore.holdp) at=$&instant
  meas tran held_n find v(xcore.holdn) at=$&instant
  meas tran delay_now find v(delay) at=$&instant
  let early = instant - 1e-9
  meas tran delay_early find v(delay) at=$&early
  if abs(delay_now - delay_early) > 1e-6
    echo "error: the input delay changed within 1 ns before the STROBE edge at $&instant s"
    let failures = failures + 1
  end
  let chain_from = instant - 2e-9
  let edge = -1
  meas tran edge when chain_edge=0 rise=1 from=$&chain_from
  if edge < chain_from
    echo "error: no inverter-chain edge in the cycle before $&instant s"
    let failures = failures + 1
  end
  let times[sample] = instant
  let held_positive[sample] = held_p
  let held_negative[sample] = held_n
  let delayed[sample] = delay_now
* The bench clock rises at every whole 2 ns, so the edge is read against that grid.
  let edges[sample] = edge - 2e-9 * floor(edge / 2e-9)
  let sample = sample + 1
end

* SHIFT OF EACH SIDE AT EACH STEP
* The settled value is the mean of the ten samples 40 to 60 ns after a step. The change per ps comes
* from the delay window, the delayed samples against the normal ones between them. The drift is the
* least-squares slope of the ten samples before a step times the 18 ns that they span, in ps.
let worst = vector(4) * 0
let configuration = 0
while configuration < 2
  let window_from = bases[configuration] + 5e-9
  let window_to = bases[configuration] + 25e-9
  let side = 0
  while side < 2
    if side eq 0
      let held = held_positive
    else
      let held = held_negative
    end
    let side_level = levels[side + 2 * configuration]
    let normal_sum = 0
    let normal_count = 0
    let delayed_sum = 0
    let delayed_count = 0
    let j = 0
    while j < samples
      if times[j] > window_from
        if times[j] < window_to
          if delayed[j] > 0.5
            let delayed_sum = delayed_sum + held[j]
            let delayed_count = delayed_count + 1
          else
            let normal_sum = normal_sum + held[j]
            let normal_count = normal_count + 1
          end
        end
      end
      let j = j + 1
    end
    if delayed_count ne 5
      echo "error: $&delayed_count delayed samples in the delay window"
      let failures = failures + 1
    end
    if normal_count ne 5
      echo "error: $&normal_count normal samples in the delay window"
      let failures = failures + 1
    end
    let per_ps = (delayed_sum / max(delayed_count, 1) - normal_sum / max(normal_count, 1)) / 2
    if abs(per_ps) < 1e-6
      echo "error: the held value of level $&side_level moved by less than 1 uV per ps of delay"
      let failures = failures + 1
      let per_ps = 1
    end
    let step_index = 0
    while step_index < 1 + both
      let start = steps[2 * configuration + step_index]
      let finish = start + window
      let before = 0
      let before_count = 0
      let chain_before = 0
      let after = 0
      let after_count = 0
      let chain_after = 0
      let before_fit = vector(4) * 0
      let after_fit = vector(4) * 0
      let j = 0
      while j < samples
        if times[j] > start - 20e-9
          if times[j] < start
            if delayed[j] > 1e-6
              echo "error: a delayed sample before the step at $&start s"
              let failures = failures + 1
            end
            let before = before + held[j]
            let chain_before = chain_before + edges[j]
            let offset = (times[j] - start) * 1e9
            let before_fit[0] = before_fit[0] + offset
            let before_fit[1] = before_fit[1] + held[j]
            let before_fit[2] = before_fit[2] + offset * held[j]
            let before_fit[3] = before_fit[3] + offset * offset
            let before_count = before_count + 1
          end
        end
        if times[j] > finish - 20e-9
          if times[j] < finish
            let after = after + held[j]
            let chain_after = chain_after + edges[j]
            let offset = (times[j] - finish) * 1e9
            let after_fit[0] = after_fit[0] + offset
            let after_fit[1] = after_fit[1] + held[j]
            let after_fit[2] = after_fit[2] + offset * held[j]
            let after_fit[3] = after_fit[3] + offset * offset
            let after_count = after_count + 1
          end
        end
        let j = j + 1
      end
      if before_count ne 10
        echo "error: $&before_count samples before the step at $&start s"
        let failures = failures + 1
      end
      if after_count ne 10
        echo "error: $&after_count samples in the 20 ns before $&finish s"
        let failures = failures + 1
      end
      let before = before / max(before_count, 1)
      let after = after / max(after_count, 1)
      let count = max(before_count, 2)
      let slope = (count * before_fit[2] - before_fit[0] * before_fit[1]) / (count * before_fit[3] - before_fit[0] * before_fit[0] + 1e-12)
      let drift = slope * 18 / abs(per_ps)
      let count = max(after_count, 2)
      let slope = (count * after_fit[2] - after_fit[0] * after_fit[1]) / (count * after_fit[3] - after_fit[0] * after_fit[0] + 1e-12)
      let drift_after = slope * 18 / abs(per_ps)
      let chain_shift = abs(chain_after / max(after_count, 1) - chain_before / max(before_count, 1)) * 1e12
      let shift = abs(after - before) / abs(per_ps)
      let peak = 0
      let peak_time = start
      let j = 0
      while j < samples
        if times[j] > start
          if times[j] < finish
            let deviation = abs(held[j] - before) / abs(per_ps)
            if deviation > peak
              let peak = deviation
              let peak_time = times[j]
            end
          end
        end
        let j = j + 1
      end
* Time from the peak until the deviation has come within 1/e of its settled value
      let tau = 0
      let j = 0
      while j < samples
        if times[j] > peak_time
          if times[j] < finish
            let deviation = abs(held[j] - before) / abs(per_ps)
            if tau eq 0
              if abs(deviation - shift) < abs(peak - shift) / 2.718
                let tau = (times[j] - peak_time) * 1e9
              end
            end
          end
        end
        let j = j + 1
      end
      let per_ps_mv = abs(per_ps) * 1e3
      let before_mv = before * 1e3
      let after_mv = after * 1e3
      echo "level $&side_level step $&step_index held $&before_mv mV then $&after_mv mV shift $&shift ps peak $&peak ps tau $&tau ns per ps $&per_ps_mv mV drift before $&drift ps drift after $&drift_after ps chain $&chain_shift ps"
      if abs(drift) > 0.3
        echo "error: level $&side_level drifted $&drift ps over the ten samples before the step at $&start s"
        let failures = failures + 1
      end
      let worst[0] = max(worst[0], shift)
      let worst[1] = max(worst[1], peak)
      let worst[2] = max(worst[2], tau)
      let worst[3] = max(worst[3], chain_shift)
      let step_index = step_index + 1
    end
    let side = side + 1
  end
  let configuration = configuration + 1
end

* A sample out of place or a drift before a step leaves the figures unprinted, so the rows fail.
if failures eq 0
  let shift_ps = worst[0]
  let peak_shift_ps = worst[1]
  let tau_ns = worst[2]
  let inverter_shift_ps = worst[3]
  echo "shift_ps = $&shift_ps"
  echo "peak_shift_ps = $&peak_shift_ps"
  echo "tau_ns = $&tau_ns"
  echo "inverter_shift_ps = $&inverter_shift_ps"
else
  echo "error: $&failures checks failed, no figures"
end
.endc
.end
