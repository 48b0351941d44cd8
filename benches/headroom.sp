hold buffer headroom and ladder common mode
* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddhold vddh 0 {vdd}
vddladder vddl 0 {vdd}
vgb vgbs 0 1.5
rgb vgbs vgb 50
vrt vrts 0 0.25
rrt vrts vrt 50
vrb vrbs 0 -0.15
rrb vrbs vrb 50
vcal cal 0 0

* HOLD NODES
vinp inps 0 0.05
rinp inps holdp 50
vinn inns 0 0.05
rinn inns holdn 50

xbias vdd 0 vgb cal nbias pbias calh calhb bias
xhold vddh 0 holdp holdn pbias outp outn hold_buffer
xladder vddl 0 vrt vrb pbias ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 ladder

* COMPARATOR BANK
* The bank adds only gate capacitance, which an operating point does not see, so wire loads stand in for it.
xbusp outp 0 cparasitic C=225f
xbusn outn 0 cparasitic C=225f
xcl1 calh 0 cparasitic C=60f
xcl2 calhb 0 cparasitic C=60f

.control
set num_threads=1

* ZERO INPUT
op
let bus_cm = (v(outp) + v(outn)) / 2
let worst = abs(v(ref8) - bus_cm)
let worst = max(worst, abs((v(ref1) + v(ref15)) / 2 - bus_cm))
let worst = max(worst, abs((v(ref2) + v(ref14)) / 2 - bus_cm))
let worst = max(worst, abs((v(ref3) + v(ref13)) / 2 - bus_cm))
let worst = max(worst, abs((v(ref4) + v(ref12)) / 2 - bus_cm))
let worst = max(worst, abs((v(ref5) + v(ref11)) / 2 - bus_cm))
let worst = max(worst, abs((v(ref6) + v(ref10)) / 2 - bus_cm))
let worst = max(worst, abs((v(ref7) + v(ref9)) / 2 - bus_cm))
let cm_difference_mv = worst * 1e3
let mid_tap_offset_mv = (v(ref8) - bus_cm) * 1e3
let bias_mw = (-i(vdd) * {vdd} - i(vgb) * 1.5) * 1e3
let hold_mw = -i(vddhold) * {vdd} * 1e3
let ladder_mw = -i(vddladder) * {vdd} * 1e3
let power_mw = bias_mw + hold_mw + ladder_mw
let follower_ma = @n.xhold.xm3.nsg13_lv_pmos[ids] * 1e3
let ladder_ua = (@n.xladder.xm1.nsg13_lv_pmos[ids] - @n.xladder.xm3.nsg13_lv_pmos[ids]) * 1e6
let bus_cm_v = bus_cm

echo "cm_difference_mv = $&cm_difference_mv"
echo "mid_tap_offset_mv = $&mid_tap_offset_mv"
echo "power_mw = $&power_mw"
echo "hold_power_mw = $&hold_mw"
echo "ladder_power_mw = $&ladder_mw"
echo "bias_power_mw = $&bias_mw"
echo "follower_ma = $&follower_ma"
echo "ladder_ua = $&ladder_ua"
echo "bus_cm_v = $&bus_cm_v"

* FULL SCALE, OUTP AT THE TOP
* Headroom is the source's VDS less the saturation voltage (vdss) that the model reports.
alter vinp dc = 0.25
alter vinn dc = -0.15
op
let vds_high = v(vddh) - v(outp)
let vds_low = v(vddh) - v(outn)
let headroom_high_mv = (vds_high - @n.xhold.xm1.nsg13_lv_pmos[vdss]) * 1e3
let headroom_low_mv = (vds_low - @n.xhold.xm2.nsg13_lv_pmos[vdss]) * 1e3
let source_vds_high_mv = vds_high * 1e3

echo "headroom_low_mv = $&headroom_low_mv"
echo "headroom_high_mv = $&headroom_high_mv"
echo "source_vds_high_mv = $&source_vds_high_mv"
rusage time
.endc
.end
