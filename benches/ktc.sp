jeltia kT/C known answer
* ============================================================================
* ktc.sp  Kit poly resistor against 1 pF, noise from .noise
* ============================================================================

* KLU breaks .noise in this ngspice, so the sparse solver is asked for
.options sparse

* the whole kT/C comes from the resistor, so a silent poly model reads zero
vin  in  0   dc 0 ac 1
xr   in  out 0 sky130_fd_pr__res_high_po w=0.35 l=40
cout out 0   1p

.control
noise v(out) vin dec 40 1 1e11
setplot noise1
wrdata ktc.txt onoise_spectrum
.endc

.end
