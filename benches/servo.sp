loop gains of the swing servo and the gate-level loop, and the swing against VDDCLK
.include $ROOT/spice/comparator_bank.spice

.include $ROOT/spice/flash_core.spice

* SUPPLY STEP
* As in the aperture bench the step goes 100 mV toward the middle of the supply range, up at the low end.
.param step = {vddclk < 1.15 ? 0.1 : -0.1}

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

* LOOP BREAKS
* The cell's break resistors are opened by alter below. A large inductor keeps the DC point and a
* large capacitor injects the test signal at the amplifier input.
lservo xcore.xclock.tapr xcore.xclock.svin 1e3
cservo servo_inject xcore.xclock.svin 1
vservo servo_inject 0 dc 0 ac 0
llevel xcore.xclock.vmid xcore.xclock.repg 1e3
clevel level_inject xcore.xclock.repg 1
vlevel level_inject 0 dc 0 ac 0

.csparam vddclk={vddclk}
.csparam step={step}

.control
* SWING SERVO
alter @n.xcore.xclock.xrsvin.nr1[m]=1e-9
alter @n.xcore.xclock.xrlevel.nr1[m]=1e-9
alter vservo ac=1
ac dec 20 1e3 1e10
rusage time
let loop = -v(xcore.xclock.tapr) / v(xcore.xclock.svin)
let loopdb = db(loop)
let loopphase = 180 / pi * cph(loop)
meas ac servougf when loopdb=0 fall=1
meas ac servophase find loopphase at=servougf
meas ac servodc find loopdb at=1e3
let servo_margin = 180 + servophase
let servo_ugf = servougf / 1e6
set servomargin = "$&servo_margin"
set servougfmhz = "$&servo_ugf"
set servodcdb = "$&servodc"

* GATE LEVEL
* Analysis time adds up until a reset, and the printed totals are summed afterwards.
reset
alter @n.xcore.xclock.xrsvin.nr1[m]=1e-9
alter @n.xcore.xclock.xrlevel.nr1[m]=1e-9
alter vservo ac=0
alter vlevel ac=1
ac dec 20 1e3 1e10
rusage time
let loop = -v(xcore.xclock.vmid) / v(xcore.xclock.repg)
let loopdb = db(loop)
let loopphase = 180 / pi * cph(loop)
meas ac levelugf when loopdb=0 fall=1
meas ac levelphase find loopphase at=levelugf
meas ac leveldc find loopdb at=1e3
let level_margin = 180 + levelphase
let level_ugf = levelugf / 1e6
set levelmargin = "$&level_margin"
set levelugfmhz = "$&level_ugf"
set leveldcdb = "$&leveldc"

* SWING AT TWO SUPPLIES
* The change is read on the CML output, half a nanosecond after its mid-level crossings, because the gate
* side of the coupling capacitor tilts by some 40 mV in each half cycle and still settles at 14 ns. The
* coupling ratio is fixed, so the gate swing changes by the same fraction. The tail margin is the least
* over the seventh cycle, and the pair's is taken at the sampling instant of the mid-level input.
reset
save xcore.gate xcore.xclock.cmlp @n.xcore.xclock.xmtail.nsg13_lv_nmos[vsat] @n.xcore.xclock.xmpairn.nsg13_lv_nmos[vsat]
tran 5p 14n 0 5p
rusage time
meas tran gatemax max v(xcore.gate) from=12n to=14n
meas tran gatemin min v(xcore.gate) from=12n to=14n
meas tran gatemean avg v(xcore.gate) from=12n to=14n
meas tran cmlmean avg v(xcore.xclock.cmlp) from=10n to=12n
meas tran tfall when v(xcore.xclock.cmlp)=cmlmean fall=1 from=10.5n
meas tran trise when v(xcore.xclock.cmlp)=cmlmean rise=1 from=tfall
meas tran plateaulow find v(xcore.xclock.cmlp) at=tfall+0.5n
meas tran plateauhigh find v(xcore.xclock.cmlp) at=trise+0.5n
meas tran tsample when v(xcore.gate)=gatemean fall=1 from=12n
meas tran tailsat min @n.xcore.xclock.xmtail.nsg13_lv_nmos[vsat] from=12n to=14n
meas tran pairsat find @n.xcore.xclock.xmpairn.nsg13_lv_nmos[vsat] at=tsample
let swing = plateauhigh - plateaulow
let gate_swing = gatemax - gatemin
let tail_margin = tailsat * 1e3
let pair_margin = pairsat * 1e3
set swingbase = "$&swing"
set gateswingbase = "$&gate_swing"
set gatemidbase = "$&gatemean"
set tailbase = "$&tail_margin"
set pairbase = "$&pair_margin"

reset
let newsupply = vddclk + step
alter vddclk dc = $&newsupply
save xcore.gate xcore.xclock.cmlp @n.xcore.xclock.xmtail.nsg13_lv_nmos[vsat] @n.xcore.xclock.xmpairn.nsg13_lv_nmos[vsat]
tran 5p 14n 0 5p
rusage time
meas tran gatemax max v(xcore.gate) from=12n to=14n
meas tran gatemin min v(xcore.gate) from=12n to=14n
meas tran gatemean avg v(xcore.gate) from=12n to=14n
meas tran cmlmean avg v(xcore.xclock.cmlp) from=10n to=12n
meas tran tfall when v(xcore.xclock.cmlp)=cmlmean fall=1 from=10.5n
meas tran trise when v(xcore.xclock.cmlp)=cmlmean rise=1 from=tfall
meas tran plateaulow find v(xcore.xclock.cmlp) at=tfall+0.5n
meas tran plateauhigh find v(xcore.xclock.cmlp) at=trise+0.5n
meas tran tsample when v(xcore.gate)=gatemean fall=1 from=12n
meas tran tailsat min @n.xcore.xclock.xmtail.nsg13_lv_nmos[vsat] from=12n to=14n
meas tran pairsat find @n.xcore.xclock.xmpairn.nsg13_lv_nmos[vsat] at=tsample
let swing = plateauhigh - plateaulow
let gate_swing = gatemax - gatemin
let swing_change = 100 * (swing - $swingbase) / $swingbase
let tail_margin = tailsat * 1e3
let pair_margin = pairsat * 1e3
let stepped_supply = vddclk + step

echo "phase_margin_deg = $servomargin"
echo "unity_gain_mhz = $servougfmhz"
echo "dc_gain_db = $servodcdb"
echo "level_phase_margin_deg = $levelmargin"
echo "level_unity_gain_mhz = $levelugfmhz"
echo "level_dc_gain_db = $leveldcdb"
echo "stepped_vddclk_v = $&stepped_supply"
echo "gate_swing_v = $gateswingbase"
echo "gate_swing_stepped_v = $&gate_swing"
echo "gate_mid_v = $gatemidbase"
echo "gate_mid_stepped_v = $&gatemean"
echo "cml_swing_v = $swingbase"
echo "cml_swing_stepped_v = $&swing"
echo "swing_change_pct = $&swing_change"
let swing_error = abs(swing_change)
echo "swing_error_pct = $&swing_error"
echo "tail_margin_mv = $tailbase"
echo "tail_margin_stepped_mv = $&tail_margin"
echo "pair_margin_mv = $pairbase"
echo "pair_margin_stepped_mv = $&pair_margin"

.endc
.end
