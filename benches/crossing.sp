* crossing time and slope of the sampling edge against a DC input

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VDDBUF vddbuf 0 {vdd}
VDDCLK vddclk 0 {vddclk}
VGB vgb 0 1.5
VGBBUF vgbbuf 0 1.5
VRB vrb 0 -0.15

* CLOCK
VCKP ckpsource 0 sin(0.6 0.3 500e6 0 0 0)
VCKN cknsource 0 sin(0.6 -0.3 500e6 0 0 0)
RCKP ckpsource ckp 50
RCKN cknsource ckn 50

* DEVICES UNDER TEST
xbias vdd 0 vgb 0 nbias pbias calh calhb bias
xclock vddclk vddbuf 0 ckp ckn vgbbuf vrb nbias gate gated strobe clkout clock_buffer
VINP inpsource 0 0.05
VINN innsource 0 0.05
RINP inpsource inp 50
RINN innsource inn 50
xsampler inp inn gate gated holdp holdn 0 sampler
xhold vdd 0 holdp holdn pbias outp outn hold_buffer

* LOADS
* comparator bank stand-in, fifteen clock inputs of 12 fF and the input pairs, until the comparator cell exists
xstrobeload strobe 0 cparasitic C=180f
xbankp outp 0 cparasitic C=75f
xbankn outn 0 cparasitic C=75f
xlogicr clkout clkoutload 0 rppd w=2u l=7.7u m=1 b=0
xlogicc clkoutload 0 cparasitic C=5f

* THRESHOLD REPLICAS
* One micron of the switch with its source at each input level and 0.1 V across it. A DC sweep of the
* gate finds where it carries 100 nA times W/L, and the sampling edge crosses that level.
VSWEEP sweepgate 0 0
VLOW sourcelow 0 -0.15
VMID sourcemid 0 0.05
VHIGH sourcehigh 0 0.25
VDLOW drainlowsupply sourcelow 0.1
VDMID drainmidsupply sourcemid 0.1
VDHIGH drainhighsupply sourcehigh 0.1
VAMLOW drainlowsupply drainlow 0
VAMMID drainmidsupply drainmid 0
VAMHIGH drainhighsupply drainhigh 0
xreplow drainlow sweepgate sourcelow 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xrepmid drainmid sweepgate sourcemid 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xrephigh drainhigh sweepgate sourcehigh 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

.param icross=0.77e-6
.csparam icross={icross}
.csparam vdd={vdd}
.csparam vddclk={vddclk}

.control
* SWITCH THRESHOLDS
dc VSWEEP -0.3 1.2 1m
meas dc gatelow when i(VAMLOW)=icross rise=1
meas dc gatemid when i(VAMMID)=icross rise=1
meas dc gatehigh when i(VAMHIGH)=icross rise=1
set levellow = "$&gatelow"
set levelmid = "$&gatemid"
set levelhigh = "$&gatehigh"
rusage time

* ngspice adds analysis time up until a reset, and the printed totals are summed afterwards
reset

save gate cknsource strobe clkout i(VDDCLK) i(VDDBUF) i(VGBBUF)
tran 2p 20n 0 10p
rusage time

* CROSSINGS
meas tran tlow when v(gate)=$levellow fall=last from=15.5n to=17.5n
meas tran tmid when v(gate)=$levelmid fall=last from=15.5n to=17.5n
meas tran thigh when v(gate)=$levelhigh fall=last from=15.5n to=17.5n
meas tran tclock when v(cknsource)=0.6 rise=1 from=16.5n
let gateslope = deriv(v(gate))
meas tran slopelow find gateslope at=tlow
meas tran slopemid find gateslope at=tmid
meas tran slopehigh find gateslope at=thigh
let crossing_low = (tlow - tmid) * 1e12
let crossing_mid = (tmid - tclock) * 1e12
let crossing_high = (thigh - tmid) * 1e12
let slope_low = -slopelow * 1e-9
let slope_mid = -slopemid * 1e-9
let slope_high = -slopehigh * 1e-9
let slope_min = min(vecmin(slope_low), min(vecmin(slope_mid), vecmin(slope_high)))
* specification formula for the slow-edge term, 0.2 V per side at 240 MHz
let edge_sfdr = 20 * log10(8 * (slope_min * 1e9)^2 / (3 * 0.2^2 * (2 * pi * 240e6)^2))

* STROBE AND CLKOUT
meas tran tstrobe when v(strobe)='vdd/2' rise=1 from=tmid
meas tran tclkout when v(clkout)='vdd/2' rise=1 from=tstrobe
let strobe_delay = (tstrobe - tmid) * 1e12
let clkout_delay = (tclkout - tmid) * 1e12

* GATE LEVELS
meas tran gatemax max v(gate) from=16n to=20n
meas tran gatemin min v(gate) from=16n to=20n
let gate_swing = gatemax - gatemin

* POWER OF THE CLOCK BUFFER
meas tran iclock avg i(VDDCLK) from=16n to=20n
meas tran ibuffer avg i(VDDBUF) from=16n to=20n
meas tran ibias avg i(VGBBUF) from=16n to=20n
let vddclk_ma = -iclock * 1e3
let vdd_ma = -ibuffer * 1e3
let vgb_ma = -ibias * 1e3
let power = -(iclock * vddclk + ibuffer * vdd + ibias * 1.5) * 1e3

echo "crossing_low_ps = $&crossing_low"
echo "crossing_mid_ps = $&crossing_mid"
echo "crossing_high_ps = $&crossing_high"
echo "slope_low_v_per_ns = $&slope_low"
echo "slope_mid_v_per_ns = $&slope_mid"
echo "slope_high_v_per_ns = $&slope_high"
echo "slope_min_v_per_ns = $&slope_min"
echo "edge_sfdr_db = $&edge_sfdr"
echo "strobe_delay_ps = $&strobe_delay"
echo "clkout_delay_ps = $&clkout_delay"
echo "gate_high_v = $&gatemax"
echo "gate_low_v = $&gatemin"
echo "level_low_v = $levellow"
echo "level_mid_v = $levelmid"
echo "level_high_v = $levelhigh"
echo "gate_swing_v = $&gate_swing"
echo "vddclk_ma = $&vddclk_ma"
echo "vdd_ma = $&vdd_ma"
echo "vgb_ma = $&vgb_ma"
echo "power_mw = $&power"

.endc
.end
