crossclockflash sampler spectrum
.include $ROOT/spice/comparator_bank.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddclk vddclk 0 {vddclk}
vgb vgb 0 1.5
vrt vrt 0 0.25
vrb vrb 0 -0.15
vtrim trim_high 0 {vdd}

* CLOCK
vckp ckp_source 0 sin(0.6 0.3 500meg 0 0 0)
vckn ckn_source 0 sin(0.6 -0.3 500meg 0 0 0)
rckp ckp_source ckp 50
rckn ckn_source ckn 50

* INPUT
* Bin 31 of 64 at 500 MS/s, 0.8 Vpp differential, each side through 50 ohm
vinp inp_source 0 sin(0.05 0.2 242.1875meg 0 0 0)
vinn inn_source 0 sin(0.05 -0.2 242.1875meg 0 0 0)
rinp inp_source inp 50
rinn inn_source inn 50

* FRONT END
xbias vdd 0 vgb 0 nbias pbias calh calhb bias
xclock vddclk vdd 0 ckp ckn vgb vrb nbias gate gated strobe clkout clock_buffer
xsampler inp inn gate gated holdp holdn 0 sampler
xbuffer vdd 0 holdp holdn pbias outp outn hold_buffer
xladder vdd 0 vrt vrb pbias ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 ladder
xbank vdd 0 outp outn ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 strobe calh calhb
+ 0 0 0 0 0 trim_high 0 0 0 0 0 trim_high 0 0 0 0 0 trim_high 0 0 0 0 0 trim_high 0 0 0 0 0 trim_high
+ 0 0 0 0 0 trim_high 0 0 0 0 0 trim_high 0 0 0 0 0 trim_high 0 0 0 0 0 trim_high 0 0 0 0 0 trim_high
+ 0 0 0 0 0 trim_high 0 0 0 0 0 trim_high 0 0 0 0 0 trim_high 0 0 0 0 0 trim_high 0 0 0 0 0 trim_high
+ nbias therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 comparator_bank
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

.csparam half={vdd/2}
.tran 10p 150n 0 40p
.control
save outp outn strobe
run
let bus = v(outp) - v(outn)
echo "" > samples.txt
let i = 0
while i < 64
  let edge = i + 11
  meas tran instant when v(strobe)=$&half rise=$&edge
  meas tran sample find bus at=$&instant
  echo "$&sample" >> samples.txt
  let i = i + 1
end
rusage time
.endc
.end
