jeltia eye about a zero threshold under light
* ============================================================================
* eye.sp  PRBS7 at an extinction ratio of 9 dB, 11, 150 and 600 uA average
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

.include $ROOT/benches/trim.inc

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* 11 and 150 uA keep the chain linear, so one pattern after the start is
* read. At 600 uA the ones clip, and the loop settles to a balance of its
* own over some 2.4 us before the 25th pattern is read, on a step of
* 100 ps at most to keep the run short.
.control
save v(OUTP) v(OUTN) v(INP) v(RSSI)
foreach light 11u 150u 600u
  alter vavg dc = $light
  op
  let rssi = v(RSSI) / 10k
  echo "rssi_dc $light $&rssi" >> eye_dc.txt
  if $light = 600u
    tran 50p 2570n 0 100p
  else
    tran 20p 230n 0 50p
  end
  let out = v(OUTP) - v(OUTN)
  let input = v(INP)
  let rssi = v(RSSI) / 10k
  wrdata eye_$light out input rssi
  destroy
end
.endc

.end
