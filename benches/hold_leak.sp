* held value of a sample at the bottom of the range while the input rises

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VDDCLK vddclk 0 {vddclk}
VGB vgb 0 1.5
VRB vrb 0 -0.15

* CLOCK
VCKP ckpsource 0 sin(0.6 0.3 500e6 0 0 0)
VCKN cknsource 0 sin(0.6 -0.3 500e6 0 0 0)
RCKP ckpsource ckp 50
RCKN cknsource ckn 50

* INPUT
* A 240 MHz full-scale tone whose trough falls at 17.00 ns, just before the sampling instant that follows.
VINP inpsource 0 sin(0.05 0.2 240e6 0 0 -118.8)
VINN innsource 0 sin(0.05 -0.2 240e6 0 0 -118.8)
RINP inpsource inp 50
RINN innsource inn 50

* DEVICES UNDER TEST
xbias vdd 0 vgb 0 nbias pbias calh calhb bias
xclock vddclk vdd 0 ckp ckn vgb vrb nbias gate gated strobe clkout clock_buffer
xsampler inp inn gate gated holdp holdn 0 sampler
xhold vdd 0 holdp holdn pbias outp outn hold_buffer

* LOADS
* comparator bank stand-in, fifteen clock inputs of 12 fF and the input pairs, until the comparator cell exists
xstrobeload strobe 0 cparasitic C=180f
xbankp outp 0 cparasitic C=75f
xbankn outn 0 cparasitic C=75f
xlogicr clkout clkoutload 0 rppd w=2u l=7.7u m=1 b=0
xlogicc clkoutload 0 cparasitic C=5f

* THRESHOLD REPLICA
* One micron of the switch with its source at -0.15 V. A DC sweep finds where it carries 100 nA times W/L.
VSWEEP sweepgate 0 0
VLOW sourcelow 0 -0.15
VDLOW drainlowsupply sourcelow 0.1
VAMLOW drainlowsupply drainlow 0
xreplow drainlow sweepgate sourcelow 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

.param icross=0.77e-6
.csparam icross={icross}
.csparam vdd={vdd}

.control
dc VSWEEP -0.3 1.2 1m
meas dc gatelow when i(VAMLOW)=icross rise=1
set levellow = "$&gatelow"
rusage time

* ngspice adds analysis time up until a reset, and the printed totals are summed afterwards
reset

* TONE
save gate strobe holdp
tran 2p 18.2n 0 10p
rusage time
meas tran tsample when v(gate)=$levellow fall=1 from=16.9n to=17.5n
meas tran tstrobe when v(strobe)='vdd/2' rise=1 from=tsample
meas tran heldsample find v(holdp) at=tsample
meas tran heldstrobe find v(holdp) at=tstrobe
let droop = (heldstrobe - heldsample) * 1e3
let interval = (tstrobe - tsample) * 1e12
set droopmv = "$&droop"
set heldtone = "$&heldstrobe"
set intervalps = "$&interval"
set strobetime = "$&tstrobe"

* FLAT INPUT AT THE TROUGH
* The same sample with the input held flat carries the same pedestal, so the difference is the leakage.
reset
save holdp
alter @VINP[sin] = [ -0.15 0 240e6 0 0 0 ]
alter @VINN[sin] = [ 0.25 0 240e6 0 0 0 ]
tran 2p 18.2n 0 10p
rusage time
meas tran heldflat find v(holdp) at=$strobetime
let leak = ($heldtone - heldflat) * 1e3

echo "hold_droop_mv = $droopmv"
echo "hold_leak_mv = $&leak"
echo "sample_to_strobe_ps = $intervalps"

.endc
.end
