comparator decision time at 12.5 mV after a full-scale opposite decision
.include $ROOT/benches/core_feed.spice

vddclk vddclk 0 {vddclk}

* CLOCK
vckp ckp_source 0 sin(0.6 0.5 500meg 0 0 0)
vckn ckn_source 0 sin(0.6 -0.5 500meg 0 0 0)
rckp ckp_source ckp 50
rckn ckn_source ckn 50

* INPUT
* Comparator 1 trips near -350 mV. The input changes 0.1 ns into each track phase and is sampled near 1.05 ns.
* Cycles 0 to 3 at -400 mV, cycle 4 at its trip point + 12.5 mV, cycle 5 at +400 mV, cycle 6 at its trip point - 12.5 mV.
.param trip=-0.35 low=-0.4 high=0.4
.param above={trip+0.0125} below={trip-0.0125}
vinp inp_source 0 pwl(0 {0.05+low/2} 8.1n {0.05+low/2} 8.15n {0.05+above/2} 10.1n {0.05+above/2} 10.15n {0.05+high/2}
+ 12.1n {0.05+high/2} 12.15n {0.05+below/2})
vinn inn_source 0 pwl(0 {0.05-low/2} 8.1n {0.05-low/2} 8.15n {0.05-above/2} 10.1n {0.05-above/2} 10.15n {0.05-high/2}
+ 12.1n {0.05-high/2} 12.15n {0.05-below/2})
rinp inp_source inp 50
rinn inn_source inn 50

.csparam half={vdd/2}
.tran 5p 15n 0 10p
.control
save xcore.strobe therm1 xcore.xbank.outb1

* TRIP POINT
* A constant input is searched first, so the overdrive is taken from the comparator's own trip point.
* Eight halvings of 140 mV, which holds the untrimmed offset, leave 0.55 mV, and a trip outside
* that bracket stops the bench.
let lower = -0.42
let upper = -0.28
let middle = 0
let found = 0
let trip_mv = 0
let i = 0
while i < 8
  let middle = (lower + upper) / 2
  alterparam low=$&middle
  alterparam high=$&middle
  alterparam trip=$&middle
  reset
  tran 10p 6.3n
  rusage time
  meas tran decision find v(therm1) at=6.2n
  if decision > half
    let upper = middle
  else
    let lower = middle
  end
  let i = i + 1
end
let found = (lower + upper) / 2
if found < -0.419
  echo "decision: the trip point lies below the search bracket"
  quit 1
end
if found > -0.281
  echo "decision: the trip point lies above the search bracket"
  quit 1
end
let trip_mv = 1000 * found

* SEQUENCE
alterparam trip=$&found
alterparam low=-0.4
alterparam high=0.4
reset
tran 5p 15n 0 10p
rusage time

* RISING DECISION
meas tran strobe_above when v(xcore.strobe)=$&half rise=5
let settled = strobe_above + 0.9n
meas tran state_above find v(therm1) at=$&settled
let delay_above = 2000
if state_above > half
  meas tran out_above when v(therm1)=$&half rise=1 td=$&strobe_above
  let delay_above = (out_above - strobe_above) * 1e12
end

* FALLING DECISION
meas tran strobe_below when v(xcore.strobe)=$&half rise=7
let settled = strobe_below + 0.9n
meas tran state_below find v(xcore.xbank.outb1) at=$&settled
let delay_below = 2000
if state_below > half
  meas tran outb_below when v(xcore.xbank.outb1)=$&half rise=1 td=$&strobe_below
  let delay_below = (outb_below - strobe_below) * 1e12
end

let delay_ps = delay_above
if delay_below > delay_above
  let delay_ps = delay_below
end
echo "trip_mv = $&trip_mv"
echo "delay_above_ps = $&delay_above"
echo "delay_below_ps = $&delay_below"
echo "delay_ps = $&delay_ps"
.endc
.end
