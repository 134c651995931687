jeltia link: power-up, calibration and PRBS7
* ============================================================================
* link.sp  Whole circuit with the calibration logic in co-simulation
* ============================================================================

.include $ROOT/spice/jeltia.spice
.include $ROOT/spice/cal_logic.spice

* ----------------------------------------------------------------------------
* Supply, clock and reset
* ----------------------------------------------------------------------------
* VDD settles at 100 ns and RST_N is released 20 ns later

vsup   VSUP   0      pwl(0 0 100n {vdd})
rsup   VSUP   VDD    0.5
vclk   CLKS   0      pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk   CLKS   CLK    1k
vrst   RSTS   0      pwl(0 0 120n 0 120.1n {vdd})
rrst   RSTS   RST_N  1k

* ----------------------------------------------------------------------------
* Photodiode, pads and loads
* ----------------------------------------------------------------------------

.include $ROOT/benches/fixture.inc

* dark until 1100 ns, then 127 bits at 1.25 Gb/s
.include $ROOT/benches/prbs7.inc

* ----------------------------------------------------------------------------
* Front end
* ----------------------------------------------------------------------------

xdut VDD 0 INP INN OUTP OUTN CLK RST_N DONE RSSI jeltia

* A pulse on a resistor of its own puts a time point every 25 ps from
* 1090 ns, so the steps over the bits stay as fine as the eye needs, while
* the power-up and the search take the steps that their own edges ask for.
vgrid  GRID   0      pulse(0 1 1090n 25p 25p 0 50p)
rgrid  GRID   0      1k

.save v(OUTP) v(OUTN) v(DONE) v(RST_N) i(vsup)

.control
tran 20p 1210n 0 1n
let out = v(OUTP) - v(OUTN)
let supply = -i(vsup)
wrdata link.txt out v(DONE) v(RST_N) supply
.endc

.end
