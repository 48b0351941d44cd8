* sampling instant against a step on the clock-path supply
.include $ROOT/benches/core_feed.spice

* SUPPLY STEPS
* Each step is 100 mV toward the middle of the supply range, up at the low end and down at the high
* end. At typical the supply goes up and comes back, so both directions are seen.
.param first = {vddclk > 1.25 ? -0.1 : 0.1}
.param level = {vddclk + first}
.param both = {abs(vddclk - 1.2) < 0.05 ? 1 : 0}
* From the start below the held values at typical moved by less than 0.4 ps between 30 and 50 ns,
* so the delay window lies 20 to 40 ns and the settled value before the step 40 to 60 ns from it.
.param step_time = 60n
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
* at its own sampling instant with a slope of 0.47 V/ns. Every run starts with the two sides at -0.15
* and 0.25 V and blends into the sine over the first 2 ns, since equal inputs balance the middle
* comparator exactly and its operating point then fails at ss_cold.
.param level_p = -0.15
.param level_n = 0.25
.param phase_p = 0
.param phase_n = 180
.param strobe_phase = 1.3n
.param input_delay = 2p
binp inp_source 0 v = -0.15 + ({level_p} + 0.15
+ + 0.15 * sin(3.14159265358979e9 * (time - {input_delay} * v(delay)) + {phase_p} * 0.0174532925199433))
+ * min(time / 2e-9, 1)
binn inn_source 0 v = 0.25 + ({level_n} - 0.25
+ + 0.15 * sin(3.14159265358979e9 * (time - {input_delay} * v(delay)) + {phase_n} * 0.0174532925199433))
+ * min(time / 2e-9, 1)
rinp inp_source inp 50
rinn inn_source inn 50

* DELAY WINDOW
* Ten samples from 40 ns before the step take the same phases 2 ps later in the order normal,
* delayed, delayed, normal, normal, delayed, delayed, normal, normal, delayed, so that a steady
* drift adds equally to both means. The input changes only in the hold, 0.25 ns after a STROBE edge.
.param delay_start = {step_time - 41.75n + strobe_phase}
vdelay delay 0 pwl(0 0
+ {delay_start + 2n} 0 {delay_start + 2.1n} 1 {delay_start + 6n} 1 {delay_start + 6.1n} 0
+ {delay_start + 10n} 0 {delay_start + 10.1n} 1 {delay_start + 14n} 1 {delay_start + 14.1n} 0
+ {delay_start + 18n} 0 {delay_start + 18.1n} 1 {delay_start + 20n} 1 {delay_start + 20.1n} 0)

* START
* The operating point holds each CML output at its average under the running clock, so that the
* coupling capacitors to GATE and GATED start with the charge they carry under the clock. From the
* plain operating point the CML outputs fall about 60 mV when the clock starts, and the gate level
* then takes about 80 ns to come within 1 ps. The averages come from the instant run.
* The instant run starts near the plain operating point, where the balanced CML outputs sit about
* 0.38 V below VDDCLK.
.param cml_p = {vddclk - 0.38}
.param cml_n = {vddclk - 0.38}
.ic v(xcore.xclock.cmlp)={cml_p} v(xcore.xclock.cmln)={cml_n}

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
* 10 mV stairs of 80 ps during the instant run, each reached in 10 ps, and the current read 5 ps
* before the next stair is the DC current, as the gate has stood still for 65 ps. Where it passes
* 100 nA times W/L gives the level that the sampling edge crosses. A DC sweep would need its own
* operating point of the whole core, which failed at ss_cold in two of three runs, while every
* transient operating point with the start below converged.
bsweep sweep_gate 0 v = -0.1 + 0.01 * (floor(time / 80e-12) - 1 + min((time - 80e-12 * floor(time / 80e-12)) / 10e-12, 1))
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
.csparam step_time={step_time}
.csparam window={window}
.csparam stop_time={stop_time}
.csparam both={both}

.control
setplot const
let worst = vector(4) * 0
let failures = vector(2) * 0
let levels = vector(4)
let levels[0] = -0.15
let levels[1] = 0.25
let levels[2] = 0.05
let levels[3] = 0.05

* INSTANT RUN
* Figures that outlive a run are kept in the constant plot, since each run opens a plot of its own.
* A measure that fails leaves its figure at an impossible value, and the deck then stops without
* figures.
setplot const
let phases = vector(4) * 0 + 1e9
let settings = vector(3) * 0 - 1
let thresholds = vector(3) * 0 + 1e9
save xcore.gate xcore.strobe xcore.xclock.cmlp xcore.xclock.cmln
save vmeter_low#branch vmeter_mid#branch vmeter_high#branch
tran 10p 10.5n 0 40p
rusage time

* SWITCH THRESHOLDS
* The current is read on a log scale, where it is nearly straight between stairs.
let log_cross = log10(icross)
let replica = 0
while replica < 3
  let previous = 0
  let k = 0
  while k <= 125
    let read_time = (k + 1) * 80e-12 - 5e-12
    if replica eq 0
      meas tran current find i(vmeter_low) at=$&read_time
    end
    if replica eq 1
      meas tran current find i(vmeter_mid) at=$&read_time
    end
    if replica eq 2
      meas tran current find i(vmeter_high) at=$&read_time
    end
    let present = log10(abs(current) + 1e-15)
    if k > 0
      if previous < log_cross
        if present >= log_cross
          if const.thresholds[replica] > 1e8
            let const.thresholds[replica] = -0.1 + 0.01 * (k - 1) + 0.01 * (log_cross - previous) / (present - previous)
          end
        end
      end
    end
    let previous = present
    let k = k + 1
  end
  let replica = replica + 1
end
let gate_low = const.thresholds[0]
let gate_mid = const.thresholds[1]
let gate_high = const.thresholds[2]
echo "gate_low = $&gate_low"
echo "gate_mid = $&gate_mid"
echo "gate_high = $&gate_high"
set level_low = "$&gate_low"
set level_mid = "$&gate_mid"
set level_high = "$&gate_high"

* SAMPLING INSTANTS
* The third cycle gives each level's instant, and the input phases follow from it. The last two
* cycles give the CML averages, and the last STROBE edge its place in the cycle.
meas tran instant_low when v(xcore.gate)=$level_low fall=3
meas tran instant_mid when v(xcore.gate)=$level_mid fall=3
meas tran instant_high when v(xcore.gate)=$level_high fall=3
meas tran strobe_edge when v(xcore.strobe)=$&const.half rise=last
meas tran cml_p_clocked avg v(xcore.xclock.cmlp) from=6.5n to=10.5n
meas tran cml_n_clocked avg v(xcore.xclock.cmln) from=6.5n to=10.5n
let spread = (instant_low - instant_high) * 1e12
echo "instant_spread_ps = $&spread"
let const.phases[0] = -360 * 500e6 * instant_low
let const.phases[1] = 180 - 360 * 500e6 * instant_high
let const.phases[2] = -360 * 500e6 * instant_mid
let const.phases[3] = 180 - 360 * 500e6 * instant_mid
let const.settings[0] = strobe_edge - 2e-9 * floor(strobe_edge / 2e-9)
let const.settings[1] = cml_p_clocked
let const.settings[2] = cml_n_clocked
if vecmax(const.thresholds) > 1e8
  let const.failures[0] = 1
end
if vecmax(const.phases) > 1e8
  let const.failures[0] = 1
end
if vecmin(const.settings) < 0
  let const.failures[0] = 1
end
if const.failures[0] > 0
  echo "error: a threshold, an instant or a CML average was not found, no figures"
  quit
end
let strobe_phase = const.settings[0]
alterparam strobe_phase=$&strobe_phase
alterparam cml_p=$&cml_p_clocked
alterparam cml_n=$&cml_n_clocked

foreach configuration 0 1

* STEPPED SUPPLY
* Each configuration has a run of its own from the operating point, the first with the ends of the
* range on the two sides, the second with the middle on both.
  if $configuration eq 0
    let level_p = const.levels[0]
    let level_n = const.levels[1]
    let phase_p = const.phases[0]
    let phase_n = const.phases[1]
  else
    let level_p = const.levels[2]
    let level_n = const.levels[3]
    let phase_p = const.phases[2]
    let phase_n = const.phases[3]
  end
  alterparam level_p=$&level_p
  alterparam level_n=$&level_n
  alterparam phase_p=$&phase_p
  alterparam phase_n=$&phase_n
  reset
  save xcore.holdp xcore.holdn xcore.strobe chain_out vddclk delay
  let run_end = const.stop_time + 1e-9
  tran 10p $&run_end 0 40p
  rusage time
  let step_time = const.step_time
  let window = const.window
  let both = const.both
  let half = const.half
  let chain_edge = v(chain_out) - 0.5 * v(vddclk)
  let times = vector(200)
  let held_positive = vector(200)
  let held_negative = vector(200)
  let delayed = vector(200)
  let edges = vector(200)
  let samples = 0
* Every STROBE edge of the run, each read with the delay that the input had from 1 ns before it.
* The edges are counted first, so that no measure looks past the last one.
  let above = v(xcore.strobe) gt half
  let last_point = length(above) - 1
  let next_to_last = last_point - 1
  let rising = above[1,last_point] - above[0,next_to_last]
  let count = floor(mean(rising gt 0.5) * last_point + 0.5)
  let k = 1
  while k <= count
    meas tran instant when v(xcore.strobe)=$&half rise=$&k
    meas tran held_p find v(xcore.holdp) at=$&instant
    meas tran held_n find v(xcore.holdn) at=$&instant
    meas tran delay_now find v(delay) at=$&instant
    let early = instant - 1e-9
    meas tran delay_early find v(delay) at=$&early
    if abs(delay_now - delay_early) > 1e-6
      echo "error: the input delay changed within 1 ns before the STROBE edge at $&instant s"
      let const.failures[0] = const.failures[0] + 1
    end
    let edge_from = instant - 2e-9
    meas tran edge when chain_edge=0 rise=1 from=$&edge_from
    let times[samples] = instant
    let held_positive[samples] = held_p
    let held_negative[samples] = held_n
    let delayed[samples] = delay_now
* The bench clock rises at every whole 2 ns, so the edge is read against that grid.
    let edges[samples] = edge - 2e-9 * floor(edge / 2e-9)
    let samples = samples + 1
    let k = k + 1
  end

* SHIFT OF EACH SIDE AT EACH STEP
* The settled value is the mean of the last ten samples before the next step or the end. The change
* per ps comes from the delay window, the delayed samples against the normal ones between them.
  let side = 0
  while side < 2
    if side eq 0
      let held = held_positive
    else
      let held = held_negative
    end
    let index = side + 2 * $configuration
    let side_level = const.levels[index]
    let normal_sum = 0
    let normal_count = 0
    let delayed_sum = 0
    let delayed_count = 0
    let j = 0
    while j < samples
      if times[j] > step_time - 40e-9
        if times[j] < step_time - 20e-9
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
      let const.failures[0] = const.failures[0] + 1
    end
    if normal_count ne 5
      echo "error: $&normal_count normal samples in the delay window"
      let const.failures[0] = const.failures[0] + 1
    end
    let per_ps = (delayed_sum / delayed_count - normal_sum / normal_count) / 2
    let step_index = 0
    while step_index < 1 + both
      let start = step_time + step_index * window
      let finish = start + window
      let before = 0
      let before_count = 0
      let early_half = 0
      let late_half = 0
      let after = 0
      let after_count = 0
      let chain_before = 0
      let chain_after = 0
      let j = 0
      while j < samples
        if times[j] > start - 20e-9
          if times[j] < start
            if delayed[j] > 1e-6
              echo "error: a delayed sample before the step"
              let const.failures[0] = const.failures[0] + 1
            end
            let before = before + held[j]
            let chain_before = chain_before + edges[j]
            if times[j] < start - 10e-9
              let early_half = early_half + held[j]
            else
              let late_half = late_half + held[j]
            end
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
      if before_count ne 10
        echo "error: $&before_count samples before the step at $&start s"
        let const.failures[0] = const.failures[0] + 1
      end
      if after_count ne 10
        echo "error: $&after_count samples before $&finish s"
        let const.failures[0] = const.failures[0] + 1
      end
      let before = before / before_count
      let after = after / after_count
* Drift over the ten samples before the step, the later five against the earlier five
      let drift = (late_half - early_half) / 5 / abs(per_ps)
      let chain_shift = abs(chain_after / after_count - chain_before / before_count) * 1e12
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
      echo "level $&side_level step $&step_index held $&before_mv mV shift $&shift ps peak $&peak ps tau $&tau ns per ps $&per_ps_mv mV drift before $&drift ps chain $&chain_shift ps"
      let const.worst[0] = max(const.worst[0], shift)
      let const.worst[1] = max(const.worst[1], peak)
      let const.worst[2] = max(const.worst[2], tau)
      let const.worst[3] = max(const.worst[3], chain_shift)
      let step_index = step_index + 1
    end
    let side = side + 1
  end
end

* A sample out of place leaves the figures unprinted, so the rows fail.
if const.failures[0] eq 0
  let shift_ps = const.worst[0]
  let peak_shift_ps = const.worst[1]
  let tau_ns = const.worst[2]
  let inverter_shift_ps = const.worst[3]
  echo "shift_ps = $&shift_ps"
  echo "peak_shift_ps = $&peak_shift_ps"
  echo "tau_ns = $&tau_ns"
  echo "inverter_shift_ps = $&inverter_shift_ps"
else
  let failed = const.failures[0]
  echo "error: $&failed checks failed, no figures"
end
.endc
.end
