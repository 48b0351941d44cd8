settling of the gate level and the swing servo after the supplies and VGB ramp up

* SUPPLIES AND REFERENCES
* VDD and VDDCLK rise in 100 ns, and VGB follows from 100 to 150 ns.
vdd vdd 0 pwl(0 0 100n {vdd})
vddclk vddclk 0 pwl(0 0 100n {vddclk})
vgb vgb_source 0 pwl(0 0 100n 0 150n 1.5)
rgb vgb_source vgb 10

* CLOCK
vckp ckp_source 0 sin(0.6 0.5 500meg 0 0 0)
vckn ckn_source 0 sin(0.6 -0.5 500meg 0 0 0)
rckp ckp_source ckp 50
rckn ckn_source ckn 50

* INPUT
vinp inp_source 0 0.05
vinn inn_source 0 0.05
rinp inp_source inp 50
rinn inn_source inn 50

* BLOCKS THAT SET THE GATE LEVEL
* The comparator bank is left out because 450 ns of the whole core costs more than an hour of CPU.
* Its fifteen clock inputs and the STROBE wire stand as one load, which the gate level does not see.
xbias vdd 0 vgb 0 nbias pbias calh calhb bias
xclock vddclk vdd 0 ckp ckn vgb nbias gate gated strobe clkout clock_buffer
xsampler inp inn gate gated holdp holdn 0 sampler
xhold vdd 0 holdp holdn pbias outp outn hold_buffer
xwire_gate gate 0 cparasitic c=5f
xwire_gated gated 0 cparasitic c=5f
xwire_strobe strobe 0 cparasitic c=30f
xload_strobe strobe 0 cparasitic c=50f
xload_outp outp 0 cparasitic c=75f
xload_outn outn 0 cparasitic c=75f
xload_clkout clkout 0 cparasitic c=5f

.control
save gate xclock.vmid xclock.tapr xclock.reftap
tran 10p 450n 0 10p
rusage time

* FINAL VALUES
meas tran gatefinal avg v(gate) from=430n to=450n
meas tran vmidfinal avg v(xclock.vmid) from=430n to=450n
meas tran servofinal avg v(xclock.tapr) from=430n to=450n

* SETTLING
* Each node is averaged over every 2 ns cycle from 150 ns, when VGB is up, so the clock ripple drops out.
* A node has settled after the last cycle whose mean is more than 1 mV from the final value.
let gatelast = 150n
let vmidlast = 150n
let servolast = 150n
let cycle = 0
while cycle < 140
  let tstart = 150n + cycle * 2n
  let tstop = tstart + 2n
  meas tran gatecycle avg v(gate) from=$&tstart to=$&tstop
  meas tran vmidcycle avg v(xclock.vmid) from=$&tstart to=$&tstop
  meas tran servocycle avg v(xclock.tapr) from=$&tstart to=$&tstop
  if abs(gatecycle - gatefinal) > 1m
    let gatelast = tstop
  end
  if abs(vmidcycle - vmidfinal) > 1m
    let vmidlast = tstop
  end
  if abs(servocycle - servofinal) > 1m
    let servolast = tstop
  end
  let cycle = cycle + 1
end
let settle = (gatelast - 150n) * 1e9
let vmid_settle_ns = (vmidlast - 150n) * 1e9
let servo_settle_ns = (servolast - 150n) * 1e9

echo "settle_ns = $&settle"
echo "mid_settle_ns = $&vmid_settle_ns"
echo "servo_settle_ns = $&servo_settle_ns"
echo "gate_mid_v = $&gatefinal"
echo "mid_level_v = $&vmidfinal"
echo "servo_tap_v = $&servofinal"

.endc
.end
