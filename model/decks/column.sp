FLARE-BANK model: wordline rise and bitline charge curves on the extracted array

* The extracted array is cut down to row 0, column 15 and the replica column with every wire
* capacitance on them; the lines outside the cut sit still in a read (bitlines at VDD, other
* wordlines low), so they are held and the cut carries the same load as the whole array.
.include @CUT@

VDD VDD 0 {vdd}
VBLH BLH 0 {vdd}

* timing core on RWL, whose inverter is part of its load; the detector is in the replica slice
VCY CYS 0 PULSE(0 {vdd} 50p 50p 50p 40n 80n)
XCY CYC CYS VDD 0 sg13g2_buf_4
Xtim CYC 0 DET RWL TWLEN TWEN TSAE TISO TPCHB VDD 0 fb_ctrl_timing

@WORDLINES@
Xcut WL0 RWL BL15 BLB15 RBL BLH VDD 0 fb_array_cut

* column 15's slice and the replica slice: precharge released, write drivers off, sense
* amplifiers open to their bitlines (ISO and SAE low), as before sense enable in a read; ISO
* rises for the last ramp of BL15
VPS PCS 0 PULSE(0 {vdd} 50p 50p 50p 40n 80n)
XPB PCHB PCS VDD 0 sg13g2_buf_2
Xcol BL15 BLB15 PCHB 0 0 ISOC 0 SQ SQB VDD 0 fb_column
VISO ISOC 0 PWL(@ISO_PWL@)
Xrep RBL PCHB DET VDD 0 fb_column_replica

* BL15 and RBL held while the wordlines pulse, then pulled down in turn, each along its
* predicted discharge; BLB15 floats after precharge and shows the sense amplifier's coupling
VBL15 BL15 0 PWL(@BL_PWL@)
VRBL RBL 0 PWL(@RBL_PWL@)

* cell states of the split bench
@IC@

.option klu method=gear rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p @STOP@ 0 10p
wrdata column.txt v(wl0) v(rwl) v(bl15) i(vbl15) v(blb15) v(rbl) i(vrbl)
quit
.endc
.end
