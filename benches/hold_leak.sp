* held value of a sample at the bottom of the range while the input rises
.include $ROOT/benches/core_feed.spice

vddclk vddclk 0 {vddclk}

* CLOCK
vckp ckp_source 0 sin(0.6 0.5 500meg 0 0 0)
vckn ckn_source 0 sin(0.6 -0.5 500meg 0 0 0)
rckp ckp_source ckp 50
rckn ckn_source ckn 50

* INPUT
* Flat at the ends of the range first. The tone run then puts a 240 MHz full-scale trough at the
* sampling instant, so both runs hold the same value with the same pedestal.
vinp inp_source 0 sin(-0.15 0 240meg 0 0 0)
vinn inn_source 0 sin(0.25 0 240meg 0 0 0)
rinp inp_source inp 50
rinn inn_source inn 50

* THRESHOLD REPLICA
* One micron of the switch with its source at -0.15 V and 0.1 V across it. A DC sweep of the gate
* finds where it carries 100 nA times W/L, and the sampling edge crosses that level.
vsweep sweep_gate 0 0
vsource_low source_low 0 -0.15
vdrain_low drain_low_supply source_low 0.1
vmeter_low drain_low_supply drain_low 0
xreplica_low drain_low sweep_gate source_low 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

.param icross=0.77e-6
.csparam icross={icross}
.csparam half={vdd/2}

.control
* SWITCH THRESHOLD
* A coarse sweep, then a fine one around its answer, since each point solves the whole core
dc vsweep -0.3 1.2 20m
meas dc coarse_low when i(vmeter_low)=icross rise=1
let bound = coarse_low - 0.025
set low_from = "$&bound"
let bound = coarse_low + 0.025
set low_to = "$&bound"
dc vsweep $low_from $low_to 0.5m
meas dc gate_low when i(vmeter_low)=icross rise=1
set level_low = "$&gate_low"
rusage time

* ngspice adds analysis time up until a reset, and the printed totals are summed afterwards
reset

* FLAT INPUT
* The fourth cycle leaves the operating point three cycles to settle.
save xcore.gate xcore.strobe xcore.holdp
tran 2p 10n 0 10p
rusage time
meas tran sample_time when v(xcore.gate)=$level_low fall=4
meas tran strobe_time when v(xcore.strobe)=$&half rise=1 from=$&sample_time
meas tran flat_sample find v(xcore.holdp) at=sample_time
meas tran flat_strobe find v(xcore.holdp) at=strobe_time
let interval = (strobe_time - sample_time) * 1e12
let flat_droop = (flat_strobe - flat_sample) * 1e3
set sample_at = "$&sample_time"
set strobe_at = "$&strobe_time"
let tone_phase = -90 - 360 * 240e6 * sample_time
set phase_positive = "$&tone_phase"
let tone_phase = tone_phase + 180
set phase_negative = "$&tone_phase"
set interval_ps = "$&interval"
set flat_droop_mv = "$&flat_droop"
set flat_held = "$&flat_strobe"
set flat_start = "$&flat_sample"

* TONE WITH ITS TROUGH AT THE INSTANT
reset
save xcore.holdp
alter @vinp[sin] = [ 0.05 0.2 240e6 0 0 $phase_positive ]
alter @vinn[sin] = [ 0.05 0.2 240e6 0 0 $phase_negative ]
tran 2p 10n 0 10p
rusage time
meas tran tone_sample find v(xcore.holdp) at=$sample_at
meas tran tone_strobe find v(xcore.holdp) at=$strobe_at
let droop = (tone_strobe - tone_sample) * 1e3
let leak = (tone_strobe - $flat_held) * 1e3
let start_difference = (tone_sample - $flat_start) * 1e3

echo "hold_leak_mv = $&leak"
echo "hold_droop_mv = $&droop"
echo "flat_droop_mv = $flat_droop_mv"
echo "sample_difference_mv = $&start_difference"
echo "sample_to_strobe_ps = $interval_ps"
echo "sample_time_ns = $sample_at"
echo "gate_low_v = $level_low"
.endc
.end
