* rx_tap1: the tap-one loop of the DFE (IHP SG13G2, hand-written level).
* Holds exactly: both summers (xsume even, xsumo odd, rx_sum) with their current DACs
* (rx_idac: tap 1 as two parallel instances, taps 2 and 3 one instance each with the unused
* top magnitude bit b5 tied to vss, the offset DAC as two parallel instances; taps and offsets dump
* their off current to vdd), the odd summer's dummy threshold DACs (code 0: four rx_idac whose whole
* current goes to sop/son through thop/thon and straight, matching the even summer's threshold DACs in
* rx_dfe, so that both summers carry the same constant current) and both data latches (rx_latch:
* xlate even on c0, xlato odd on c180) with their cross connections:
* even latch output -> tap 1 of the odd summer, odd latch output -> tap 1 of the even summer.
* Taps subtract for sign bit 0 (pair a of each tap, fed by the DAC's outp).
* Offset DAC: sign 0 sinks its current from the summer's outp, lowering (outp - outn).
* Bias: summers, DACs and both data latches on vbn (rx_bias vbn2, tail unit B); vbs is not used
* inside this level (kept as a port for the levels that instantiate it).
*
* Ports (in order):
*   inp inn            CTLE output (summer inputs, both summers)
*   c0 c180            CMOS clocks of the even and odd data latch
*   t2ep t2en t3ep t3en  tap-2 and tap-3 data of the even summer (CML: even FF1, odd FF2)
*   t2op t2on t3op t3on  tap-2 and tap-3 data of the odd summer (CML: odd FF1, even FF2)
*   t1_0..t1_6 t2_0..t2_5 t3_0..t3_5 offe_0..offe_6 offo_0..offo_6   codes (CMOS, top bit sign)
*   sep sen sop son    summer outputs (even, odd)
*   thp thn            even summer outputs through its 2.7 kohm threshold resistors (error sampler)
*   lep len lop lon    data latch outputs (even, odd)
*   vbn                tail bias of summers, DACs and data latches;  vbs  unused here
*   vdd vss
* Figures: benches/blk_dac.sp (DAC steps at the summer output), benches/blk_sum_dc.sp (summer
*   transfer), benches/blk_loop.sp (tap-one loop delay), benches/blk_headroom.sp (tails).
* Wire-load estimate (0.2 fF/um, plain C to vss on each net crossing a block inside this level):
*   summer outputs sep sen sop son and latch outputs lep len lop lon: 100 um = 20 fF each;
*   summer inputs inp inn (shared by both summers): 100 um = 20 fF each;
*   DAC-to-summer tail nets (t1a t1b t2a ... per summer): 25 um = 5 fF each;
*   code nets: 50 um = 10 fF each. Clock and tap-2/3 data nets are loaded in rx_dfe.
.subckt rx_tap1 inp inn c0 c180 t2ep t2en t3ep t3en t2op t2on t3op t3on
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5
+ offe_0 offe_1 offe_2 offe_3 offe_4 offe_5 offe_6 offo_0 offo_1 offo_2 offo_3 offo_4 offo_5 offo_6
+ sep sen sop son thp thn lep len lop lon vbn vbs vdd vss
* even summer: tap 1 from the odd latch
xsume inp inn lop lon t2ep t2en t3ep t3en sep sen thp thn tl0e e1a e1b e2a e2b e3a e3b vbn vdd vss rx_sum
* odd summer: tap 1 from the even latch; its threshold resistors end open (thop thon)
xsumo inp inn lep len t2op t2on t3op t3on sop son thop thon tl0o o1a o1b o2a o2b o3a o3b vbn vdd vss rx_sum
* tap-1 DACs: two instances in parallel per summer
xd1e0 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 e1a e1b vdd vbn vdd vss rx_idac
xd1e1 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 e1a e1b vdd vbn vdd vss rx_idac
xd1o0 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 o1a o1b vdd vbn vdd vss rx_idac
xd1o1 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 o1a o1b vdd vbn vdd vss rx_idac
* tap-2 and tap-3 DACs: 5 magnitude bits, b5 tied low, sign on the cell's sign input
xd2e t2_0 t2_1 t2_2 t2_3 t2_4 vss t2_5 e2a e2b vdd vbn vdd vss rx_idac
xd3e t3_0 t3_1 t3_2 t3_3 t3_4 vss t3_5 e3a e3b vdd vbn vdd vss rx_idac
xd2o t2_0 t2_1 t2_2 t2_3 t2_4 vss t2_5 o2a o2b vdd vbn vdd vss rx_idac
xd3o t3_0 t3_1 t3_2 t3_3 t3_4 vss t3_5 o3a o3b vdd vbn vdd vss rx_idac
* offset DACs straight into the summer outputs
xdoe0 offe_0 offe_1 offe_2 offe_3 offe_4 offe_5 offe_6 sep sen vdd vbn vdd vss rx_idac
xdoe1 offe_0 offe_1 offe_2 offe_3 offe_4 offe_5 offe_6 sep sen vdd vbn vdd vss rx_idac
xdoo0 offo_0 offo_1 offo_2 offo_3 offo_4 offo_5 offo_6 sop son vdd vbn vdd vss rx_idac
xdoo1 offo_0 offo_1 offo_2 offo_3 offo_4 offo_5 offo_6 sop son vdd vbn vdd vss rx_idac
* odd summer: dummy threshold DACs at code 0 (all current dumped), so that both summers carry the same
* constant threshold current as the even summer with xdth0/1 and xdthc0/1 in rx_dfe
xdtho0 vss vss vss vss vss vss vss thop thon sop vbn vdd vss rx_idac
xdtho1 vss vss vss vss vss vss vss thop thon sop vbn vdd vss rx_idac
xdthoc0 vss vss vss vss vss vss vss son sop son vbn vdd vss rx_idac
xdthoc1 vss vss vss vss vss vss vss son sop son vbn vdd vss rx_idac
* data latches
xlate sep sen c0 lep len vbn vdd vss rx_latch
xlato sop son c180 lop lon vbn vdd vss rx_latch
* wire loads
cw_sep sep vss 20f
cw_sen sen vss 20f
cw_sop sop vss 20f
cw_son son vss 20f
cw_lep lep vss 20f
cw_len len vss 20f
cw_lop lop vss 20f
cw_lon lon vss 20f
cw_inp inp vss 20f
cw_inn inn vss 20f
cw_e1a e1a vss 5f
cw_e1b e1b vss 5f
cw_e2a e2a vss 5f
cw_e2b e2b vss 5f
cw_e3a e3a vss 5f
cw_e3b e3b vss 5f
cw_o1a o1a vss 5f
cw_o1b o1b vss 5f
cw_o2a o2a vss 5f
cw_o2b o2b vss 5f
cw_o3a o3a vss 5f
cw_o3b o3b vss 5f
cw_t1_0 t1_0 vss 10f
cw_t1_1 t1_1 vss 10f
cw_t1_2 t1_2 vss 10f
cw_t1_3 t1_3 vss 10f
cw_t1_4 t1_4 vss 10f
cw_t1_5 t1_5 vss 10f
cw_t1_6 t1_6 vss 10f
cw_t2_0 t2_0 vss 10f
cw_t2_1 t2_1 vss 10f
cw_t2_2 t2_2 vss 10f
cw_t2_3 t2_3 vss 10f
cw_t2_4 t2_4 vss 10f
cw_t2_5 t2_5 vss 10f
cw_t3_0 t3_0 vss 10f
cw_t3_1 t3_1 vss 10f
cw_t3_2 t3_2 vss 10f
cw_t3_3 t3_3 vss 10f
cw_t3_4 t3_4 vss 10f
cw_t3_5 t3_5 vss 10f
cw_offe_0 offe_0 vss 10f
cw_offe_1 offe_1 vss 10f
cw_offe_2 offe_2 vss 10f
cw_offe_3 offe_3 vss 10f
cw_offe_4 offe_4 vss 10f
cw_offe_5 offe_5 vss 10f
cw_offe_6 offe_6 vss 10f
cw_offo_0 offo_0 vss 10f
cw_offo_1 offo_1 vss 10f
cw_offo_2 offo_2 vss 10f
cw_offo_3 offo_3 vss 10f
cw_offo_4 offo_4 vss 10f
cw_offo_5 offo_5 vss 10f
cw_offo_6 offo_6 vss 10f
.ends rx_tap1
