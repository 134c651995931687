jeltia low corner of the transimpedance under DC light
* ============================================================================
* lowcut.sp  Transimpedance at the loop's settled state, 11 and 600 uA
* ============================================================================

.include $ROOT/spice/jeltia.spice
.include $ROOT/benches/fixture.inc

vdd  VDD 0   {vdd}
iph  VDD INP dc 0 ac 1
xdut VDD 0 INP INN OUTP OUTN D0 D1 D2 D3 D4 D5 DONE STB DECISION RSSI jeltia_core

.include $ROOT/benches/trim.inc

.control
save v(OUTP) v(OUTN)
foreach light 11u 600u
  alter iph dc = $light
  ac dec 20 1e3 2e8
  let zt_re = real(v(OUTP) - v(OUTN))
  let zt_im = imag(v(OUTP) - v(OUTN))
  wrdata lowcut_$light zt_re zt_im
  destroy
end
.endc

.end
