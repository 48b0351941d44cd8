comparator decision time at 12.5 mV after a full-scale opposite decision
.include $ROOT/spice/comparator_bank.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddcomparator vddcomparator 0 {vdd}
vddclk vddclk 0 {vddclk}
vgb vgb 0 1.5
vrt vrt 0 0.25
vrb vrb 0 -0.15
vcal cal 0 0
vtrim trim_high 0 {vdd}

* CLOCK
vckp ckp_source 0 sin(0.6 0.3 500meg 0 0 0)
vckn ckn_source 0 sin(0.6 -0.3 500meg 0 0 0)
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

* FRONT END
xbias vdd 0 vgb cal nbias pbias calh calhb bias
xclock vddclk vdd 0 ckp ckn vgb vrb nbias gate gated strobe clkout clock_buffer
xsampler inp inn gate gated holdp holdn 0 sampler
xbuffer vdd 0 holdp holdn pbias outp outn hold_buffer
xladder vdd 0 vrt vrb pbias ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 ladder

* COMPARATOR 1
* Code 32 is the middle of the trim range.
xcomparator vddcomparator 0 outp outn ref1 ref15 strobe calh calhb 0 0 0 0 0 trim_high nbias out outb comparator
rlogic out logic 1k
xlogic logic 0 cparasitic C=5f
xwire_outb outb 0 cparasitic C=1f

* OTHER SLICES
* The fourteen other comparators load the bus, STROBE and the CAL lines with their gates and wires.
xload_outp outp 0 cparasitic C=255f
xload_outn outn 0 cparasitic C=255f
xload_strobe strobe 0 cparasitic C=170f
xload_calh calh 0 cparasitic C=90f
xload_calhb calhb 0 cparasitic C=90f
rclkout clkout clkout_logic 1k
xload_clkout clkout_logic 0 cparasitic C=5f

.csparam half={vdd/2}
.tran 5p 15n 0 10p
.control
save strobe out outb i(vddcomparator)

* TRIP POINT
* A constant input is searched first, so the overdrive is taken from the comparator's own trip point.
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
  meas tran decision find v(out) at=6.2n
  if decision > half
    let upper = middle
  else
    let lower = middle
  end
  let i = i + 1
end
let found = (lower + upper) / 2
let trip_mv = 1000 * found

* SEQUENCE
alterparam trip=$&found
alterparam low=-0.4
alterparam high=0.4
reset
tran 5p 15n 0 10p
rusage time

* RISING DECISION
meas tran strobe_above when v(strobe)=$&half rise=5
let settled = strobe_above + 0.9n
meas tran state_above find v(out) at=$&settled
let delay_above = 2000
if state_above > half
  meas tran out_above when v(out)=$&half rise=1 td=$&strobe_above
  let delay_above = (out_above - strobe_above) * 1e12
end

* FALLING DECISION
meas tran strobe_below when v(strobe)=$&half rise=7
let settled = strobe_below + 0.9n
meas tran state_below find v(outb) at=$&settled
let delay_below = 2000
if state_below > half
  meas tran outb_below when v(outb)=$&half rise=1 td=$&strobe_below
  let delay_below = (outb_below - strobe_below) * 1e12
end

let delay_ps = delay_above
if delay_below > delay_above
  let delay_ps = delay_below
end
meas tran supply avg i(vddcomparator) from=7n to=15n
let power_uw = -supply * half * 2e6
echo "trip_mv = $&trip_mv"
echo "delay_above_ps = $&delay_above"
echo "delay_below_ps = $&delay_below"
echo "delay_ps = $&delay_ps"
echo "power_uw = $&power_uw"
.endc
.end
