* buffer
* ============================================================================
* buffer.spice  NMOS source followers driving the output load
* ============================================================================

.subckt buffer VDD VSS INP INN OUTP OUTN VBN

* ----------------------------------------------------------------------------
* Followers
* ----------------------------------------------------------------------------
* 1 mA each; gm of about 12 mS against 100 fF puts the output pole past 5 GHz;
* low threshold lifts the output common mode and the sink margin by 0.1 V
xfp VDD INP OUTP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=30 nf=6 ad=2.5 as=3.3 pd=34 ps=42
xfn VDD INN OUTN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=30 nf=6 ad=2.5 as=3.3 pd=34 ps=42

* ----------------------------------------------------------------------------
* Sinks
* ----------------------------------------------------------------------------
* 50 units of the reference, 1 mA each; L = 0.25 keeps the drain area small,
* 3.2 um fingers keep 100 mV at 1.5 mA (hot low-passive crossing)
xsp OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.25 w=80 nf=25 ad=11.6 as=12.1 pd=105 ps=109
xsn OUTN VBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.25 w=80 nf=25 ad=11.6 as=12.1 pd=105 ps=109
xref VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.25 w=1.6 nf=1 ad=0.46 as=0.46 pd=3.8 ps=3.8

.ends buffer
