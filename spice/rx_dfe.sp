* rx_dfe: half-rate 3-tap direct-feedback DFE with edge and error samplers (IHP SG13G2,
* hand-written level). Holds:
*   xtap1      rx_tap1: both summers and both data latches with their cross connections (the
*              tap-one loop, the block drawn in Magic; its extracted netlist replaces the level
*              spice/rx_tap1.sp in the lane bench)
*   tap and offset DACs of both summers (rx_idac, moved out of the drawn block): tap 1 as two
*              parallel cells per summer, taps 2 and 3 one rx_idac5 each (rx_idac without the top
*              magnitude bit b5, which their 5-bit codes never set: with rx_idac and b5 tied to vss its
*              32 units, about 22 uA a cell at tt, went to vdd at every code, 0.09 mA for the four), the
*              offset DAC as three parallel cells straight into the summer outputs; their off current
*              (dump) goes to vdd. Three offset cells (two
*              before): a trim range of about +-111 mV at the summer input at slow against an
*              untrimmed offset sigma of about 17 mV (benches/offset.sp header, `make offset50`)
*   xcbt1 xcbt2 xcbt3 xcboe xcboo xcbth  one rx_codebuf per code bus: the complements NAME_b of its
*              seven bits, driving every rx_idac on that bus (4 on t1, 2 each on t2 and t3, 3 each on
*              offe and offo, 4 on th); for taps 2 and 3 its b5 input is tied to vss and its output
*              t2_top_b / t3_top_b (at vdd) drives nothing since rx_idac5 (the cell serves every
*              bus as one block; its idle inverter draws only leakage). 6 x 14 devices in place of the
*              rx_idac cells' own 7 inverters (14 devices a cell): with the 20 cells of two offset
*              cells a path the level's device count went 883 -> 687 (counted from the netlists,
*              schematic rx_tap1); with three offset cells a path (22 cells) it is 727; the lane's
*              transistor deck (rx_lane with the extracted rx_tap1, 190 devices) 1,703 -> 1,547, and
*              1,517 PSP devices with the rx_sa edge and error samplers (27 devices each, in place of
*              an rx_latch, an rx_mux slave and an rx_c2c: 37 each)
*   Parallel cells as one cell: where this level puts identical rx_idac cells on the same nodes
*              (tap 1: two a summer, xd1e0 xd1o0; offset: three a path, xdoe0 xdoo0; threshold,
*              compensating and the odd summer's dummies: two each, xdth0 xdthc0 xdtho0 xdthoc0),
*              they are one rx_idac_x2 or rx_idac_x3 (cells/rx_idac_x2.sch, rx_idac_x3.sch: rx_idac
*              with every device's m times 2 or 3), named after the first cell (the probes of
*              benches/blk_headroom.sp name them so). The circuit is the same; ngspice evaluates every
*              OSDI (PSP) device at every Newton iteration, once whatever its m, so the 22 cells'
*              440 PSP instances are 12 cells' 240 (228 with rx_idac5 for taps 2 and 3): this level
*              727 -> 527 (515) PSP instances with the schematic rx_tap1, the lane's transistor deck
*              1,557 -> 1,357 (1,345) (counted from the netlists).
*              Not m=N on the rx_idac instance line: in ngspice 45 that changed the currents of every
*              rx_idac instance of the deck (the rx_idac_x2 header). Mismatch: the kit draws it per
*              device instance, its threshold and mobility sigma scaled by 1/sqrt(m l w) with the
*              device's own m (the cells' average for N cells), its length and width shifts not
*              scaled (one draw for the N cells):
*              benches/offset.sp, the lane's one bench with mismatch samples, keeps N rx_idac
*              instances (and its random draws in their order). No layout depends on it: the DACs are
*              not drawn (rx_tap1 is).
*   xdtho0 xdthoc0 (rx_idac_x2)  the odd summer's dummy threshold DACs at code 0 (the whole
*              current to sop/son through thop/thon and straight), matching the even summer's
*              threshold DACs, so that both summers carry the same constant current; their
*              complement ports tied to vdd (no buffer)
*   xff1e xff1o  rx_mux slaves completing each data latch into FF1 (transparent while its own
*              clock is high): de = even FF1 (after c0 rises), do = odd FF1 (after c180 rises)
*   xf2me xf2se  FF2 even: rx_mux master (transparent while c0 low) + slave (while c0 high)
*   xf2mo xf2so  FF2 odd, the same on c180
*   xle90      edge e(2k): rx_sa on c90 from the odd summer (sop son) -> ee (CMOS)
*   xle270     edge e(2k+1): rx_sa on c270 from the even summer (sep sen) -> eo (CMOS)
*   xler       error: rx_sa on c0 reading the even summer through its threshold resistors
*              (thp thn) -> er (CMOS)
*              rx_sa (cells/rx_sa.sch): StrongARM comparator with neutralising dummies on its input
*              pair and a set-reset latch with its own drivers on each node; it decides at the rising
*              edge of its clock and holds
*              the decision for the whole period (output 1 when its first input is above its
*              second), so its CMOS stream feeds the lane's rx_demux4 directly. It replaced the
*              pseudo-CML rx_latch + rx_mux slave + rx_c2c of each sampler, whose kickback onto the
*              summer outputs cost the data eye 6.84 / 16.27 / 4.31 % (bench kick, tt / slow /
*              fast, before the change); figures of the present samplers below.
*   xdth0 (rx_idac_x2)  threshold DACs (two rx_idac in parallel, code th): sink I from thp (sign 0) or thn
*              (sign 1) through the summer's 2.7 kohm resistor, shifting the error latch's decision
*              level by I x 2.7k; their off current (dump) goes straight onto sep.
*   xdthc0 (rx_idac_x2) compensating DACs, same code: sink the same I from the opposite summer output, dump
*              onto sen. Each summer output then carries the two cells' full scale at every code: the
*              summer's differential output and its common mode do not move with th. Sign 0: error
*              sampler decides 1 when (sep - sen) > threshold.
* Bias: the summers and DACs on vbn (rx_bias vbn2, tail unit B); the rx_mux flip-flops on vbs
*   (rx_bias vbn3, tail unit A). The data rx_latch (in rx_tap1) are pseudo-CML latches with no tail
*   source and the rx_sa samplers are clocked CMOS comparators: no bias.
* Tap wiring (architecture.md): even summer: tap 1 = odd latch, tap 2 = even FF1, tap 3 = odd FF2;
*                               odd summer:  tap 1 = even latch, tap 2 = odd FF1, tap 3 = even FF2.
* rx_mux ports ap an bp bn sel selb outp outn vbn vdd vss: output = a while sel high; b tied to
* its own output makes a latch transparent while sel is high.
*
* Clocks: c0 and c180 arrive from rx_clkbuf_d, whose slower stage is the data latches' clock delay,
*   c90 and c270 from rx_clkbuf_h (spice/rx_clk.sp): the data latches, the error sampler xler and the
*   FF1 / FF2 rx_mux all sit behind that delay, the edge samplers xle90 xle270 do not, so each data
*   instant lies midway between its edge instants (the model's latch deck; spice/rx_clk.sp).
* Ports (in order): inp inn (CTLE output), c0 c90 c180 c270 (buffered CMOS clocks),
*   t1_0..t1_6 t2_0..t2_5 t3_0..t3_5 offe_0..6 offo_0..6 th_0..6 (codes, CMOS, top bit sign),
*   dep den dop don (CML flip-flop outputs), ee eo er (CMOS sampler streams, each 1 when the
*   sampler's first input was above its second at its clock's rising edge, held for one period:
*   ee = sop > son at c90, eo = sep > sen at c270, er = thp > thn at c0), vbn (summers and DACs),
*   vbs (flip-flops), vdd vss.
* Nets: sep sen (even summer output), sop son (odd summer output).
* Wire-load estimate (0.2 fF/um, plain C to vss on nets crossing blocks at this level):
*   clocks c0 c90 c180 c270 inside rx_dfe: 150 um = 30 fF each;
*   flip-flop outputs (CML) and sampler streams (CMOS): 100 um = 20 fF each; th code nets 50 um =
*   10 fF each;
*   threshold nets thp thn: 50 um = 10 fF;
*   summer outputs sep sen sop son and data latch outputs lep len lop lon, from the drawn rx_tap1 to
*   the samplers, flip-flops and DACs around it: 100 um = 20 fF each; summer inputs inp inn (CTLE to
*   rx_tap1): 100 um = 20 fF each; DAC-to-summer tail nets (e1a ... o3b) and the odd threshold
*   nets thop thon: 25 um = 5 fF each; tap and offset code nets and every code complement (NAME_b,
*   from the code buffers to the DACs): 50 um = 10 fF each.
*   The drawn rx_tap1 has no estimated wire loads inside: its extraction carries them.
* Figures: benches/blk_dac.sp (threshold steps at the error latch input), benches/blk_headroom.sp
*   (every tail's vds - vdsat, bias levels), benches/blk_loop.sp (tap-one loop delay, in the whole
*   rx_dfe); the lane bench (benches/lane.py) runs this level in the lane.
* Error sampler's decision level (benches/blk_errth.sp, th = 16, each trial after a data 0; extracted
*   rx_tap1, `signoff sim signoff/lane.toml blk_errth --corner X`, 2026-12-20): 62.8 / 57.8 / 66.1 mV
*   at the summer output (tt / slow / fast) against the static 62.6 / 57.6 / 65.9 mV: +0.23 / +0.21 /
*   +0.18 mV (+13.0 / +6.2 / +12.8 mV with the former pseudo-CML error latch); with rx_sa's set-reset
*   drivers +0.13 mV at slow (tt and fast not rerun; blk_errth's header). The threshold path still
*   lags by about 3 mV at the c0 crossing; rx_sa's later effective sampling instant takes most of it
*   back (the bench's header; not established by a dedicated run). These runs clock rx_dfe through
*   rx_clkbuf, not the data phases' rx_clkbuf_d.
* Kickback onto the summer outputs (benches/kick.sp, bench kick: PRBS7 at +-100 mV through 540 ohm,
*   taps 0, th = 23, 20 ps maximum step; extracted rx_tap1 with the lean data latch, schematic leaves,
*   `signoff sim signoff/lane.toml kick --corner X`, 2026-12-20): the eye at the worse summer output
*   loses 2.07 / 2.38 / 2.42 % (tt / slow / fast) with the samplers clocked against the reference
*   rx_dfe_kref (clocks held, kit MOS capacitors making up the clocked samplers' input capacitance),
*   read at the instants and at each eye's own centre, the worse (row kick_loss: at most 3 %); the
*   bench's clocks come through rx_clkbuf (signoff/pending, find-kick-clock-buffers). The former bench
*   (reference with its clocks held alone, one reading) gave 1.76 / 2.86 / 1.20 % with the former data
*   latch. The former pseudo-CML edge and error samplers lost 6.84 / 16.27 /
*   4.31 % (40 ps step). With every rx_sa held and only the data latches and flip-flops clocked the
*   loss at slow is 2.16 / 1.87 % (even / odd; development run of the same deck, first cut of rx_sa,
*   failure note "rx_sa: the first cut's input pair still cost the eye 3.2 / 4.0 % (tt / slow)
*   through its channel charge"): the rest is the data latches' own.
* Supply current of the samplers: three rx_sa at 96 / 89 / 104 uA each (tt / slow / fast,
*   benches/blk_sa.sp; 77 / 71 / 84 uA with the former NOR set-reset latch), 0.29 mA in all at tt, in
*   place of three rx_latch (1.10 mA each at tt,
*   benches/blk_latch.sp), three rx_mux slaves (289 uA each, benches/clk_mux.sp) and, in rx_lane,
*   three rx_c2c (342 uA each, benches/clk_ffchain.sp): about 5 mA less at tt.
.subckt rx_dfe inp inn c0 c90 c180 c270 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6
+ t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5
+ offe_0 offe_1 offe_2 offe_3 offe_4 offe_5 offe_6 offo_0 offo_1 offo_2 offo_3 offo_4 offo_5 offo_6
+ th_0 th_1 th_2 th_3 th_4 th_5 th_6 dep den dop don ee eo er vbn vbs vdd vss
xtap1 inp inn c0 c180 dep den f2op f2on dop don f2ep f2en
+ e1a e1b e2a e2b e3a e3b o1a o1b o2a o2b o3a o3b
+ sep sen sop son thp thn thop thon lep len lop lon vbn vdd vss rx_tap1
* code buffers: the complements of each code bus for the rx_idac cells on it (rx_codebuf, one per bus;
* taps 2 and 3 tie its b5 input to vss: rx_idac5 has no b5, so t2_top_b and t3_top_b drive nothing)
xcbt1 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_0_b t1_1_b t1_2_b t1_3_b t1_4_b t1_5_b t1_6_b vdd vss rx_codebuf
xcbt2 t2_0 t2_1 t2_2 t2_3 t2_4 vss t2_5 t2_0_b t2_1_b t2_2_b t2_3_b t2_4_b t2_top_b t2_5_b vdd vss rx_codebuf
xcbt3 t3_0 t3_1 t3_2 t3_3 t3_4 vss t3_5 t3_0_b t3_1_b t3_2_b t3_3_b t3_4_b t3_top_b t3_5_b vdd vss rx_codebuf
xcboe offe_0 offe_1 offe_2 offe_3 offe_4 offe_5 offe_6 offe_0_b offe_1_b offe_2_b offe_3_b offe_4_b offe_5_b
+ offe_6_b vdd vss rx_codebuf
xcboo offo_0 offo_1 offo_2 offo_3 offo_4 offo_5 offo_6 offo_0_b offo_1_b offo_2_b offo_3_b offo_4_b offo_5_b
+ offo_6_b vdd vss rx_codebuf
xcbth th_0 th_1 th_2 th_3 th_4 th_5 th_6 th_0_b th_1_b th_2_b th_3_b th_4_b th_5_b th_6_b vdd vss rx_codebuf
* tap-1 DACs: two cells in parallel per summer, as one rx_idac_x2 (see "Parallel cells" above)
xd1e0 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_0_b t1_1_b t1_2_b t1_3_b t1_4_b t1_5_b t1_6_b e1a e1b vdd vbn vss rx_idac_x2
xd1o0 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_0_b t1_1_b t1_2_b t1_3_b t1_4_b t1_5_b t1_6_b o1a o1b vdd vbn vss rx_idac_x2
* tap-2 and tap-3 DACs: 5 magnitude bits (rx_idac5: rx_idac without its b5 unit), sign on the cell's sign input
xd2e t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_0_b t2_1_b t2_2_b t2_3_b t2_4_b t2_5_b e2a e2b vdd vbn vss rx_idac5
xd3e t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 t3_0_b t3_1_b t3_2_b t3_3_b t3_4_b t3_5_b e3a e3b vdd vbn vss rx_idac5
xd2o t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_0_b t2_1_b t2_2_b t2_3_b t2_4_b t2_5_b o2a o2b vdd vbn vss rx_idac5
xd3o t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 t3_0_b t3_1_b t3_2_b t3_3_b t3_4_b t3_5_b o3a o3b vdd vbn vss rx_idac5
* offset DACs straight into the summer outputs: three cells in parallel a path (rx_idac_x3)
xdoe0 offe_0 offe_1 offe_2 offe_3 offe_4 offe_5 offe_6 offe_0_b offe_1_b offe_2_b offe_3_b offe_4_b offe_5_b offe_6_b sep sen vdd vbn vss rx_idac_x3
xdoo0 offo_0 offo_1 offo_2 offo_3 offo_4 offo_5 offo_6 offo_0_b offo_1_b offo_2_b offo_3_b offo_4_b offo_5_b offo_6_b sop son vdd vbn vss rx_idac_x3
* odd summer: dummy threshold DACs at code 0 (all current dumped; complements tied to vdd), two cells
* each (rx_idac_x2)
xdtho0 vss vss vss vss vss vss vss vdd vdd vdd vdd vdd vdd vdd thop thon sop vbn vss rx_idac_x2
xdthoc0 vss vss vss vss vss vss vss vdd vdd vdd vdd vdd vdd vdd son sop son vbn vss rx_idac_x2
* FF1 slaves
xff1e lep len dep den c0 c180 dep den vbs vdd vss rx_mux
xff1o lop lon dop don c180 c0 dop don vbs vdd vss rx_mux
* FF2 even (on c0) -> tap 3 of the odd summer
xf2me dep den m2ep m2en c180 c0 m2ep m2en vbs vdd vss rx_mux
xf2se m2ep m2en f2ep f2en c0 c180 f2ep f2en vbs vdd vss rx_mux
* FF2 odd (on c180) -> tap 3 of the even summer
xf2mo dop don m2op m2on c0 c180 m2op m2on vbs vdd vss rx_mux
xf2so m2op m2on f2op f2on c180 c0 f2op f2on vbs vdd vss rx_mux
* edge samplers (rx_sa: CMOS output, 1 when the first input is above the second at the rising edge)
xle90 sop son c90 ee vdd vss rx_sa
xle270 sep sen c270 eo vdd vss rx_sa
* error sampler with threshold DACs (two cells each, rx_idac_x2)
xler thp thn c0 er vdd vss rx_sa
xdth0 th_0 th_1 th_2 th_3 th_4 th_5 th_6 th_0_b th_1_b th_2_b th_3_b th_4_b th_5_b th_6_b thp thn sep vbn vss rx_idac_x2
xdthc0 th_0 th_1 th_2 th_3 th_4 th_5 th_6 th_0_b th_1_b th_2_b th_3_b th_4_b th_5_b th_6_b sen sep sen vbn vss rx_idac_x2
* wire loads
cw_c0 c0 vss 30f
cw_c90 c90 vss 30f
cw_c180 c180 vss 30f
cw_c270 c270 vss 30f
cw_dep dep vss 20f
cw_den den vss 20f
cw_dop dop vss 20f
cw_don don vss 20f
cw_m2ep m2ep vss 20f
cw_m2en m2en vss 20f
cw_m2op m2op vss 20f
cw_m2on m2on vss 20f
cw_f2ep f2ep vss 20f
cw_f2en f2en vss 20f
cw_f2op f2op vss 20f
cw_f2on f2on vss 20f
cw_ee ee vss 20f
cw_eo eo vss 20f
cw_er er vss 20f
cw_thp thp vss 10f
cw_thn thn vss 10f
cw_th_0 th_0 vss 10f
cw_th_1 th_1 vss 10f
cw_th_2 th_2 vss 10f
cw_th_3 th_3 vss 10f
cw_th_4 th_4 vss 10f
cw_th_5 th_5 vss 10f
cw_th_6 th_6 vss 10f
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
cw_thop thop vss 5f
cw_thon thon vss 5f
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
cw_t1_0_b t1_0_b vss 10f
cw_t1_1_b t1_1_b vss 10f
cw_t1_2_b t1_2_b vss 10f
cw_t1_3_b t1_3_b vss 10f
cw_t1_4_b t1_4_b vss 10f
cw_t1_5_b t1_5_b vss 10f
cw_t1_6_b t1_6_b vss 10f
cw_t2_0_b t2_0_b vss 10f
cw_t2_1_b t2_1_b vss 10f
cw_t2_2_b t2_2_b vss 10f
cw_t2_3_b t2_3_b vss 10f
cw_t2_4_b t2_4_b vss 10f
cw_t2_5_b t2_5_b vss 10f
cw_t3_0_b t3_0_b vss 10f
cw_t3_1_b t3_1_b vss 10f
cw_t3_2_b t3_2_b vss 10f
cw_t3_3_b t3_3_b vss 10f
cw_t3_4_b t3_4_b vss 10f
cw_t3_5_b t3_5_b vss 10f
cw_offe_0_b offe_0_b vss 10f
cw_offe_1_b offe_1_b vss 10f
cw_offe_2_b offe_2_b vss 10f
cw_offe_3_b offe_3_b vss 10f
cw_offe_4_b offe_4_b vss 10f
cw_offe_5_b offe_5_b vss 10f
cw_offe_6_b offe_6_b vss 10f
cw_offo_0_b offo_0_b vss 10f
cw_offo_1_b offo_1_b vss 10f
cw_offo_2_b offo_2_b vss 10f
cw_offo_3_b offo_3_b vss 10f
cw_offo_4_b offo_4_b vss 10f
cw_offo_5_b offo_5_b vss 10f
cw_offo_6_b offo_6_b vss 10f
cw_th_0_b th_0_b vss 10f
cw_th_1_b th_1_b vss 10f
cw_th_2_b th_2_b vss 10f
cw_th_3_b th_3_b vss 10f
cw_th_4_b th_4_b vss 10f
cw_th_5_b th_5_b vss 10f
cw_th_6_b th_6_b vss 10f
.ends rx_dfe
