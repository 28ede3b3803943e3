nerve-split cell margins: read butterfly, reset and write word-line sweeps
* ---------------------------------------------------------------------------
* benches/cell.sp  read SNM and write margins of one cell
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

.csparam sweep_end = {vdd}
.csparam phase_end = {2*vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(q_left) v(qb_right) v(wl) v(wlr) v(xcell.q) v(xcell.qb) v(vdd)
dc vsweep 0 $&sweep_end 2m
wrdata butterfly.txt v(q_left) v(qb_right) v(vdd)
dc vphase 0 $&phase_end 1m
wrdata sweeps.txt v(wl) v(wlr) v(xcell.q) v(xcell.qb) v(vdd)
.endc
.end
