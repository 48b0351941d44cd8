* sampling instant against a step on the clock-path supply

* SUPPLY STEPS
* At typical the supply goes up, back and down. At the low end it goes up, back and up, and at the high
* end down, back and down, so every step is 100 mV and the supply stays within 1.08 to 1.32 V.
.param first = {vddclk > 1.25 ? -0.1 : 0.1}
.param third = {vddclk < 1.15 ? 0.1 : -0.1}
.param level1 = {vddclk + first}
.param level3 = {vddclk + third}
VDDCLK vddclk 0 pwl(0 {vddclk} 80n {vddclk} 80.5n {level1} 140n {level1} 140.5n {vddclk} 200n {vddclk} 200.5n {level3})
VDD vdd 0 {vdd}
VGB vgb 0 1.5
VRB vrb 0 -0.15

* CLOCK
VCKP ckpsource 0 sin(0.6 0.3 500e6 0 0 0)
VCKN cknsource 0 sin(0.6 -0.3 500e6 0 0 0)
RCKP ckpsource ckp 50
RCKN cknsource ckn 50

* INPUT
* Locked to the clock, the phase is altered below so that each side is near -0.10, +0.05 or +0.20 V
* at the sampling instant.
VINP inpsource 0 sin(0.05 0.2 500e6 0 0 0)
VINN innsource 0 sin(0.05 -0.2 500e6 0 0 0)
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

* INVERTER-CHAIN CLOCK FOR COMPARISON
xchaincap ckp chainin cap_cmim w=10u l=10u m=1
xchainbias chain1 chainin 0 rppd w=0.5u l=100u m=1 b=0
xchainn1 chain1 chainin 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xchainp1 chain1 chainin vddclk vddclk sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xchainn2 chain2 chain1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xchainp2 chain2 chain1 vddclk vddclk sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xchainn3 chain3 chain2 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xchainp3 chain3 chain2 vddclk vddclk sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xchainn4 chainout chain3 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xchainp4 chainout chain3 vddclk vddclk sg13_lv_pmos w=16u l=0.13u ng=1 m=1
xchainload chainout 0 cparasitic C=100f


.control
save holdp holdn chainout vddclk
set worst = 0
set worstpeak = 0
set worsttau = 0
set worstchain = 0
foreach phase 48.59 0 -48.59
  alter @VINP[sin] = [ 0.05 0.2 500e6 0 0 $phase ]
  alter @VINN[sin] = [ 0.05 -0.2 500e6 0 0 $phase ]
  tran 5p 260n 0 10p
  rusage time
  let held = v(holdp) - v(holdn)
  let chainedge = v(chainout) - 0.5 * v(vddclk)

* input slope at the instant, differential, the instant being near each odd nanosecond
  let slope = -2 * 0.2 * 2 * pi * 500e6 * cos($phase * pi / 180)

* PER-CYCLE HELD VALUES AND CHAIN EDGES
  let cycles = vector(130)
  let edges = vector(130)
  meas tran firstedge when chainedge=0 rise=1 from=20n
  let k = 10
  while k < 130
    let tread = (2 * k + 1) * 1e-9 + 0.3e-9
    meas tran sample find held at=$&tread
    let cycles[k] = sample
    let tfrom = firstedge + (2 * k - 21) * 1e-9
    let tto = firstedge + (2 * k - 19) * 1e-9
    meas tran edge when chainedge=0 rise=1 from=$&tfrom to=$&tto
    let edges[k] = edge - 2 * k * 1e-9
    let k = k + 1
  end

* SETTLED SHIFT, PEAK AND SETTLING OF EACH STEP
* Cycles 30 to 39 precede a step, the step falls at cycle 40, and cycles 60 to 69 are its last ten.
  let stepindex = 0
  while stepindex < 3
    let base = 30 * stepindex + 30
    let before = 0
    let after = 0
    let chainbefore = 0
    let chainafter = 0
    let j = 0
    while j < 10
      let before = before + cycles[base + j] / 10
      let after = after + cycles[base + 30 + j] / 10
      let chainbefore = chainbefore + edges[base + j] / 10
      let chainafter = chainafter + edges[base + 30 + j] / 10
      let j = j + 1
    end
    let shift = abs((after - before) / slope) * 1e12
    let chainshift = abs(chainafter - chainbefore) * 1e12
    let peak = 0
    let j = 0
    while j < 30
      let deviation = abs((cycles[base + 10 + j] - before) / slope) * 1e12
      if deviation > peak
        let peak = deviation
      end
      let j = j + 1
    end
    let tau = 0
    let j = 0
    let settling = 1
    while j < 30
      let deviation = abs((cycles[base + 10 + j] - before) / slope) * 1e12
      if settling > 0
        if deviation - shift < (peak - shift) / 2.718
          let tau = 2 * j
          let settling = 0
        end
      end
      let j = j + 1
    end
    echo "phase $phase step $&stepindex shift $&shift peak $&peak tau $&tau chain $&chainshift"
    if shift > $worst
      set worst = "$&shift"
    end
    if peak > $worstpeak
      set worstpeak = "$&peak"
    end
    if tau > $worsttau
      set worsttau = "$&tau"
    end
    if chainshift > $worstchain
      set worstchain = "$&chainshift"
    end
    let stepindex = stepindex + 1
  end

* ngspice sums analysis time over runs until the circuit is reset, and each printed total is added up afterwards
  reset
  destroy all
end

echo "shift_ps = $worst"
echo "peak_shift_ps = $worstpeak"
echo "tau_ns = $worsttau"
echo "inverter_shift_ps = $worstchain"

.endc
.end
