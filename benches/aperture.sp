* sampling instant against a step on the clock-path supply
.include $ROOT/benches/core_feed.spice

* SUPPLY STEPS
* Each step is 100 mV toward the middle of the supply range, up at the low end and down at the high
* end. At typical the supply goes up and comes back, so both directions are seen.
.param first = {vddclk > 1.25 ? -0.1 : 0.1}
.param level = {vddclk + first}
.param both = {abs(vddclk - 1.2) < 0.05 ? 1 : 0}
.param step_time = 26n
.param window = 60n
.param back_time = {step_time + window}
.param stop_time = {step_time + (1 + both) * window}
vddclk vddclk 0 pwl(0 {vddclk} {step_time} {vddclk} {step_time + 0.5n} {level} {back_time} {level} {back_time + 0.5n} {vddclk})

* CLOCK
vckp ckp_source 0 sin(0.6 0.5 500meg 0 0 0)
vckn ckn_source 0 sin(0.6 -0.5 500meg 0 0 0)
rckp ckp_source ckp 50
rckn ckn_source ckn 50

* INPUT
* Locked to the clock. Each side's level and phase are set below so that it crosses its own level
* at its own sampling instant with a slope of 0.47 V/ns.
vinp inp_source 0 sin(0.05 0.15 500meg 0 0 0)
vinn inn_source 0 sin(0.05 -0.15 500meg 0 0 0)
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
* One micron of the switch with its source at each level and 0.1 V across it. A DC sweep of the
* gate finds where it carries 100 nA times W/L, and the sampling edge crosses that level.
vsweep sweep_gate 0 0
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
* a shift by 0.3 ps against reltol=1e-4 with a 10 ps step, at less than half the CPU time.
.options reltol=1e-3 klu

.param icross=0.77e-6
.csparam icross={icross}
.csparam half={vdd/2}
.csparam step_time={step_time}
.csparam back_time={back_time}
.csparam stop_time={stop_time}
.csparam both={both}

.control
* SWITCH THRESHOLDS
* Each point of the sweep solves the whole core, so the sweep is coarse and the current is read on a
* log scale, where it is nearly straight between points.
dc vsweep -0.3 1.2 10m
let log_low = log10(abs(i(vmeter_low)) + 1e-15)
let log_mid = log10(abs(i(vmeter_mid)) + 1e-15)
let log_high = log10(abs(i(vmeter_high)) + 1e-15)
let log_cross = log10(icross)
meas dc gate_low when log_low=$&log_cross rise=1
meas dc gate_mid when log_mid=$&log_cross rise=1
meas dc gate_high when log_high=$&log_cross rise=1
set level_low = "$&gate_low"
set level_mid = "$&gate_mid"
set level_high = "$&gate_high"
rusage time
reset

* SAMPLING INSTANTS
* The third cycle gives each level's instant, and the input phases follow from it. Figures that
* outlive a run are kept in the constant plot, since each run opens a plot of its own.
setplot const
let phases_positive = vector(2)
let phases_negative = vector(2)
let levels_positive = vector(2)
let levels_negative = vector(2)
let delayed = vector(2)
let worst = vector(4) * 0
save xcore.gate
tran 10p 6.5n 0 40p
rusage time
meas tran instant_low when v(xcore.gate)=$level_low fall=3
meas tran instant_mid when v(xcore.gate)=$level_mid fall=3
meas tran instant_high when v(xcore.gate)=$level_high fall=3
let spread = (instant_low - instant_high) * 1e12
echo "instant_spread_ps = $&spread"
let const.phases_positive[0] = -360 * 500e6 * instant_low
let const.phases_negative[0] = 180 - 360 * 500e6 * instant_high
let const.levels_positive[0] = -0.15
let const.levels_negative[0] = 0.25
let const.phases_positive[1] = -360 * 500e6 * instant_mid
let const.phases_negative[1] = 180 - 360 * 500e6 * instant_mid
let const.levels_positive[1] = 0.05
let const.levels_negative[1] = 0.05
reset

foreach configuration 0 1

* DELAYED INPUT
* The same phases 2 ps later, up to the first step, give each side's change of held value per ps.
  let level_p = const.levels_positive[$configuration]
  let level_n = const.levels_negative[$configuration]
  let phase_p = const.phases_positive[$configuration] - 360 * 500e6 * 2e-12
  let phase_n = const.phases_negative[$configuration] - 360 * 500e6 * 2e-12
  alter @vinp[sin] = [ $&level_p 0.15 500e6 0 0 $&phase_p ]
  alter @vinn[sin] = [ $&level_n 0.15 500e6 0 0 $&phase_n ]
  save xcore.holdp xcore.holdn xcore.strobe
  let run_end = const.step_time + 2e-9
  tran 10p $&run_end 0 40p
  rusage time
  let sum_p = 0
  let sum_n = 0
  let count = 0
  let k = 1
  while k <= floor(const.step_time / 2e-9) + 1
    meas tran instant when v(xcore.strobe)=$&const.half rise=$&k
    if instant > const.step_time - 20e-9
      if instant < const.step_time
        meas tran held_p find v(xcore.holdp) at=$&instant
        meas tran held_n find v(xcore.holdn) at=$&instant
        let sum_p = sum_p + held_p
        let sum_n = sum_n + held_n
        let count = count + 1
      end
    end
    let k = k + 1
  end
  let const.delayed[0] = sum_p / count
  let const.delayed[1] = sum_n / count
  reset

* STEPPED SUPPLY
  let level_p = const.levels_positive[$configuration]
  let level_n = const.levels_negative[$configuration]
  let phase_p = const.phases_positive[$configuration]
  let phase_n = const.phases_negative[$configuration]
  alter @vinp[sin] = [ $&level_p 0.15 500e6 0 0 $&phase_p ]
  alter @vinn[sin] = [ $&level_n 0.15 500e6 0 0 $&phase_n ]
  save xcore.holdp xcore.holdn xcore.strobe chain_out vddclk
  let run_end = const.stop_time + 1e-9
  tran 10p $&run_end 0 40p
  rusage time
  let step_time = const.step_time
  let back_time = const.back_time
  let stop_time = const.stop_time
  let both = const.both
  let half = const.half
  let chain_edge = v(chain_out) - 0.5 * v(vddclk)
  let times = vector(100)
  let held_positive = vector(100)
  let held_negative = vector(100)
  let edges = vector(100)
  let samples = 0
  let k = 1
  while k <= floor(stop_time / 2e-9)
    meas tran instant when v(xcore.strobe)=$&half rise=$&k
    meas tran held_p find v(xcore.holdp) at=$&instant
    meas tran held_n find v(xcore.holdn) at=$&instant
    let edge_from = instant - 2e-9
    meas tran edge when chain_edge=0 rise=1 from=$&edge_from
    let times[samples] = instant
    let held_positive[samples] = held_p
    let held_negative[samples] = held_n
* The bench clock rises at every whole 2 ns, so the edge is read against that grid.
    let edges[samples] = edge - 2e-9 * floor(edge / 2e-9)
    let samples = samples + 1
    let k = k + 1
  end

* SHIFT OF EACH SIDE AT EACH STEP
* The settled value is the mean of the last ten samples before the next step or the end.
  let side = 0
  while side < 2
    if side eq 0
      let held = held_positive
      let side_level = const.levels_positive[$configuration]
    else
      let held = held_negative
      let side_level = const.levels_negative[$configuration]
    end
    let step_index = 0
    while step_index < 1 + both
      let start = step_time + step_index * (back_time - step_time)
      let finish = start + (back_time - step_time)
      let before = 0
      let before_count = 0
      let after = 0
      let after_count = 0
      let chain_before = 0
      let chain_after = 0
      let j = 0
      while j < samples
        if times[j] > start - 20e-9
          if times[j] < start
            let before = before + held[j]
            let chain_before = chain_before + edges[j]
            let before_count = before_count + 1
          end
        end
        if times[j] > finish - 20e-9
          if times[j] < finish
            let after = after + held[j]
            let chain_after = chain_after + edges[j]
            let after_count = after_count + 1
          end
        end
        let j = j + 1
      end
      let before = before / before_count
      let after = after / after_count
      let chain_shift = abs(chain_after / after_count - chain_before / before_count) * 1e12
      if step_index eq 0
        let per_ps = (const.delayed[side] - before) / 2
      end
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
      echo "level $&side_level step $&step_index held $&before_mv mV shift $&shift ps peak $&peak ps tau $&tau ns per ps $&per_ps_mv mV samples $&before_count $&after_count chain $&chain_shift ps"
      let const.worst[0] = max(const.worst[0], shift)
      let const.worst[1] = max(const.worst[1], peak)
      let const.worst[2] = max(const.worst[2], tau)
      let const.worst[3] = max(const.worst[3], chain_shift)
      let step_index = step_index + 1
    end
    let side = side + 1
  end

* ngspice sums analysis time over runs until the circuit is reset, and each printed total is added up afterwards
  reset
end

let shift_ps = const.worst[0]
let peak_shift_ps = const.worst[1]
let tau_ns = const.worst[2]
let inverter_shift_ps = const.worst[3]
echo "shift_ps = $&shift_ps"
echo "peak_shift_ps = $&peak_shift_ps"
echo "tau_ns = $&tau_ns"
echo "inverter_shift_ps = $&inverter_shift_ps"
.endc
.end
