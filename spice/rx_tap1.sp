* rx_tap1: the tap-one loop of the DFE (IHP SG13G2, hand-written level; the block drawn in Magic,
* layout/rx_tap1.tcl).
* Holds exactly both summers (xsume even, xsumo odd, rx_sum) and both data latches (rx_latch:
* xlate even on c0, xlato odd on c180) with their cross connections:
*   even latch output lep len -> tap 1 of the odd summer, odd latch output lop lon -> tap 1 of the
*   even summer.
* The current DACs (tap 1, 2, 3 and offset of each summer, the threshold DACs) sit one level up in
* rx_dfe and feed the summers' tap tail nets, which are ports here (e1a e1b ... o3b). The offset DACs
* and the threshold DACs connect to the summer outputs and threshold nets, also ports.
* Taps subtract for sign bit 0 (pair a of each tap, fed by the DAC's outp).
* Wire loads: none in this level. The block is drawn, and its extracted netlist (signoff extract,
*   from the layout) carries the wiring capacitance; the schematic view of this level, as used by the
*   block benches that include it, has no estimated wire loads inside rx_tap1. Nets that leave the
*   block are loaded in rx_dfe.
*
* Ports (in order):
*   inp inn            CTLE output (summer inputs, both summers)
*   c0 c180            CMOS clocks of the even and odd data latch
*   t2ep t2en t3ep t3en  tap-2 and tap-3 data of the even summer (CML: even FF1, odd FF2)
*   t2op t2on t3op t3on  tap-2 and tap-3 data of the odd summer (CML: odd FF1, even FF2)
*   e1a e1b e2a e2b e3a e3b  tap tail nets of the even summer (a: pair that subtracts for sign 0)
*   o1a o1b o2a o2b o3a o3b  tap tail nets of the odd summer
*   sep sen sop son    summer outputs (even, odd); the offset DACs sink their current here
*   thp thn            even summer outputs through its 2.7 kohm threshold resistors (error sampler)
*   thop thon          odd summer's threshold resistor ends (dummy threshold DACs in rx_dfe)
*   lep len lop lon    data latch outputs (even, odd)
*   vbn                tail bias of both summers (rx_bias vbn2, unit B); the data latches take no bias
*                      (their hold current is set by a kit resistor under the hold switches)
*   vdd vss
* Figures: benches/tap1.py (signoff/tap1.toml: tap-one loop delay and hold margin of this block, schematic and
*   extracted), benches/blk_sum_dc.sp (summer transfer), benches/blk_loop.sp (loop delay in rx_dfe).
.subckt rx_tap1 inp inn c0 c180 t2ep t2en t3ep t3en t2op t2on t3op t3on
+ e1a e1b e2a e2b e3a e3b o1a o1b o2a o2b o3a o3b
+ sep sen sop son thp thn thop thon lep len lop lon vbn vdd vss
* even summer: tap 1 from the odd latch
xsume inp inn lop lon t2ep t2en t3ep t3en sep sen thp thn tl0e e1a e1b e2a e2b e3a e3b vbn vdd vss rx_sum
* odd summer: tap 1 from the even latch
xsumo inp inn lep len t2op t2on t3op t3on sop son thop thon tl0o o1a o1b o2a o2b o3a o3b vbn vdd vss rx_sum
* data latches (pseudo-CML with a current-limited hold and a track-phase equaliser, CMOS clock)
xlate sep sen c0 lep len vdd vss rx_latch
xlato sop son c180 lop lon vdd vss rx_latch
.ends rx_tap1
