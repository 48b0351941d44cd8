crossclockflash sampler spectrum
.include $ROOT/benches/core_feed.spice

vddclk vddclk 0 {vddclk}

* CLOCK
vckp ckp_source 0 sin(0.6 0.5 500meg 0 0 0)
vckn ckn_source 0 sin(0.6 -0.5 500meg 0 0 0)
rckp ckp_source ckp 50
rckn ckn_source ckn 50

* INPUT
* Bin 31 of 64 at 500 MS/s, 0.8 Vpp differential, then bin 7 for the low tone
vinp inp_source 0 sin(0.05 0.2 242.1875meg 0 0 0)
vinn inn_source 0 sin(0.05 -0.2 242.1875meg 0 0 0)
rinp inp_source inp 50
rinn inn_source inn 50

* At typical this tolerance moved SFDR by 0.08 dB and no sample by more than 1.3 mV against
* reltol=1e-4 without KLU, at less than half the CPU time.
.options reltol=1e-3 klu
.csparam half={vdd/2}

.control
* The first five cycles let the operating point settle, which moved SFDR by less than 0.1 dB. Each
* run goes one cycle past the last STROBE it reads, which comes late at the slow corner.
save xcore.outp xcore.outn xcore.strobe
tran 10p 142n 0 40p
rusage time
let bus = v(xcore.outp) - v(xcore.outn)
echo "" > samples.txt
let i = 0
while i < 64
  let edge = i + 6
  meas tran instant when v(xcore.strobe)=$&half rise=$&edge
  meas tran sample find bus at=$&instant
  echo "$&sample" >> samples.txt
  let i = i + 1
end
reset

* LOW TONE
alter @vinp[sin] = [ 0.05 0.2 54.6875e6 0 0 0 ]
alter @vinn[sin] = [ 0.05 -0.2 54.6875e6 0 0 0 ]
save xcore.outp xcore.outn xcore.strobe
tran 10p 142n 0 40p
rusage time
let bus = v(xcore.outp) - v(xcore.outn)
echo "" > samples_low.txt
let i = 0
while i < 64
  let edge = i + 6
  meas tran instant when v(xcore.strobe)=$&half rise=$&edge
  meas tran sample find bus at=$&instant
  echo "$&sample" >> samples_low.txt
  let i = i + 1
end
.endc
.end
