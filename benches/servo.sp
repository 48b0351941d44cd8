* loop gain of the swing servo and of the gate level buffer

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VDDCLK vddclk 0 {vddclk}
VGB vgb 0 1.5
VRB vrb 0 -0.15

* CLOCK
VCKP ckpsource 0 0.6
VCKN cknsource 0 0.6
RCKP ckpsource ckp 50
RCKN cknsource ckn 50

* DEVICES UNDER TEST
xbias vdd 0 vgb 0 nbias pbias calh calhb bias
xclock vddclk vdd 0 ckp ckn vgb vrb nbias gate gated strobe clkout clock_buffer
VINP inpsource 0 0.05
VINN innsource 0 0.05
RINP inpsource inp 50
RINN innsource inn 50
xsampler inp inn gate gated holdp holdn 0 sampler
xhold vdd 0 holdp holdn pbias outp outn hold_buffer
xstrobeload strobe 0 cparasitic C=180f

* LOOP BREAKS
* The cell's break resistors are opened by alter below. A large inductor keeps the DC point and a
* large capacitor injects the test signal at the amplifier input.
LSERVO xclock.cmavg xclock.svin 1e3
CSERVO servoinject xclock.svin 1
VSERVO servoinject 0 dc 0 ac 0
LLEVEL xclock.vmid xclock.midfb 1e3
CLEVEL levelinject xclock.midfb 1
VLEVEL levelinject 0 dc 0 ac 0

.control
alter @n.xclock.xrsvin.nr1[m]=1e-9
alter @n.xclock.xrmidfb.nr1[m]=1e-9

* SWING SERVO
alter VSERVO ac=1
ac dec 40 1e3 1e10
rusage time
let loop = -v(xclock.cmavg) / v(xclock.svin)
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

* GATE LEVEL BUFFER
* Analysis time adds up until a reset, and the printed totals are summed afterwards.
reset
alter @n.xclock.xrsvin.nr1[m]=1e-9
alter @n.xclock.xrmidfb.nr1[m]=1e-9
alter VSERVO ac=0
alter VLEVEL ac=1
ac dec 40 1e3 1e10
rusage time
let loop = -v(xclock.vmid) / v(xclock.midfb)
let loopdb = db(loop)
let loopphase = 180 / pi * cph(loop)
meas ac levelugf when loopdb=0 fall=1
meas ac levelphase find loopphase at=levelugf
meas ac leveldc find loopdb at=1e3
let level_margin = 180 + levelphase
let level_ugf = levelugf / 1e6

echo "phase_margin_deg = $servomargin"
echo "unity_gain_mhz = $servougfmhz"
echo "dc_gain_db = $servodcdb"
echo "level_phase_margin_deg = $&level_margin"
echo "level_unity_gain_mhz = $&level_ugf"
echo "level_dc_gain_db = $&leveldc"

.endc
.end
