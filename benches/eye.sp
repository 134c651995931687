jeltia eye about a zero threshold under light
* ============================================================================
* eye.sp  PRBS7 at ER 9 dB, 11 to 600 uA and the HL thresholds
* ============================================================================

.include $ROOT/spice/jeltia.spice
.include $ROOT/benches/fixture.inc

* ----------------------------------------------------------------------------
* Light
* ----------------------------------------------------------------------------
* The pattern sits at one half until 20 ns, so every run starts from the
* loop's settled state at the average. Ones are 2 ER / (ER + 1) and zeros
* 2 / (ER + 1) times the average.
.param ratio = {10 ** 0.9}
vdd    VDD     0   {vdd}
vavg   average 0   dc 0
.include $ROOT/benches/prbs7_light.inc
bph    VDD     INP i = v(average) * (2 / (ratio + 1) + 2 * (ratio - 1) / (ratio + 1) * v(prbs))
xdut VDD 0 INP INN OUTP OUTN D0 D1 D2 D3 D4 D5 DONE STB DECISION RSSI jeltia_core

* ----------------------------------------------------------------------------
* Mode at the operating point
* ----------------------------------------------------------------------------
* Inside the hysteresis band either mode holds, and the light's history
* decides which. The switch sets the detector's state for the operating
* point and opens at 1 ns, after which the detector holds it alone.
.model forcesw sw vt=0.5 vh=0.1 ron=10 roff=1e12
vforce  force  0   dc 0
vhold   hold   0   dc 0
sforce  xdut.xdc.hlb force hold 0 forcesw

* A pulse on a resistor of its own puts a time point every 25 ps over the
* pattern that is read (50 ps at 600 uA), and the settling before it takes
* the steps that its own edges ask for.
vgrid  grid   0   pulse(0 1 1 25p 25p 0 50p)
rgrid  grid   0   1k

.include $ROOT/benches/trim.inc

* ----------------------------------------------------------------------------
* HL thresholds
* ----------------------------------------------------------------------------
* Bisection on the average with the mode held, reading the detector's
* decision: the set point with HL low, the clear point with HL high.
.control
save all
alter vhold dc = 1
foreach held_low 1 0
  let forced = $held_low * $supply
  alter vforce dc = forced
  set low = 20e-6
  set high = 800e-6
  repeat 11
    let middle = ($low + $high) / 2
    set trial = "$&middle"
    alter vavg dc = $trial
    op
    let decision = v(xdut.xdc.hsd)
    if decision > $supply / 2
      set high = $trial
    else
      set low = $trial
    end
    destroy all
  end
  let found = ($low + $high) / 2
  if $held_low = 1
    set level_set = "$&found"
    echo "set $&found" >> eye_modes.txt
  else
    set level_clear = "$&found"
    echo "clear $&found" >> eye_modes.txt
  end
end
alter vhold dc = 0
.endc

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* 11 and 150 uA keep the chain linear, so one pattern after the start is
* read. 150 uA runs in LL, as light rising from the dark leaves it. The
* runs at 0.98 of the set point in LL and 1.02 of the clear point in HL
* take the edges of the band where either mode holds. At 600 uA the loop
* settles over some 2.4 us before the 25th pattern is read.
.control
save v(OUTP) v(OUTN) v(INP) v(RSSI) v(xdut.hl)
foreach run 1 2 3 4 5
  alter vforce dc = $supply
  alter @vhold[pwl] = [ 0 1 1n 1 1.1n 0 ]
  if $run = 1
    set name = "11u"
    let light = 11u
    alter @vhold[pwl] = [ 0 0 1 0 ]
  end
  if $run = 2
    set name = "150u"
    let light = 150u
  end
  if $run = 3
    set name = set
    let light = 0.98 * $level_set
  end
  if $run = 4
    set name = clear
    let light = 1.02 * $level_clear
    alter vforce dc = 0
  end
  if $run = 5
    set name = "600u"
    let light = 600u
    alter @vhold[pwl] = [ 0 0 1 0 ]
  end
  alter vavg dc = light
  op
  let rssi = v(RSSI) / 10k
  echo "rssi_dc $name $&rssi" >> eye_dc.txt
  if $run = 5
    alter @vgrid[pulse] = [ 0 1 2450n 50p 50p 0 100p ]
    tran 50p 2570n 0 1n
  else
    alter @vgrid[pulse] = [ 0 1 115n 25p 25p 0 50p ]
    tran 20p 230n 0 1n
  end
  let out = v(OUTP) - v(OUTN)
  let input = v(INP)
  let rssi = v(RSSI) / 10k
  let mode = v(xdut.hl)
  wrdata eye_$name out input rssi mode
  destroy
end
.endc

.end
