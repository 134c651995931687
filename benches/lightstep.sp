jeltia light step under DC light
* ============================================================================
* lightstep.sp  Loop settling after a 10 % step of 150 and 600 uA
* ============================================================================

.include $ROOT/spice/jeltia.spice
.include $ROOT/benches/fixture.inc

vdd   VDD   0   {vdd}
vlevel level 0  dc 0
vstep  step  0  pwl(0 0 200n 0 210n 1)
bph   VDD   INP i = v(level) * (1 + 0.1 * v(step))
xdut VDD 0 INP INN OUTP OUTN D0 D1 D2 D3 D4 D5 DONE STB DECISION RSSI jeltia_core

.include $ROOT/benches/trim.inc

* The loop's time constant is near a microsecond, so a 5 ns step is fine
* enough and keeps the run short.
.control
save v(OUTP) v(OUTN)
foreach light 150u 600u
  alter vlevel dc = $light
  tran 5n 6.2u 0 5n
  let out = v(OUTP) - v(OUTN)
  wrdata step_$light out
  destroy
end
.endc

.end
