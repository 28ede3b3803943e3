nerve-split cell margins: asymmetric and conventional cells, read and write
* ---------------------------------------------------------------------------
* benches/cell.sp  read SNM and write margins, both cells
* ---------------------------------------------------------------------------

Vvdd vdd 0 {vdd}
Vvss vss 0 0

* ---------------------------------------------------------------- butterfly
* Open halves of the cell in the read condition, both inputs on one sweep.
Xleft  sweep q_left   bl_read  wl_read  vdd vss ns_cell_left
Xright sweep qb_right blr_read wlr_read vdd vss ns_cell_right

Vsweep    sweep    0 0
Vwl_read  wl_read  0 {vdd}
Vbl_read  bl_read  0 {vdd}
Vwlr_read wlr_read 0 0
Vblr_read blr_read 0 {vdd}

* ---------------------------------------------------------------- write sweeps
* One dc sweep of phase from 0 to 2 VDD runs both phases on one cell. Up
* to VDD, phase is WLR with BLR low and BL high (reset of a stored '0');
* beyond it, phase less VDD is WL with BL low and WLR closed (write of the
* '1' that the reset left). A dc sweep starts each point from the last, so
* the cell keeps its state until that state ceases to exist.
Xcell bl blr wl wlr vdd vss ns_cell

Vphase phase 0 0
Bwlr   wlr   0 v = v(phase) <= v(vdd) ? v(phase) : 0
Bwl    wl    0 v = v(phase) >  v(vdd) ? v(phase) - v(vdd) : 0
Bbl    bl    0 v = v(phase) <= v(vdd) ? v(vdd) : 0
Vblr   blr   0 0

.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

* ---------------------------------------------------------------- conventional cell
* The same conditions on the iso-area conventional 6T. Its butterfly comes
* from its two halves, each with its access device on. Its own sweep writes
* '0' into Q with BL low, closes WL and swaps the bitlines over a gap, then
* writes '1' with BLB low. A bitline swap under an open word line upsets
* Newton in a single step, hence the gap.
Xconv_left  sweep qc_left  bl_read wl_read vdd vss ns_conv6t_half
Xconv_right sweep qc_right bl_read wl_read vdd vss ns_conv6t_half

Xconv blc blbc wlc vdd vss ns_conv6t

.param gap = 0.2
Vconv  conv  0 0
Bwlc   wlc   0 v = v(conv) <= v(vdd) ? v(conv) : v(conv) <= v(vdd) + gap/2 ? v(vdd) * (1 - 2*(v(conv) - v(vdd))/gap)
+                : v(conv) <= v(vdd) + gap ? 0 : v(conv) - v(vdd) - gap
Bblc   blc   0 v = v(conv) <= v(vdd) + gap/2 ? 0 : v(conv) <= v(vdd) + gap ? v(vdd) * 2*(v(conv) - v(vdd) - gap/2)/gap : v(vdd)
Bblbc  blbc  0 v = v(vdd) - v(blc)
Bwla   wla   0 v = v(conv) <= v(vdd) ? v(conv) : 0
Bwlb   wlb   0 v = v(conv) > v(vdd) + gap ? v(conv) - v(vdd) - gap : 0

.nodeset v(xconv.q)={vdd} v(xconv.qb)=0

.csparam sweep_end = {vdd}
.csparam phase_end = {2*vdd}
.csparam conv_end = {2*vdd+gap}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(q_left) v(qb_right) v(qc_left) v(qc_right) v(wl) v(wlr) v(xcell.q) v(xcell.qb)
+ v(wla) v(wlb) v(xconv.q) v(xconv.qb) v(vdd)
dc vsweep 0 $&sweep_end 2m
wrdata butterfly.txt v(q_left) v(qb_right) v(vdd)
wrdata conv_butterfly.txt v(qc_left) v(qc_right) v(vdd)
dc vphase 0 $&phase_end 1m
wrdata sweeps.txt v(wl) v(wlr) v(xcell.q) v(xcell.qb) v(vdd)
dc vconv 0 $&conv_end 1m
wrdata conv_sweeps.txt v(wla) v(wlb) v(xconv.q) v(xconv.qb) v(vdd)
.endc
.end
