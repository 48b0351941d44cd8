hold buffer headroom and ladder common mode
.include $ROOT/benches/core_feed.spice

vddclk vddclk 0 {vddclk}

* CLOCK
* An operating point sees the clock at its mid level, where the switches conduct.
vckp ckp_source 0 sin(0.6 0.5 500meg 0 0 0)
vckn ckn_source 0 sin(0.6 -0.5 500meg 0 0 0)
rckp ckp_source ckp 50
rckn ckn_source ckn 50

* INPUT
vinp inp_source 0 dc 0.05 ac 1
vinn inn_source 0 dc 0.05
rinp inp_source inp 50
rinn inn_source inn 50

.control
* ZERO INPUT
op
let bus_cm = (v(xcore.outp) + v(xcore.outn)) / 2
let worst = abs(v(xcore.ref8) - bus_cm)
let worst = max(worst, abs((v(xcore.ref1) + v(xcore.ref15)) / 2 - bus_cm))
let worst = max(worst, abs((v(xcore.ref2) + v(xcore.ref14)) / 2 - bus_cm))
let worst = max(worst, abs((v(xcore.ref3) + v(xcore.ref13)) / 2 - bus_cm))
let worst = max(worst, abs((v(xcore.ref4) + v(xcore.ref12)) / 2 - bus_cm))
let worst = max(worst, abs((v(xcore.ref5) + v(xcore.ref11)) / 2 - bus_cm))
let worst = max(worst, abs((v(xcore.ref6) + v(xcore.ref10)) / 2 - bus_cm))
let worst = max(worst, abs((v(xcore.ref7) + v(xcore.ref9)) / 2 - bus_cm))
let cm_difference_mv = worst * 1e3
let mid_tap_offset_mv = (v(xcore.ref8) - bus_cm) * 1e3
let follower_ma = @n.xcore.xbuffer.xm3.nsg13_lv_pmos[ids] * 1e3
let ladder_ua = (@n.xcore.xladder.xm1.nsg13_lv_pmos[ids] - @n.xcore.xladder.xm3.nsg13_lv_pmos[ids]) * 1e6
let bus_cm_v = bus_cm
let holdp_v = v(xcore.holdp)
echo "cm_difference_mv = $&cm_difference_mv"
echo "mid_tap_offset_mv = $&mid_tap_offset_mv"
echo "follower_ma = $&follower_ma"
echo "ladder_ua = $&ladder_ua"
echo "bus_cm_v = $&bus_cm_v"
echo "hold_zero_v = $&holdp_v"

* BUS TIME CONSTANT
* The follower drives the bus, its wire and the fifteen comparator inputs, and the pole of the bus
* against the hold node gives the time constant.
ac dec 40 1e7 1e12
let transfer = mag(v(xcore.outp) / v(xcore.holdp))
let corner_level = transfer[0] / sqrt(2)
meas ac bus_corner when transfer=corner_level fall=1
let bus_tau = 1e12 / (2 * pi * bus_corner)
echo "bus_tau_ps = $&bus_tau"

* FULL SCALE, OUTP AT THE TOP
* Headroom is the source's VDS less the saturation voltage (vdss) that the model reports.
alter vinp dc = 0.25
alter vinn dc = -0.15
op
let vds_high = v(vdd) - v(xcore.outp)
let vds_low = v(vdd) - v(xcore.outn)
let headroom_high_mv = (vds_high - @n.xcore.xbuffer.xm1.nsg13_lv_pmos[vdss]) * 1e3
let headroom_low_mv = (vds_low - @n.xcore.xbuffer.xm2.nsg13_lv_pmos[vdss]) * 1e3
let source_vds_high_mv = vds_high * 1e3
echo "headroom_low_mv = $&headroom_low_mv"
echo "headroom_high_mv = $&headroom_high_mv"
echo "source_vds_high_mv = $&source_vds_high_mv"
rusage time
.endc
.end
