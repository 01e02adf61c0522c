FLARE-BANK model: cell, replica-cell and leakage currents against their line voltages

VDD VDD 0 {vdd}

* selected cell, 0 on the BL side, BL and WL swept
Vbl bl 0 {vdd}
Vwl wl 0 {vdd}
Xcell bl VDD wl VDD 0 fb_bitcell
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

* one active replica cell, RBL and RWL swept
Vrbl rbl 0 {vdd}
Vrwl rwl 0 {vdd}
Xrep rbl rwl VDD 0 fb_replica_on

* one unselected cell holding 0 on the swept line, wordline low
Vleak leak 0 {vdd}
Xleak VDD leak 0 VDD 0 fb_bitcell
.nodeset v(xleak.q)={vdd} v(xleak.qb)=0

.csparam vsupply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let line_step = $&vsupply / @LINE_STEPS@
let gate_step = $&vsupply / @GATE_STEPS@
dc vbl 0 $&vsupply $&line_step vwl 0 $&vsupply $&gate_step
wrdata cell.txt v(wl) i(vbl)
dc vrbl 0 $&vsupply $&line_step vrwl 0 $&vsupply $&gate_step
wrdata replica.txt v(rwl) i(vrbl)
dc vleak 0 $&vsupply $&line_step
wrdata leak.txt i(vleak)
quit
.endc
.end
