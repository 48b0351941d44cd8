crossing time and slope of the sampling edge against a DC input
.include $ROOT/spice/comparator_bank.spice

.include $ROOT/spice/flash_core.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddclk vddclk 0 {vddclk}
vgb vgb_source 0 1.5
vrt vrt_source 0 0.25
vrb vrb_source 0 -0.15
rgb vgb_source vgb 10
rrt vrt_source vrt 10
rrb vrb_source vrb 10
vtrim trim_source 0 {vdd}
vcal cal_source 0 0
rcal cal_source cal 1k

* CLOCK
vckp ckp_source 0 sin(0.6 0.5 500meg 0 0 0)
vckn ckn_source 0 sin(0.6 -0.5 500meg 0 0 0)
rckp ckp_source ckp 50
rckn ckn_source ckn 50

* INPUT
* Both sides sit at the common mode. The other range ends enter through the switch replicas below.
vinp inp_source 0 0.05
vinn inn_source 0 0.05
rinp inp_source inp 50
rinn inn_source inn 50

* CORE
* Every comparator holds code 32, the middle of the trim range.
xcore vdd vddclk 0 vgb vrt vrb inp inn ckp ckn cal
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14
+ trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29
+ trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44
+ trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59
+ trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74
+ trim75 trim76 trim77 trim78 trim79 trim80 trim81 trim82 trim83 trim84 trim85 trim86 trim87 trim88 trim89
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ clkout flash_core
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k
rtrim5 trim5 trim_source 1k
rtrim6 trim6 0 1k
rtrim7 trim7 0 1k
rtrim8 trim8 0 1k
rtrim9 trim9 0 1k
rtrim10 trim10 0 1k
rtrim11 trim11 trim_source 1k
rtrim12 trim12 0 1k
rtrim13 trim13 0 1k
rtrim14 trim14 0 1k
rtrim15 trim15 0 1k
rtrim16 trim16 0 1k
rtrim17 trim17 trim_source 1k
rtrim18 trim18 0 1k
rtrim19 trim19 0 1k
rtrim20 trim20 0 1k
rtrim21 trim21 0 1k
rtrim22 trim22 0 1k
rtrim23 trim23 trim_source 1k
rtrim24 trim24 0 1k
rtrim25 trim25 0 1k
rtrim26 trim26 0 1k
rtrim27 trim27 0 1k
rtrim28 trim28 0 1k
rtrim29 trim29 trim_source 1k
rtrim30 trim30 0 1k
rtrim31 trim31 0 1k
rtrim32 trim32 0 1k
rtrim33 trim33 0 1k
rtrim34 trim34 0 1k
rtrim35 trim35 trim_source 1k
rtrim36 trim36 0 1k
rtrim37 trim37 0 1k
rtrim38 trim38 0 1k
rtrim39 trim39 0 1k
rtrim40 trim40 0 1k
rtrim41 trim41 trim_source 1k
rtrim42 trim42 0 1k
rtrim43 trim43 0 1k
rtrim44 trim44 0 1k
rtrim45 trim45 0 1k
rtrim46 trim46 0 1k
rtrim47 trim47 trim_source 1k
rtrim48 trim48 0 1k
rtrim49 trim49 0 1k
rtrim50 trim50 0 1k
rtrim51 trim51 0 1k
rtrim52 trim52 0 1k
rtrim53 trim53 trim_source 1k
rtrim54 trim54 0 1k
rtrim55 trim55 0 1k
rtrim56 trim56 0 1k
rtrim57 trim57 0 1k
rtrim58 trim58 0 1k
rtrim59 trim59 trim_source 1k
rtrim60 trim60 0 1k
rtrim61 trim61 0 1k
rtrim62 trim62 0 1k
rtrim63 trim63 0 1k
rtrim64 trim64 0 1k
rtrim65 trim65 trim_source 1k
rtrim66 trim66 0 1k
rtrim67 trim67 0 1k
rtrim68 trim68 0 1k
rtrim69 trim69 0 1k
rtrim70 trim70 0 1k
rtrim71 trim71 trim_source 1k
rtrim72 trim72 0 1k
rtrim73 trim73 0 1k
rtrim74 trim74 0 1k
rtrim75 trim75 0 1k
rtrim76 trim76 0 1k
rtrim77 trim77 trim_source 1k
rtrim78 trim78 0 1k
rtrim79 trim79 0 1k
rtrim80 trim80 0 1k
rtrim81 trim81 0 1k
rtrim82 trim82 0 1k
rtrim83 trim83 trim_source 1k
rtrim84 trim84 0 1k
rtrim85 trim85 0 1k
rtrim86 trim86 0 1k
rtrim87 trim87 0 1k
rtrim88 trim88 0 1k
rtrim89 trim89 trim_source 1k

* LOGIC LOADS
xload_therm1 therm1 0 cparasitic c=5f
xload_therm2 therm2 0 cparasitic c=5f
xload_therm3 therm3 0 cparasitic c=5f
xload_therm4 therm4 0 cparasitic c=5f
xload_therm5 therm5 0 cparasitic c=5f
xload_therm6 therm6 0 cparasitic c=5f
xload_therm7 therm7 0 cparasitic c=5f
xload_therm8 therm8 0 cparasitic c=5f
xload_therm9 therm9 0 cparasitic c=5f
xload_therm10 therm10 0 cparasitic c=5f
xload_therm11 therm11 0 cparasitic c=5f
xload_therm12 therm12 0 cparasitic c=5f
xload_therm13 therm13 0 cparasitic c=5f
xload_therm14 therm14 0 cparasitic c=5f
xload_therm15 therm15 0 cparasitic c=5f
xload_clkout clkout 0 cparasitic c=5f

* THRESHOLD REPLICAS
* The switch itself with its source at each input level and 0.1 V across it. A DC sweep of the gate finds
* where it carries 100 nA times W/L, and the sampling edge crosses that level at the sampling instant.
vsweep sweep_gate 0 0
vlow source_low 0 -0.15
vmid source_mid 0 0.05
vhigh source_high 0 0.25
vdlow drain_low_supply source_low 0.1
vdmid drain_mid_supply source_mid 0.1
vdhigh drain_high_supply source_high 0.1
vamlow drain_low_supply drain_low 0
vammid drain_mid_supply drain_mid 0
vamhigh drain_high_supply drain_high 0
xreplow drain_low sweep_gate source_low 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xrepmid drain_mid sweep_gate source_mid 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xrephigh drain_high sweep_gate source_high 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1

.param icross={100n*20/0.13}
.csparam icross={icross}
.csparam half={vdd/2}
.csparam vdd={vdd}
.csparam vddclk={vddclk}

.control
* SWITCH THRESHOLDS
dc vsweep 0 1 2m
rusage time
meas dc gatelow when i(vamlow)=icross rise=1
meas dc gatemid when i(vammid)=icross rise=1
meas dc gatehigh when i(vamhigh)=icross rise=1
set levellow = "$&gatelow"
set levelmid = "$&gatemid"
set levelhigh = "$&gatehigh"

* ngspice adds analysis time up until a reset, and the printed totals are summed afterwards
reset
save xcore.gate ckn_source xcore.strobe clkout i(vddclk)
tran 5p 41.5n 0 5p
rusage time

* CROSSINGS
* The twentieth falling edge, about 39 ns, is taken, because at 23 ns the gate mean still sat 18 mV
* below its settled level.
meas tran thigh when v(xcore.gate)=$levelhigh fall=1 from=38.5n to=39.5n
meas tran tmid when v(xcore.gate)=$levelmid fall=1 from=38.5n to=39.5n
meas tran tlow when v(xcore.gate)=$levellow fall=1 from=38.5n to=39.5n
meas tran tclock when v(ckn_source)=0.6 rise=1 from=38.5n
let crossing_mid = (tmid - tclock) * 1e12
let crossing_low = (tlow - tmid) * 1e12
let crossing_high = (thigh - tmid) * 1e12
let window = (tlow - thigh) * 1e12

* SLOPE
let gateslope = deriv(v(xcore.gate))
meas tran slopelow find gateslope at=tlow
meas tran slopehigh find gateslope at=thigh
meas tran slopeleast max gateslope from=thigh to=tlow
let slope_low = -slopelow * 1e-9
let slope_high = -slopehigh * 1e-9
let slope_min = -slopeleast * 1e-9
if slope_low < slope_min
  let slope_min = slope_low
end
if slope_high < slope_min
  let slope_min = slope_high
end
* specification formula for the slow-edge term, 0.2 V per side at 240 MHz, body factor 1.15
let edge_sfdr = 20 * log10(8 * (slope_min * 1e9 / 1.15)^2 / (3 * 0.2^2 * (2 * pi * 240e6)^2))

* STROBE
* The latest instant is the bottom of the range and the earliest the top, so both delays are judged.
meas tran tstrobe when v(xcore.strobe)=half rise=1 from=thigh
let strobe_after_latest = (tstrobe - tlow) * 1e12
let strobe_after_earliest = (tstrobe - thigh) * 1e12

* CLKOUT
* The logic's timing takes THERM against the CLKOUT edge that captures it.
meas tran tclkout when v(clkout)=half rise=1 from=thigh
let clkout_after_latest = (tclkout - tlow) * 1e12
let clkout_after_earliest = (tclkout - thigh) * 1e12

* GATE LEVELS
meas tran gatemax max v(xcore.gate) from=38n to=40n
meas tran gatemin min v(xcore.gate) from=38n to=40n
meas tran gatemean avg v(xcore.gate) from=38n to=40n
let gate_swing = gatemax - gatemin
let low_margin = $levellow - gatemin
let high_margin = gatemax - $levelhigh

* CML POWER
* VDDCLK feeds the clock buffer alone. Its share of VDD and VGB is in the converter's power.
meas tran iclock avg i(vddclk) from=38n to=40n
let power = -iclock * vddclk * 1e3

echo "crossing_mid_ps = $&crossing_mid"
echo "crossing_low_ps = $&crossing_low"
echo "crossing_high_ps = $&crossing_high"
echo "window_ps = $&window"
echo "slope_low_v_per_ns = $&slope_low"
echo "slope_high_v_per_ns = $&slope_high"
echo "slope_min_v_per_ns = $&slope_min"
echo "edge_sfdr_db = $&edge_sfdr"
echo "strobe_delay_ps = $&strobe_after_latest"
echo "strobe_delay_ps = $&strobe_after_earliest"
echo "clkout_after_latest_ps = $&clkout_after_latest"
echo "clkout_after_earliest_ps = $&clkout_after_earliest"
echo "gate_high_v = $&gatemax"
echo "gate_low_v = $&gatemin"
echo "gate_mid_v = $&gatemean"
echo "gate_swing_v = $&gate_swing"
echo "level_low_v = $levellow"
echo "level_mid_v = $levelmid"
echo "level_high_v = $levelhigh"
echo "low_margin_v = $&low_margin"
echo "high_margin_v = $&high_margin"
echo "vddclk_power_mw = $&power"

.endc
.end
