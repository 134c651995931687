jeltia offset after a search under light
* ============================================================================
* light.sp  Search with 45 and 600 uA of light, then light on and off
* ============================================================================

.include $ROOT/spice/jeltia.spice
.include $ROOT/benches/fixture.inc

vdd  VDD 0   {vdd}
iph  VDD INP dc 45u
xdut VDD 0 INP INN OUTP OUTN D0 D1 D2 D3 D4 D5 DONE STB DECISION RSSI jeltia_core

* first search with 45 uA, about the DAC's span
.include $ROOT/benches/trim.inc

.control
foreach light 45u 0
  alter iph dc = $light
  op
  let offset = 1000 * (v(OUTP) - v(OUTN))
  echo "45u $light $&offset" >> light.txt
end

* back to power-up for the second search, with 600 uA
alter vdone dc = 0
alter varmed dc = 1
alter vd5 dc = 0
alter vd4 dc = 0
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
alter iph dc = 600u
.endc

.include $ROOT/benches/search.inc

.control
foreach light 600u 0
  alter iph dc = $light
  op
  let offset = 1000 * (v(OUTP) - v(OUTN))
  echo "600u $light $&offset" >> light.txt
end
.endc

.end
