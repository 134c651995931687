# ============================================================================
# devices.tcl  Kit devices of tia_input and postamp from Magic
# ============================================================================

file mkdir build/devices
cd build/devices

proc draw {cell generator params} {
    file delete -force $cell.mag
    load $cell -silent
    box values 0 0 0 0
    set p [dict merge [sky130::${generator}_defaults] $params]
    sky130::${generator}_draw $p
    property gencell $generator
    property parameters $p
    save $cell.mag
    gds write $cell.gds
}

# ----------------------------------------------------------------------------
# tia_input
# ----------------------------------------------------------------------------

# Units of two or four fingers, so that the pairs can be interleaved
draw tia_cg    sky130_fd_pr__nfet_01v8_lvt     {w 4    l 0.15 nf 2}
draw tia_sink  sky130_fd_pr__nfet_01v8         {w 4    l 0.5  nf 4}
draw tia_sref  sky130_fd_pr__nfet_01v8         {w 4    l 0.5  nf 1}
draw tia_rep   sky130_fd_pr__nfet_01v8_lvt     {w 2    l 0.15 nf 1}
draw tia_cc    sky130_fd_pr__cap_mim_m3_1      {w 15.8 l 15.8}
draw tia_rg    sky130_fd_pr__res_high_po_0p35  {l 40}
draw tia_rd    sky130_fd_pr__res_high_po_1p41  {l 4.5  nx 4}
draw tia_rs    sky130_fd_pr__res_high_po_2p85  {l 4.2  nx 2}
draw tia_rsr   sky130_fd_pr__res_high_po_0p35  {l 9.3}

# high-light mode; the HL sink unit is two 5 um fingers on one drain
draw tia_sinkh sky130_fd_pr__nfet_01v8         {w 5    l 0.15 nf 2}
draw tia_rsh   sky130_fd_pr__res_high_po_2p85  {l 1.4  nx 4}
draw tia_sw    sky130_fd_pr__pfet_01v8         {w 5    l 0.15 nf 2}
draw tia_rt    sky130_fd_pr__res_high_po_2p85  {l 0.6  nx 2}
draw tia_logn  sky130_fd_pr__nfet_01v8         {w 1    l 0.15 nf 1}
draw tia_logp  sky130_fd_pr__pfet_01v8         {w 1    l 0.15 nf 1}

# Four segments of 27.15 um in series. With the three bends Magic extracts
# l = 107.01, against 107 in the schematic.
draw tia_rrep  sky130_fd_pr__res_high_po_1p41  {l 27.15 nx 4 snake 1}

# ----------------------------------------------------------------------------
# postamp
# ----------------------------------------------------------------------------

draw pa_pair   sky130_fd_pr__nfet_01v8         {w 3    l 0.15 nf 2}
draw pa_rl     sky130_fd_pr__res_high_po_1p41  {l 3.2  nx 4}
draw pa_tail   sky130_fd_pr__nfet_01v8         {w 4    l 0.5  nf 35}
draw pa_ref    sky130_fd_pr__nfet_01v8         {w 4    l 0.5  nf 1}

quit -noprompt
